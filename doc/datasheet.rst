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

Every figure in this datasheet was printed by one of the runs below. Each
figure names its netlist: the schematic (the xschem cells with junction
areas and estimated wire loads), the extracted layout, the real-number
model, or the sequencer's RTL and routed netlist.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - What was run
     - Netlist
   * - R6
     - ``.ci/run`` in a clean clone of commit 48ee869 with an empty HOME,
       both configurations, started on 2026-12-21 at 01:49 UTC. Its
       circuits, benches and limits are those of commit 18d25a4, with
       longer bench time-outs.
     - schematic column, extracted integrator, model, RTL and routed
       sequencer
   * - X2
     - ``make crossed`` on commit 8bf8c9a, 2026-12-20 from 21:16 to 21:31
     - schematic
   * - E1
     - ``make extract`` on commit 515c099 (the layout has not changed
       since)
     - extracted integrator

R6 ended in [[R5_VERDICT_ESPHAL]] on the column and in
[[R5_VERDICT_INTEGRATOR]] on the drawn integrator, after [[R5_WALL]] s.

4.2 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The table gives every row of ``signoff/esphal.limits.toml`` and
``signoff/integrator.limits.toml`` with its worst figure in R6 over the
row's corners or samples. Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 14 15 19 13 19

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist
     - State
[[R5_ROWS]]

[[R5_ROWS_NOTE]]

4.3 Transfer at nine points
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transfer bench trims the column at 27 C and 1.2 V on the corner's
process, measures the end-point gain G at the corner without quantisation,
and converts the code centres k at (k + 0.5) LSB / G. The row's figure is
the largest difference between a code and its k. The conversions run at
reltol 1e-3, and a transient that stops on too small a timestep is run
again at 1e-4. In the tolerance study behind this, one of the nine codes
at tt moved by one (16 read 17 at 1e-3 and 18 at 1e-4), so a code that
sits near a code edge carries an uncertainty of one code. The model converts the same nine inputs with the same trim setting,
and the largest difference between its codes and the transistors' is the
model_agreement row. The codes of R6 are given below.

[[R5_TRANSFER]]

.. figure:: transfer.png

   Nine-point transfer and code error at the five corners, R6, schematic.
   The error axis is linear within 2 LSB and logarithmic beyond.

4.4 Crossed corners
~~~~~~~~~~~~~~~~~~~

Outside the specification's corners, the shortest bench of each block ran
at three crossed corners in X2. X2 ran before the reference bus followed
the drawn pitch (Section 9), so its buffer figures carry the shorter bus
of 150 fF. The figures are given below.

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

5. Linearity
------------

DNL and INL over every code come from the real-number SystemVerilog model
of the column (``model/column.sv``), because a transistor ramp over 1024
codes does not fit in CI. The model bench takes the model's parameters
from block runs at each corner. One steered conversion of the schematic
column gives the halving ratio of every step, the summing-node error
after every dump, each dump's gain, the OTA gain fitted from the dumps
and the CDS gain. At tt the same conversion runs on mismatch samples 3
and 19 as well. The noise of every event comes from the noise bench's
.noise at the same corner. The model then converts a ramp over every
code, and the row's figure is the worst run at the corner. The
comparator's offset moves every transition alike, so it is left out of
DNL and INL. INL is end-point INL. The block parameters and the model's
figures in R6 are given below.

[[R5_MODEL]]

[[R5_MODEL_NOTE]]

.. figure:: linearity.png

   [[R5_LINEARITY_CAPTION]]

6. Power
--------

The power bench averages the supply current over the frame of the first
conversion after reset at tt. It counts the three reference buffers, the
bias and one column with its phase generator, and also the local gate
drivers of the lumped 31-column load, which sit on the same supply. The
bench current, the reference inputs and the sequencer are not counted.
The sequencer is digital and runs in cosimulation, so its share is an
estimate by OpenSTA on the routed netlist at the typical corner with the
tool's default switching activity, and is not part of the row's figure.
The record holds the total only, so the split below is the budget, set
beside the figures that were printed.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Block
     - Budget at tt
     - Printed in R6
   * - integrator
     - 0.42 mW
     - [[P_INT]]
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
   * - total of the power bench
     - 0.87 mW
     - [[P_TOTAL]] (power bench, tt, schematic), against 1.1 mW
   * - sequencer
     - 0.02 mW
     - [[P_SEQ]] (estimate by OpenSTA, routed netlist, typical corner,
       default activity), not in the row's figure

7. Noise
--------

Noise is counted at 80 C at the last comparison. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the noise
bench takes every sampling, sharing and dump event from the .noise of the
network that it freezes, integrated over the whole band, and weights each
by its gain to the last comparison for every code. The figure is the
worst code, and it is an estimate. The rms that each event freezes, both
halves together, was printed as follows in R6.

[[R5_NOISE]]

[[R5_NOISE_NOTE]]

.. figure:: noise.png

   Input-referred noise at the three 80 C corners and the rms of each
   event before its weight, R6, schematic, an estimate from .noise.

8. Sequencer
------------

The sequencer (``rtl/sequencer.sv``) is checked by a self-checking
testbench in Icarus around the column model, which converts a ramp and
checks every switch enable, the dump sign and the code, and by a reset
test that fails on any unknown output. It then goes through the kit's
stock OpenROAD flow at 8 MHz (``flow/``), placed and routed with the slow
and fast Liberty corners together and a derate of 5 % (0.95 early,
1.05 late). The figures of R6 are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - R6
     - Row
[[LOGIC_ROWS]]

The flow also runs the kit's KLayout DRC deck on the routed block. Its
15 density and coverage rules hold over a whole chip after metal fill,
in windows of 800 um, and cannot be met by a block on its own. The flow
prints them as ``density_rules_open`` and does not count them in
``violations``, so the flow_violations row does not judge density or
coverage. They must be checked on the chip that places this macro.

9. Layout
---------

The integrator is drawn in Magic from the kit's own device generators
(``layout/integrator.tcl``) and signed off in its own configuration,
``signoff/integrator.toml``. The capacitors are unit ``cap_cmim`` cells in
common-centroid arrays with a ring of dummies. The two half circuits
mirror each other about a central wiring spine, and the OTA's input pair
and sinks are split four ways in common centroid across it. A's top plate
carries a short Metal5 strip that trims its wiring to B's.

The column is drawn 350.2 um wide, the width that the capacitor arrays
and the central wiring spine set, and this is the column pitch of the
macro. The reference bus of the macro (``spice/macro.sp``) and of the
buffer bench follows that pitch. Its 32 columns make 11.2 mm of bus, so
each reference carries 2.4 pF of wiring at 0.21 fF/um, and the buffer
phase margin row is judged with that load. The drawn block's figures are
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 44 16

   * - Figure
     - Value
     - Run
   * - DRC (the kit's deck)
     - no violation (density rules are not run on this cell, and antenna
       rules are not run)
     - R6
   * - LVS (netgen, against the schematic without its wire loads)
     - 177 devices and 69 ports match
     - R6
   * - OTA DC gain, extracted, worst network
     - 90.10 dB at ff_hot (91.73 ss_hot, 95.74 tt, 96.95 ss_cold,
       98.68 ff_cold)
     - R6
   * - size
     - 0.294 mm2 (350.2 um by 840.4 um)
     - R6
   * - extracted wiring capacitance
     - 5783 fF in all
     - R6
   * - A and B top-plate parasitics
     - 111.3 and 111.1 fF (p half), 111.7 and 111.6 fF (n half),
       matched within 0.16 fF
     - E1
   * - reference bus at the 350.2 um pitch (VREFP, VREFN, VCM)
     - 11.2 mm, 2.4 pF on each reference
     - ``spice/macro.sp``

.. figure:: integrator_layout.png

   The drawn integrator, written by ``make extract``.

The column benches still simulate the schematic integrator with its
estimated wire loads. Only the drawn integrator's own gain bench runs on
the extracted netlist.

10. Planted faults
------------------

Each planted fault is a patch, applied to a copy of the project, that
makes a slip a designer could make. Sign-off runs the patched copy and
requires the named check to fail. The faults and the checks that catch
them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Fault
     - Slip
     - Caught by
     - R6
   * - ``buffer_output_cap``
     - the reference buffer's output capacitor drawn at a tenth of its
       side (18.25 um for 182.5 um)
     - buffer_phase_margin row
     - [[F_BUFFER]]
   * - ``first_dump_sign``
     - the sequencer counts the dump cycles from cycle 2, so the first dump
       follows the comparator latch as well as being forced to subtract
     - logic_bench row
     - [[F_LOGIC]]
   * - ``integrator_dummy_left_out``
     - one of A's dummies (``d_ap2``) left out of the drawn integrator, so
       A's top plate in the p half carries one dummy instead of two
     - LVS, in the integrator's configuration
     - caught, the dummy ``d_ap1`` reads half its width in the layout
       (9 against 18 um NMOS, 16 against 32 um PMOS)
   * - ``integrator_b_small``
     - B+ of the halving pair drawn 31.1 um square instead of 31.6 um,
       3 % small against A+
     - inl row, with ``--release`` only
     - not run

The fault on B+ runs only with ``signoff run --release``. The inl row
misses on the clean design (Section 5), so it has no passing figure for
the fault to turn, and the fault stands in ``signoff/pending`` until a
model row is met. A faults run of that patch before R6, at 01:11 on
2026-12-21, took INL to 4.37 to 5.80 LSB at tt, ss_hot, ff_cold and
ff_hot.

11. Open items
--------------

The rows below are not met. Each stands in ``signoff/pending`` with its
reason, and the design failures document gives the attempts.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Reason
   * - transfer_error_typ
     - [[O_TYP]] After the trim and the end-point gain, the codes at tt
       run high by one or two, with the bow the other way from the
       previous cut. The first cut read 1 LSB.
   * - transfer_error
     - [[O_ALL]] The first dumps still settle short at the slow corners,
       although widening the common-mode switches raised the end-point
       gain at ss_cold from 0.894 to 0.977.
   * - ota_phase_margin
     - [[O_PM]] The worst is the unity-gain sampling network. The row read
       60.96 deg before the CMFB sense capacitors were enlarged for noise.
   * - halving_ratio
     - [[O_HALF]] A systematic ratio error of about +0.24 % a step remains
       with A and B balanced in switch width. About 0.16 % of it scales
       with the share switch's width, as its channel charge does, because
       a floating bottom plate still passes part of the charge that the
       top plate takes. The summing-node error reaches about 150 uV
       against the 11 uV budget on some samples.
   * - residual_offset
     - The offset bench reads the residual in volts but runs outside CI
       (``make mismatch``), because its eight samples of five steered
       transients need more CPU time than CI leaves beside the transfer
       bench. It has not been run on the present design.
   * - noise
     - [[O_NOISE]] The common-mode noise of the CDS samples dominates.
       Larger CMFB sense capacitors took that event from 1.05 to 0.64 mV,
       and the other events alone give about 1.2 LSB at the worst code.
   * - dnl
     - [[O_DNL]] A keeps 0.18 to 0.48 % more than half at every share (the
       halving row), which the model carries into the MSB transition as
       a missing code at 512.
   * - inl
     - [[O_INL]] The halving error, and at ss_cold the low OTA gain fitted
       from the dumps and the CDS gain that the slow-corner settling of
       the transfer row leaves.

The parts below are not built or not run yet.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - State
   * - extracted column
     - ``signoff/esphal.toml`` has no layout key for the integrator, so
       every column bench simulates the schematic integrator with its
       estimated wire loads, and the every-corner transfer row is judged
       on the schematic. The extracted integrator (2004 capacitors) would
       slow the column transients, and CI already runs near its time
       limit.
   * - mismatch records
     - ``make mismatch SEEDS=20`` (the transfer and offset benches over 20
       samples) and ``make null`` on the worst halving sample were not run
       on the present design.
   * - model fault
     - The planted fault B+ 3 % small runs only with ``--release``. INL
       misses at tt and ss_cold and DNL at every corner on the clean
       design, so no model row passes for the fault to turn (Section 10).

The faults below were found in the benches and are not mended yet.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Fault
     - Effect
   * - comparator bench step
     - In the comparator's own bench (outside CI) one bisection step at
       ss_hot stops with "timestep too small" at node ``iref``, and the
       bisection carries on with a stale decision (trim step 16 reads
       3.778 mV against 3.784 mV with a 0.1 ns largest step). The model's
       copy of that bench runs with the 0.1 ns step.
   * - halving node read
     - The halving bench reads the summing-node error 1 ns before each
       dump phase ends, so the step that the dump switches leave when they
       open is not in its node error. The model's block run sees it (about
       -130 uV on each adding dump on the tt mismatch sample 3).
   * - ngspice log order
     - ``esphal/ngspice.py`` writes ngspice's standard output and then
       its standard error into the run's log, so an error line stands at
       the end of the log, away from the step where it happened.

12. Plots
---------

``make datasheet`` writes ``transfer.png``, ``noise.png`` and
``linearity.png`` in this folder from a finished sign-off record
(``build/signoff`` by default, another run's folder as ``RECORD``, and
the run's name as ``RUN``). It reads the rows from ``values.csv``, the
nine codes and the noise events from each bench's own log, and the
model's ramps (``nominal.inputs`` and ``nominal.codes``, and
``sampleN.inputs`` and ``sampleN.codes`` at tt) from the model bench's run
folder at the corners of the worst DNL and INL. The plots here show R6.
``doc/model_dnl.png`` and ``doc/model_inl.png`` are written by
``make model`` from a run of its own.
