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
mended after this run. The ota bench ran out of its 20 minutes under the
load of that run and has no figure from it.

Run X2 is `make crossed` again on the mended netlist, commit 8bf8c9a
(with the ota bench's 2 ms operating point), from 21:16 to 21:31 on
2026-12-20, on the schematic with no other simulation running.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.08 V, 80 C
     - ss transistors, bcs passives
     - ff transistors, wcs passives
   * - OTA DC gain (at least 80 dB)
     - 89.32 dB
     - 97.83 dB
     - 90.04 dB
   * - OTA phase margin (at least 60 deg)
     - 59.1 deg
     - 65.25 deg
     - 62.44 deg
   * - CMFB phase margin (at least 45 deg)
     - 72.99 deg
     - 71.34 deg
     - 74.41 deg
   * - booster phase margin (at least 45 deg)
     - 49.13 deg
     - 52.7 deg
     - 48.85 deg
   * - buffer phase margin (at least 45 deg)
     - 54.06 deg
     - 55.24 deg
     - 51.07 deg
   * - start-up (at most 5 us)
     - 1.286 us
     - 1.161 us
     - 1.286 us
   * - halving ratio error (at most 0.1 %)
     - 0.246 %
     - 0.554 %
     - 0.146 %
   * - summing-node error per dump, worst
     - 20.1 uV
     - 19.8 uV
     - 11.7 uV

Two rows fail at the crossings, both as at the specification's corners
and listed there: the OTA's phase margin in the unity-gain sampling
network (59.1 deg at fast process, low supply and 80 C, like 59.82 deg at
ff_hot), and the halving ratio, whose systematic error per step is
largest with slow transistors against fast passives (0.554 %). Start-up,
the buffer and the OTA's gain and other margins hold at every crossing.

3. Mismatch
-----------

The halving bench runs over 20 samples in the sign-off run itself. `make
mismatch SEEDS=20`, which adds the transfer and offset benches over 20
samples, and `make null` on the worst halving sample were not run in this
state of the design.
