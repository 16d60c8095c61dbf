..
   ---------------------------------------------------------------------------
   datasheet.rst : esphal column ADC datasheet
   ---------------------------------------------------------------------------

Esphal column ADC
=================

Esphal is a 10-bit column-parallel successive-approximation ADC hard macro
for a 1.2 V CMOS image sensor on IHP SG13G2. Each column samples a pixel's
reset level VRST and signal level VSIG by correlated double sampling and
converts their difference, 0 to 0.5 V with an LSB of 488.3 uV, in twelve
cycles of an 8 MHz clock (1.5 us).

The converter is an integrating-DAC SAR. A fully differential
switched-capacitor integrator first takes the CDS difference, then adds or
subtracts a reference that halves at every bit cycle. Each half circuit
holds two equal 1.5 pF capacitors, A and B. A is charged across VREFP and
VREFN during the sampling cycles. In every bit cycle A shares its charge
with B, B is dumped into the integrator with the sign of the last decision,
and A keeps its half for the next cycle. The shared reference buffers
therefore charge A once per conversion, and their offset is only a gain
error. No binary capacitor array is needed. A production trim at 27 C
and 1.2 V removes the comparator's offset, and what is left must hold over
the supply and temperature range.

1. Design
---------

1.1 Block diagram
~~~~~~~~~~~~~~~~~

The macro holds 32 columns, three reference buffers and one bias block.
One column is shown.

::

    VPIX ──[CSR, CSS]──┐             ┌──> comparator ──> sequencer ──> CODE[9:0], VALID
                       v             │        ^ TRIM[5:0]      │
    VREFP, VREFN ──> A+/A- ─share─> B+/B- ─dump─> integrator ──┘   switch enables
      (reference buffers, x3)                 (OTA, CF, CAZ)          │
    IBIAS ──> bias ──> every block         CLK ──> phase generator <──┘

1.2 Blocks
~~~~~~~~~~

The leaf cells are xschem schematics, and the column and macro levels
above them are SPICE (``spice/column.sp``, ``spice/macro.sp``). The
sequencer is SystemVerilog and runs inside the transistor simulation
through d_cosim. The table below lists the cells with their current
budgets at tt.

.. list-table::
   :header-rows: 1
   :widths: 18 58 24

   * - Cell
     - Contents
     - Budget at tt
   * - integrator
     - OTA, CSR, CSS, CF+/-, A+/-, B+/-, CAZ and the transmission gates
     - 350 uA
   * - OTA (in the integrator)
     - PMOS-input folded cascode with NMOS and PMOS gain boosters,
       switched-capacitor CMFB, and an auxiliary nulling pair at gm/10
       whose voltage CAZ holds
     - part of the integrator's 350 uA
   * - comparator
     - preamplifier, StrongARM latch, SR output latch, 6-bit current trim
       of +/-16 mV
     - 50 uA
   * - reference_buffer
     - class-AB unity-gain buffer, one each for VREFP, VREFN and VCM
     - 80 uA each
   * - bias
     - cascode mirrors from the 10 uA bench current
     - 40 uA
   * - phase_generator
     - non-overlapping phases, comparator strobe and gate drivers
     - 30 uA
   * - sequencer
     - cycle counter, switch enables, code register (SystemVerilog)
     - 0.02 mW, estimated

2. Ports
--------

2.1 Macro
~~~~~~~~~

The simulated macro level (``spice/macro.sp``) carries one column and a
lumped load for the other 31. Its ports are listed below. The reference
levels are those of the testbenches, which drive each reference input
through 1 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V (1.08 to 1.32 V), one domain
   * - ``ibias``
     - input
     - 10 uA bench current
   * - ``vrefp_in``, ``vrefn_in``
     - input
     - 0.725 V and 0.475 V, so A is charged across 0.25 V
   * - ``vcm_in``
     - input
     - 0.45 V, the common mode of the summing nodes, the OTA outputs and
       every plate reference
   * - ``clk``
     - input
     - 8 MHz, phase 1 while high
   * - ``rst_n``
     - input
     - asynchronous reset, asserted low
   * - ``trim_mode``
     - input
     - conversions with A charged from VCM, for the production trim
   * - ``t0`` to ``t5``
     - input
     - comparator trim TRIM[5:0], sign and magnitude (``t5`` high adds a
       positive offset, ``t0`` to ``t4`` the magnitude, settings -31 to 31)
   * - ``vpix``
     - input
     - the column line, VRST near 0.80 V and VSIG up to 0.5 V below it
   * - ``code0`` to ``code9``
     - output
     - conversion result, ``code9`` the MSB
   * - ``valid``
     - output
     - high for one clock cycle when a new code is out
   * - ``pd``
     - input
     - reserved for power gating of the integrator, not connected, held low
   * - ``vpix_row``
     - input
     - lumped pixel lines of the other 31 columns (bench level only)
   * - ``clk_d``, ``sample_d``
     - input
     - digital copies of CLK for the cosimulated sequencer, ``sample_d``
       20 ns late (simulation only)

2.2 Leaf cells
~~~~~~~~~~~~~~

The pins of each leaf cell are given below. The integrator brings out its
loop-break pairs (each output pin beside the input that it drives), which
the column ties together and the ota bench opens.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Pins
   * - integrator
     - ``vdd vss vcm vrefp vrefn ibias vpix``, outputs ``outp outn``,
       summing nodes ``snp snn``, loop-break pairs ``otap/otan`` (OTA
       outputs), ``cmo/cmi``, ``bn1o/bn1i``, ``bn2o/bn2i``, ``bp1o/bp1i``,
       ``bp2o/bp2i``, and the 23 switch groups of Section 3.2, each with its
       complement (``nul nul_b`` to ``bcs bcs_b``). The column ties
       ``otap`` and ``otan`` to ``outp`` and ``outn``.
   * - comparator
     - ``vdd vss ibias inp inn clk t0 t1 t2 t3 t4 t5 q``, with ``clk``
       driven by the phase generator's strobe
   * - reference_buffer
     - ``vdd vss ibias inp out``
   * - bias
     - ``vdd vss iref``, outputs ``ib_int ib_cmp ib_bp ib_bn ib_bc``
   * - phase_generator
     - ``vdd vss clk``, the sequencer's phase-1 and phase-2 enables
       (``e1_nul`` to ``e2_bcs``), the comparator ``strobe`` and every
       switch group with its complement

3. Timing
---------

3.1 Conversion
~~~~~~~~~~~~~~

A conversion takes twelve clock cycles, two sampling cycles and ten bit
cycles. Phase 1 is CLK high and phase 2 is CLK low, with non-overlap gaps
from the phase generator. The cycles are as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Cycle
     - Phase 1
     - Phase 2
   * - 0
     - Last strobe of the previous conversion (its LSB). OTA nulled, with
       the main inputs shorted on VCM and the auxiliary loop closed onto
       Cu, on a delayed copy of phase 1. CSR and CSS track VRST with their
       bottom plates on VCM. A charged across VREFP and VREFN. B cleared.
     - Cu shared into CAZ. OTA in unity gain. CSR's bottom plate on its
       summing node, CSS's top off the pixel line. VRST is sampled at the
       end.
   * - 1
     - OTA in unity gain. CSS's bottom plate on the other summing node and
       its top on the pixel line, which steps to VSIG. A still charging.
     - A released from the references, its bottom plates moved to VCM.
       VSIG is sampled at the end, and CF enters the loop.
   * - 2
     - A shares with B.
     - B dumped, subtracting. CSR and CSS transfer with their bottom plates
       on the summing nodes and their tops shorted together.
   * - 3
     - Strobe for bit 9. A shares with B. CSR and CSS discharged.
     - B dumped with the sign of the last decision. CSR and CSS
       discharged.
   * - 4 to 11
     - Strobes for bits 8 to 1. A shares with B. CSR and CSS track the
       next VRST.
     - B dumped with the sign of the last decision.

CF stays in the loop through all ten bit cycles, so the integrator output
is held in phase 1 and strobed there. The strobe at the start of a cycle
sets the comparator's SR latch, whose output steers the dump of phase 2 in
the same cycle. A high decision subtracts and a low one adds. The sign
comes from connecting B+ and B- to the same or the opposite summing nodes.

3.2 Switch groups
~~~~~~~~~~~~~~~~~

The sequencer drives 23 switch groups, each through one enable for phase 1
(``e1_``) and one for phase 2 (``e2_``). The table gives the cycles in
which each group is closed. Phase-1 enables are registered on the falling
clock edge before their cycle, and phase-2 enables on the rising edge that
starts it.

.. list-table::
   :header-rows: 1
   :widths: 10 42 24 24

   * - Group
     - Switches
     - Phase 1
     - Phase 2
   * - NUL
     - OTA null, auxiliary loop closed
     - 0
     - never
   * - AZO
     - CAZ on the auxiliary gates
     - 1 to 11
     - every cycle
   * - UPD
     - null sample shared into CAZ
     - never
     - 0
   * - UG
     - OTA in unity gain, CF reset
     - 1
     - 0, 1
   * - CK1, CK2
     - CMFB refresh phases
     - CK1 every cycle
     - CK2 every cycle
   * - RTP
     - CSR top on the pixel line
     - 0, 4 to 11
     - 0, 4 to 11
   * - BCR
     - CSR bottom on VCM
     - 0, 3 to 11
     - 3 to 11
   * - RXF
     - CSR bottom on its summing node
     - never
     - 0, 2
   * - STP
     - CSS top on the pixel line
     - 0, 1, 4 to 11
     - 1, 4 to 11
   * - SBS
     - CSS bottom on its summing node
     - 1
     - 1, 2
   * - BCS
     - CSS bottom on VCM
     - 0, 3 to 11
     - 0, 3 to 11
   * - TSH
     - CSR and CSS tops shorted
     - never
     - 2
   * - DIS
     - CSR and CSS discharged
     - 3
     - 3
   * - ATP, ABT
     - A top and bottom on their references
     - 0, 1
     - 0
   * - ATC
     - A top on VCM (trim mode, in place of ATP and ABT)
     - 0, 1
     - 0
   * - ABV
     - A bottom on VCM
     - 2 to 11 (every cycle in trim mode)
     - 1 to 11 (every cycle in trim mode)
   * - BBV
     - B bottom on VCM
     - 0, 2 to 11
     - 0, 2 to 11
   * - SHR
     - A shares with B
     - 2 to 11
     - never
   * - DSB
     - B dumped, subtracting
     - never
     - 2, and 3 to 11 on a high decision
   * - DAD
     - B dumped, adding
     - never
     - 3 to 11 on a low decision
   * - BCL
     - B cleared
     - 0
     - never

3.3 Code and reset
~~~~~~~~~~~~~~~~~~

The sequencer shifts each decision into the result on the falling edge
half a cycle after its strobe. Strobes at the start of cycles 3 to 11 give
bits 9 to 1, and the strobe at the start of the next conversion's cycle 0
gives bit 0. CODE and VALID are updated on that falling edge, half a
cycle into the next conversion, and VALID is high for one clock cycle.

While RST_N is low the null loop is closed through both phases with CAZ
and Cu on the auxiliary gates, so the first update of the null is a full
one. The testbenches start from a 200 ns supply ramp and hold reset for
the first 16 cycles (2 us), about eight time constants of the null loop at
ss_hot.
RST_N is released in phase 1 of cycle 0, and the first conversion after
reset is valid. In conversion, CAZ takes about 1/16 of each measured
correction, so the null's frozen noise is averaged over about 30
conversions.

In trim mode A is charged from VCM on both plates, so every strobe sees
only the column's offset and the code is 0 or 1023 by its sign. The
production trim bisects TRIM on the last strobe (the code's LSB), and in
silicon decides each step on a majority of 16 conversions.

4. Results
----------

4.1 Runs
~~~~~~~~

Every figure in this datasheet was printed by one of the runs below, and
each names its netlist. No figure comes from the model yet.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - What was run
     - Netlist
   * - R3
     - ``.ci/run`` in a clean clone of commit 515c099 with an empty HOME,
       started on 2026-12-20 at 19:19, both configurations
     - schematic column, extracted integrator
   * - R4
     - ``signoff sim`` of the ota bench alone at every corner on commit
       463fd2a, after the fix of that bench's operating point
     - schematic
   * - X2
     - ``make crossed`` on commit 8bf8c9a, 2026-12-20 from 21:16 to 21:31
     - schematic

4.2 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The table gives every row of ``signoff/esphal.limits.toml`` and
``signoff/integrator.limits.toml`` with its worst figure over the row's
corners or samples. A row of the model, the logic bench or the flow has no
figure until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 19 13 15 15 11 7 10

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist
     - Run
     - State
   * - transfer_error_typ
     - 0.75 LSB max
     - 2 LSB
     - tt
     - schematic
     - R3
     - not met
   * - transfer_error
     - 2 LSB max
     - 47 LSB
     - ss_cold
     - schematic
     - R3
     - not met
   * - model_agreement
     - 1 LSB max
     - not built yet
     -
     - model
     -
     - not built
   * - ota_dc_gain
     - 80 dB min
     - 90.02 dB
     - ff_hot
     - schematic
     - R4
     - met
   * - ota_dc_gain (integrator)
     - 80 dB min
     - 90.10 dB
     - ff_hot
     - extracted
     - R3
     - met
   * - ota_phase_margin
     - 60 deg min
     - 59.82 deg
     - ff_hot
     - schematic
     - R3
     - not met
   * - cmfb_phase_margin
     - 45 deg min
     - 71.35 deg
     - ss_cold
     - schematic
     - R3
     - met
   * - boost_phase_margin
     - 45 deg min
     - 45.44 deg
     - ff_cold
     - schematic
     - R3
     - met
   * - halving_ratio
     - 0.1 % max
     - 0.446 %
     - tt, sample 19 of 20
     - schematic
     - R3
     - not met
   * - residual_offset
     - 1.5 LSB max
     - no figure
     - tt, 8 samples
     - schematic
     -
     - not met
   * - buffer_phase_margin
     - 45 deg min
     - 45.72 deg
     - ff_cold
     - schematic
     - R3
     - met
   * - startup
     - 5 us max
     - 1.286 us
     - tt
     - schematic
     - R3
     - met
   * - dnl
     - 0.9 LSB max
     - not built yet
     -
     - model
     -
     - not built
   * - inl
     - 1.5 LSB max
     - not built yet
     -
     - model
     -
     - not built
   * - inl_stretch
     - 1 LSB max
     - not built yet
     -
     - model
     -
     - stretch
   * - noise
     - 1 LSB max
     - 1.73 LSB
     - ff_hot, 80 C
     - schematic
     - R3
     - not met
   * - noise_stretch
     - 0.8 LSB max
     - 1.73 LSB
     - ff_hot, 80 C
     - schematic
     - R3
     - stretch
   * - power
     - 1.1 mW max
     - 0.919 mW
     - tt
     - schematic
     - R3
     - met
   * - logic_bench
     - 0 failures
     - not built yet
     -
     - logic
     -
     - not built
   * - flow_violations
     - 0
     - not built yet
     -
     - flow
     -
     - not built
   * - flow_setup_slack
     - 0 ns min
     - not built yet
     -
     - flow
     -
     - not built
   * - flow_hold_slack
     - 0 ns min
     - not built yet
     -
     - flow
     -
     - not built

The noise figures are estimates from .noise of each event's network,
because ngspice has no periodic noise analysis. The OTA gain row is taken
from R4: R3 printed 73.6 dB at ss_cold in the first dump's network, read
on an unsettled operating point of the ota bench, and R4 reads 90.02 to
98.57 dB over the five corners with the phase margins unchanged. R3 ended
in ``SIGNOFF FAIL`` on the column for that reading alone, because every
other miss stands in ``signoff/pending``. The drawn integrator's
configuration ended in ``SIGNOFF PASS`` in R3. The ranges behind the worst
figures are 0.228 to 0.446 % for the halving ratio over 20 samples, 1.285
to 1.286 us for start-up, and 1.51 to 1.73 LSB for noise over the three
80 C corners.

4.3 Transfer at nine points
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transfer bench trims the column at 27 C and 1.2 V on the corner's
process, measures the end-point gain G at the corner without quantisation,
and converts the code centres k at (k + 0.5) LSB / G. The row's figure is
the largest difference between a code and its k. The codes of R3 are
given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Centre
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - trim setting
     - 6
     - 5
     - 5
     - 8
     - 8
   * - gain G
     - 0.983864
     - 0.982435
     - 0.977425
     - 0.980845
     - 0.984681
   * - 16
     - 18
     - 18
     - 17
     - 18
     - 17
   * - 136
     - 136
     - 136
     - 136
     - 136
     - 135
   * - 256
     - 257
     - 258
     - 258
     - 257
     - 257
   * - 384
     - 385
     - 383
     - 378
     - 385
     - 384
   * - 512
     - 514
     - 506
     - 473
     - 514
     - 513
   * - 640
     - 641
     - 633
     - 593
     - 640
     - 639
   * - 768
     - 770
     - 765
     - 758
     - 770
     - 768
   * - 888
     - 889
     - 889
     - 887
     - 889
     - 888
   * - 1008
     - 1008
     - 1008
     - 1005
     - 1007
     - 1006
   * - error
     - 2 LSB
     - 7 LSB
     - 47 LSB
     - 2 LSB
     - 2 LSB

.. figure:: transfer.png

   Nine-point transfer and code error at the five corners, R3, schematic.
   The error axis is linear within 2 LSB and logarithmic beyond.

4.4 Crossed corners
~~~~~~~~~~~~~~~~~~~

Outside the specification's corners, the shortest bench of each block ran
at three crossed corners in X2. The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ff, 1.08 V, 80 C
     - ss transistors, bcs passives
     - ff transistors, wcs passives
   * - OTA DC gain
     - 89.32 dB
     - 97.83 dB
     - 90.04 dB
   * - OTA phase margin
     - 59.1 deg
     - 65.25 deg
     - 62.44 deg
   * - CMFB phase margin
     - 72.99 deg
     - 71.34 deg
     - 74.41 deg
   * - booster phase margin
     - 49.13 deg
     - 52.7 deg
     - 48.85 deg
   * - buffer phase margin
     - 54.06 deg
     - 55.24 deg
     - 51.07 deg
   * - start-up
     - 1.286 us
     - 1.161 us
     - 1.286 us
   * - halving ratio error
     - 0.246 %
     - 0.554 %
     - 0.146 %
   * - summing-node error per dump, worst
     - 20.1 uV
     - 19.8 uV
     - 11.7 uV

The same two rows fail here as at the specification's corners. These are
the OTA phase margin in the unity-gain sampling network and the halving
ratio.

5. Power
--------

The power bench averages the supply current over the frame of the first
conversion after reset at tt. It counts the three reference buffers, the
bias and one column with its phase generator, and also the local gate
drivers of the lumped 31-column load, which sit on the same supply. The
bench current, the reference inputs and the sequencer are not counted.
The sign-off record holds the total only, so the split below is the
budget, set beside the figures that were printed.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Block
     - Budget at tt
     - Printed
   * - integrator
     - 0.42 mW
     - 334.5 uA from the integrator's own supply (ota bench operating
       point, tt, R3)
   * - comparator
     - 0.06 mW
     -
   * - reference buffers (three)
     - 0.29 mW
     -
   * - bias
     - 0.05 mW
     -
   * - phase generator
     - 0.05 mW
     -
   * - sequencer
     - 0.02 mW, estimated
     - not simulated
   * - total
     - 0.89 mW
     - 0.919 mW (power bench, tt, R3), against 1.1 mW

6. Noise
--------

Noise is counted at 80 C at the last comparison. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the noise
bench takes every sampling, sharing and dump event from the .noise of the
network that it freezes, integrated over the whole band, and weights each
by its gain to the last comparison for every code. The figure is the
worst code. The rms that each event freezes, both halves together, was
printed as follows in R3.

.. list-table::
   :header-rows: 1
   :widths: 16 48 12 12 12

   * - Event
     - Network
     - tt (uV)
     - ss_hot (uV)
     - ff_hot (uV)
   * - cds
     - pixel line against the summing nodes' common mode, after the
       difference of the two CDS samples
     - 495.66
     - 566.87
     - 607.38
   * - a_charge
     - A charged from the references
     - 89.36
     - 85.78
     - 90.10
   * - b_clear
     - B cleared
     - 83.28
     - 79.47
     - 87.52
   * - share
     - A shares with B, read on A
     - 65.61
     - 62.23
     - 76.36
   * - csr
     - VRST sample, summing-node half
     - 77.39
     - 73.45
     - 80.96
   * - css
     - VSIG sample, summing-node half
     - 77.48
     - 73.45
     - 81.03
   * - cf_reset
     - CF reset
     - 119.67
     - 108.99
     - 108.28
   * - dump1
     - first dump, CSR and CSS on the summing nodes
     - 89.23
     - 82.90
     - 93.48
   * - dump
     - later dumps
     - 89.50
     - 83.49
     - 93.02
   * - hold
     - held output at the strobe, referred to the comparator input
     - 134.62
     - 129.63
     - 151.44
   * - null
     - null on CAZ, before its averaging over conversions
     - 342.07
     - 320.68
     - 358.24
   * -
     - dump factor (kT/C units per half circuit)
     - 1.232
     - 1.072
     - 1.331
   * -
     - input-referred noise, worst code (340)
     - 1.51 LSB
     - 1.56 LSB
     - 1.73 LSB

The CDS event dominates. It is the common-mode noise of the summing nodes
in unity gain, which both CDS samples take, and the other events sum to
about 1.2 LSB at the worst code on their own.

.. figure:: noise.png

   Input-referred noise at the three 80 C corners and the rms of each
   event before its weight, R3, schematic, an estimate from .noise.

7. Layout
---------

The integrator is drawn in Magic from the kit's own device generators
(``layout/integrator.tcl``) and signed off in its own configuration,
``signoff/integrator.toml``. The capacitors are unit ``cap_cmim`` cells in
common-centroid arrays with a ring of dummies. The two half circuits
mirror each other about a central wiring spine, and the OTA's input pair
and sinks are split four ways in common centroid across it. A's top plate
carries a short Metal5 strip that trims its wiring to B's. The drawn
block's figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 44 16

   * - Figure
     - Value
     - Run
   * - DRC (the kit's deck)
     - no error
     - R3
   * - LVS (netgen, against the schematic without its wire loads)
     - match
     - R3
   * - planted fault (one of A's dummies left out)
     - caught by LVS
     - R3
   * - OTA DC gain, extracted, worst network
     - 90.10 dB at ff_hot (91.73 ss_hot, 95.74 tt, 96.95 ss_cold,
       98.68 ff_cold)
     - R3
   * - size
     - 350.2 um by 840.4 um (0.294 mm2)
     - R3
   * - extracted wiring capacitance
     - 5.78 pF in all
     - R3
   * - A and B top-plate parasitics
     - 111.3 and 111.1 fF (p half), 111.7 and 111.6 fF (n half),
       matched within 0.16 fF
     - ``make extract`` at 515c099

.. figure:: integrator_layout.png

   The drawn integrator, written by ``make extract``.

The column benches still simulate the schematic integrator with its
estimated wire loads. Only the drawn integrator's own gain bench runs on
the extracted netlist.

8. Open items
-------------

The rows below are not met yet. Each stands in ``signoff/pending`` with
its reason, and the design failures document gives the attempts.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Reason
   * - transfer_error_typ
     - After the trim and the end-point gain, three centres read two codes
       high and four more one high at tt. The previous cut read 2 LSB with
       a bow the other way, and the first cut 1 LSB.
   * - transfer_error
     - The first dumps still settle short at the slow corners (512 reads
       473 at ss_cold), although widening the common-mode switches raised
       the end-point gain there from 0.894 to 0.977.
   * - ota_phase_margin
     - 59.82 deg at ff_hot in the unity-gain sampling network, and 61.1 deg
       or more at the other corners. It read 60.96 deg before the CMFB
       sense capacitors were enlarged for noise.
   * - halving_ratio
     - A systematic ratio error of about +0.24 % a step remains with A and
       B balanced in switch width, and the summing-node error reaches
       153 uV against the 11 uV budget.
   * - residual_offset
     - The offset bench reads the residual in volts but runs outside CI
       (``make mismatch``), because its CPU time does not fit beside the
       transfer bench. It has not been run on the present design.
   * - noise
     - The common-mode noise of the CDS samples. Larger CMFB sense
       capacitors took that event from 1.05 to 0.64 mV, and the other
       events alone give about 1.2 LSB.

The parts below are not built yet, so their rows have no figure.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - State
   * - model
     - The real-number model of the column, with its parameters from the
       block benches, is not built. It gives model_agreement, dnl and inl.
       Once it exists, ``make datasheet`` plots its DNL and INL over every
       code (``linearity.png``).
   * - logic bench
     - The self-checking sequencer bench and its Icarus reset test are not
       built.
   * - flow
     - The sequencer has not been through the kit's OpenROAD flow.
   * - column pitch
     - The drawn integrator is 350 um wide, against the 20 um column pitch
       that the reference bus and the row load assume.
   * - extracted column
     - The column benches do not use the extracted integrator yet, so the
       every-corner transfer row is judged on the schematic.
   * - mismatch records
     - ``make mismatch SEEDS=20`` and ``make null`` on the worst halving
       sample were not run on the present design.

9. Plots
--------

``make datasheet`` writes ``transfer.png`` and ``noise.png`` in this folder
from a finished sign-off record (``build/signoff`` by default, another
run's folder as ``RECORD``). It reads the rows from ``values.csv`` and the
nine codes and the noise events from each bench's own log in the same
record. The plots here show R3.
