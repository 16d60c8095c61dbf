..
   ---------------------------------------------------------------------------
   corners.rst : corner, crossed-corner and mismatch records
   ---------------------------------------------------------------------------

Corner records
==============

1. Corners of the specification
-------------------------------

`make corners` runs the same benches at the same corners as the sign-off
run of continuous integration, so the corner figures are those of the
rehearsal named in the README's results table.

2. Crossed corners
------------------

`make crossed` runs the shortest bench of each block once at three crossed
corners outside the specification's five. Run X1 is `make crossed` at
commit 40f94c0, from 18:21 to 18:45 on 2026-12-20, on the schematic. That
netlist already had the wider switches of design failure 21 but not the
resized dummies of entry 22, so its A/B plates were unbalanced, and its
CMFB refresh ratio was the one-quarter of entry 23. Up to fifteen
simulations shared the eight cores.

The table gives each figure as printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.08 V, 80 C
     - ss transistors, bcs passives
     - ff transistors, wcs passives
   * - buffer phase margin (at least 45 deg)
     - 54.06 deg
     - 55.24 deg
     - 51.07 deg
   * - start-up (at most 5 us)
     - 2.161 us
     - 1.66 us
     - no figure: the output common mode still moved one frame before
       the end of the 6 us run
   * - halving ratio error (at most 0.1 %)
     - 1.139 %
     - 0.759 %
     - 1.038 %
   * - summing-node error per dump, worst
     - 13.6 uV
     - 19.1 uV
     - 38.9 uV
   * - ota
     - no figure: stopped at the 20-minute limit
     - no figure: stopped at the 20-minute limit
     - no figure: stopped at the 20-minute limit

The buffer holds its margin at every crossing. The halving errors are
the A/B imbalance of entry 22, of the same size at all three crossings,
and the start-up that did not settle is the slow common-mode start of
entry 23, which the start-up bench at ff_hot showed too. Both were
mended after this run (the nominal halving bench at tt then read
0.27 %, and start-up at ff_hot 1.286 us), and `make crossed` was not run
again on the mended netlist. The ota bench ran out of its 20 minutes
under the load of that run and has no crossed figure.

3. Mismatch
-----------

The halving bench runs over 20 samples in the sign-off run itself. `make
mismatch SEEDS=20`, which adds the transfer and offset benches over 20
samples, and `make null` on the worst halving sample were not run in this
state of the design.
