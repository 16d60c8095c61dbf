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
       of at least +/-16 mV at every corner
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
one. RST_N must be held low for at least 16 cycles (2 us) after the
supply is within its range, about eight time constants of the null loop
at ss_hot, and is released in phase 1 of cycle 0. With RST_N held 16
cycles after the supply is up, the first conversion at tt reads as the
next, and at ss_cold it reads low. The testbenches start from a 200 ns
supply ramp and hold RST_N low for the first 16 cycles from the start of
the ramp. In conversion, CAZ takes about 1/16 of each measured
correction, so the null's frozen noise is averaged over about 30
conversions.

In trim mode A is charged from VCM on both plates, so every strobe sees
only the column's offset and the code is 0 or 1023 by its sign. The
production trim bisects TRIM on the last strobe (the code's LSB), and in
silicon decides each step on a majority of 16 conversions. The conversion
during which TRIM_MODE changes mixes both modes and is discarded.

TRIM is sign and magnitude. Settings 1 to 16 move the comparator's
threshold in fine steps, 0.21 to 0.24 mV on average over the sixteen,
and settings 17 to 31 in coarse steps of 0.74 to 1.0 mV. The comparator
bench (run K2, schematic) printed the following shifts from setting 0.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Setting
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - +16
     - 3.644 mV
     - 3.784 mV
     - 3.387 mV
     - 3.449 mV
     - 3.735 mV
   * - +31
     - 17.822 mV
     - 18.689 mV
     - 16.718 mV
     - 16.773 mV
     - 18.146 mV
   * - -31
     - -17.822 mV
     - -18.689 mV
     - -16.724 mV
     - -16.773 mV
     - -18.152 mV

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
   * - R9
     - ``.ci/run`` in a clean clone of commit 4f44ada with an empty HOME,
       both configurations, started on 2026-12-22 at 04:05 UTC on this
       machine. It ended after 2276 s with exit 0: ``SIGNOFF OPEN`` on
       the column and ``SIGNOFF PASS`` on the drawn integrator.
     - schematic column, model with schematic block parameters, RTL,
       routed sequencer, extracted integrator
   * - A1 to A4
     - ``signoff sim`` of the transfer bench at ss_cold with the
       comparator of K1 (A1, A3) and of K2 (A2, A4), at the macro bench's
       reltol 1e-3 (A1, A2) and at 1e-4 in a scratch copy (A3, A4),
       2026-12-22
     - schematic
   * - N1, N2
     - ``signoff sim`` of the noise bench at its three corners with the
       comparator of K1 (N1) and of K2 (N2), 2026-12-22
     - schematic
   * - K1, K2
     - ``signoff sim`` of the comparator bench at every corner before
       (K1) and after (K2) the coarse trim sources were widened,
       2026-12-22
     - schematic
   * - K4
     - the DC threshold sweep of K3 at tt, ss_hot and ff_hot over the trim
       settings, on the comparator netlists of K1 and K2, 2026-12-22
     - schematic
   * - K3
     - a DC sweep of the comparator alone with its bias at eleven
       conditions, the threshold read where the preamplifier's outputs
       cross, with ammeters in the replica's difference current and the
       trim current, on the circuits of K1, 2026-12-22
     - schematic
   * - R8
     - ``.ci/run`` in a clean clone of commit 8143175 with an empty HOME,
       both configurations, started on 2026-12-21 at 16:02 UTC on this
       machine. It ended after 3075 s with exit 0: ``SIGNOFF OPEN`` on
       the column and ``SIGNOFF PASS`` on the drawn integrator.
     - schematic column, model with schematic block parameters, RTL,
       routed sequencer, extracted integrator
   * - R7
     - ``.ci/run`` in a clean clone of commit 15ae152 with an empty HOME,
       both configurations, started on 2026-12-21 at 08:11 UTC on this
       machine. It ended after 6939 s with exit 0: ``SIGNOFF OPEN`` on
       the column and ``SIGNOFF PASS`` on the drawn integrator.
     - schematic column, model with schematic block parameters, RTL,
       routed sequencer, extracted integrator
   * - S3
     - ``signoff sim`` of the start-up bench at every corner at reltol
       1e-3 with pad capacitance on the reference inputs (commit fa83548),
       2026-12-21 from 10:03 to 10:14
     - schematic
   * - T2, T3
     - ``signoff sim`` of the transfer bench at tt (T2) and at ss_cold
       (T3) on 2026-12-21 from 07:21 to 07:53, on the circuits of commit
       15ae152 (the halving and pixel-switch repairs)
     - schematic, model with schematic block parameters
   * - H2
     - ``signoff sim`` of the halving bench at tt over its 20 samples,
       2026-12-21 from 06:35 to 08:10, on the halving repair of commit
       15ae152 before its pixel switches were widened (they do not enter
       A and B)
     - schematic
   * - O1
     - ``signoff sim`` of the ota bench at ff_hot, 2026-12-21 at 07:54,
       on the circuits of commit 15ae152
     - schematic
   * - M2
     - ``signoff sim`` of the model bench at tt, 2026-12-21 at 06:57, on
       the halving repair before the pixel switches were widened
     - model, schematic block parameters
   * - E2
     - ``make extract`` on the layout of commit 15ae152
     - extracted integrator
   * - R6
     - ``.ci/run`` in a clean clone of commit 48ee869 with an empty HOME,
       both configurations, started on 2026-12-21 at 01:49 UTC on this
       machine. It ended after 6018 s with exit 1. Its circuits, benches
       and limits are those of commit 18d25a4, with longer bench
       time-outs.
     - schematic column, model with schematic block parameters, RTL,
       routed sequencer, extracted integrator
   * - R3
     - ``.ci/run`` in a clean clone of commit 515c099 with an empty HOME,
       started on 2026-12-20 at 19:19, both configurations
     - schematic column
   * - B1
     - ``signoff sim`` of the buffer bench at every corner, 2026-12-21 at
       00:25, with the reference bus at the drawn pitch (the change of
       commit c00098d)
     - schematic
   * - M1
     - ``signoff sim`` of the model bench, one corner at a time, on
       2026-12-21 between 00:00 (ff_hot) and 01:00 (tt), while the bench
       was being finished. The last change to the model's code before R6
       (commit c1869ec, 160 codes of margin on the ramp) came after all
       five.
     - model, schematic block parameters
   * - F1
     - sign-off's faults run of ``integrator_b_small`` (the inl row
       alone), 2026-12-21 at 01:11, on the model's branch before R6
     - model, schematic block parameters
   * - X2
     - ``make crossed`` on commit 8bf8c9a, 2026-12-20 from 21:16 to 21:31
     - schematic
   * - E1
     - ``make extract`` on commit 515c099 (the layout has not changed
       since)
     - extracted integrator

R9 ran after the comparator's coarse trim sources were widened and the
comparator bench joined sign-off. It read the trim range at 16.718 mV
(ss_cold) and the every-corner transfer error at 6 LSB at ss_cold, where
R8 read 5; the code at 1008 moves there with the tolerance's error (runs
A1 to A4, design failures, entry 36). Noise read 1.72 LSB, halving ratio
0.1962 %, DNL 3.08 and INL 3.60 LSB on sample 3 at tt, and the other
figures equal R8's. The README's results table gives R9's figures.

R8 ran after the column transients moved to reltol 1e-3 and the phase
generator's delay cells gave way to long-channel inverters (design
failures, entries 31 and 33). It read: transfer error 1 LSB at tt and
5 LSB at ss_cold (3 ss_hot, 2 ff_cold and ff_hot), model agreement 6 LSB
at ss_cold (2 at every other corner), halving ratio 0.1987 % (sample
16), DNL 3.14 and INL 3.61 LSB on sample 3 at tt, power 0.917 mW; the
OTA, buffer, start-up, noise, sequencer and flow figures equal R7's.
Sections 4.2 to 8 below are not brought up to R8 or R9 in this revision.

R7 ran after the halving repair (Section 5 and the design failures,
entries 27 and 28). Its figures are in the README's results table and in
Section 11; Sections 4.2 to 8 below still give R6's tables, from before
that repair, and were not brought up to R7 in this revision. R7 read:
transfer error 2 LSB at tt and 5 LSB at ss_cold (3 ss_hot, 2 ff_cold and
ff_hot), model agreement 5 LSB at ss_cold (1 at tt), OTA phase margin
59.45 deg at ff_hot, halving ratio 0.1832 % (sample 16), DNL 2.58 and INL
3.36 LSB on sample 3 at tt (DNL 0.38 and INL 0.37 on the tt nominal
netlist), noise 1.71 LSB, power 0.921 mW, start-up 1.285 to 1.286 us;
the worst OTA gain, CMFB, booster and buffer margins, sequencer bench
and flow figures equal R6's.

In R6 the drawn integrator's configuration ended in ``SIGNOFF PASS``
and the column's in ``SIGNOFF FAIL``. Two of the column's benches gave
sign-off no figure at some corners. The start-up bench stopped on too
small a timestep at node vrefp_in at tt, where it ran at reltol 1e-3.
The bench was set back to 1e-4 after R6. At ff_cold and ff_hot the
transfer bench ran its stalled conversions again at 1e-4 and printed its
codes, but its note quoted ngspice's error line, and sign-off took no
transfer_error or model_agreement figure from those corners. The note
was changed after R6. The figures below are R6's wherever R6 printed
them, including the codes that the transfer bench printed at ff_cold and
ff_hot. The start-up figure at tt, the fault run of ``integrator_b_small``,
the crossed corners and the plots come from the earlier runs named with
them. R3 ran the transfer and start-up benches at reltol 1e-4, and R6
ran them at 1e-3 (Section 4.3).

4.2 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The table gives every row of ``signoff/esphal.limits.toml`` and
``signoff/integrator.limits.toml`` with its worst figure in R6 over the
row's corners or samples and the run that printed it. Stretch rows are
printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 19 13 14 18 14 7 15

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
     - R6
     - not met, and by more with the drawn integrator in the column
   * - transfer_error
     - 2 LSB max
     - 47 LSB
     - ss_cold
     - schematic
     - R6
     - not met, no figure taken at ff_cold and ff_hot; with the drawn
       integrator in the column, where the row is specified, it fails at
       tt, ss_cold and ff_hot, the corners run
   * - model_agreement
     - 1 LSB max
     - 116 LSB
     - ss_cold
     - model
     - R6
     - not met, no figure taken at ff_cold and ff_hot
   * - ota_dc_gain
     - 80 dB min
     - 90.02 dB
     - ff_hot
     - schematic
     - R6
     - met
   * - ota_dc_gain (integrator)
     - 80 dB min
     - 90.10 dB
     - ff_hot
     - extracted
     - R6
     - met
   * - ota_phase_margin
     - 60 deg min
     - 59.82 deg
     - ff_hot
     - schematic
     - R6
     - not met; on the drawn integrator, where the row is specified, it
       fails at every corner in the sampling and hold networks, by far
       more than on the schematic
   * - cmfb_phase_margin
     - 45 deg min
     - 71.59 deg
     - ss_cold
     - schematic
     - R6
     - met
   * - boost_phase_margin
     - 45 deg min
     - 45.44 deg
     - ff_cold
     - schematic
     - R6
     - met
   * - halving_ratio
     - 0.1 % max
     - 0.4465 %
     - tt, sample 19 of 20
     - schematic
     - R6
     - not met
   * - residual_offset
     - 1.5 LSB max
     - no figure
     - tt, 8 samples
     - schematic
     -
     - not met, not run in CI
   * - trim_range
     - 16 mV min
     - 16.718 mV
     - ss_cold
     - schematic
     - K2
     - met
   * - buffer_phase_margin
     - 45 deg min
     - 46.53 deg
     - ff_cold
     - schematic
     - R6
     - met
   * - startup
     - 5 us max
     - 1.411 us
     - ff_cold
     - schematic
     - R6
     - met at four corners, no figure at tt; the figure reads the
       release of the bench's reset
   * - dnl
     - 0.9 LSB max
     - 1.93 LSB
     - tt, sample 3
     - model
     - R6
     - not met
   * - inl
     - 1.5 LSB max
     - 2.69 LSB
     - tt, sample 3
     - model
     - R6
     - not met
   * - inl_stretch
     - 1 LSB max
     - 2.69 LSB
     - tt, sample 3
     - model
     - R6
     - stretch, not reached
   * - noise
     - 1 LSB max
     - 1.73 LSB
     - ff_hot, 80 C
     - schematic, .noise estimate
     - R6
     - not met
   * - noise_stretch
     - 0.8 LSB max
     - 1.73 LSB
     - ff_hot, 80 C
     - schematic, .noise estimate
     - R6
     - stretch, not reached
   * - power
     - 1.1 mW max
     - 0.919 mW
     - tt
     - schematic
     - R6
     - met
   * - logic_bench
     - 0 failures
     - 0
     -
     - RTL
     - R6
     - met
   * - flow_violations
     - 0
     - 0
     -
     - routed
     - R6
     - met
   * - flow_setup_slack
     - 0 ns min
     - 36.11 ns
     - slow
     - routed
     - R6
     - met
   * - flow_hold_slack
     - 0 ns min
     - 0.185 ns
     - fast
     - routed
     - R6
     - met

The start-up bench ramps the supply in 1 us and releases RST_N at 2 us,
and its figure is read from 90 % of the ramp, so it reads the release of
the reset, not the circuit's settling. The drawn integrator's own
configuration judges only the OTA's DC gain. The noise figures are
estimates from .noise of each event's network, because ngspice has no
periodic noise analysis. The model rows take their
block parameters from the schematic (Section 5). The logic and flow rows
have no process corner. The flow times its own slow and fast Liberty
corners, and its violations do not include the 15 density and coverage
rules of the kit's DRC deck (Section 8). The ranges behind the worst
figures are 90.02 to 98.57 dB for the OTA gain, 0.228 to 0.446 % for the
halving ratio over 20 samples, 46.53 to 59.99 deg for the buffer, 1.285
to 1.411 us for start-up over ss_cold, ss_hot, ff_hot and ff_cold, 0.85
to 2.69 LSB for INL, and 1.51 to 1.73 LSB for noise over the three 80 C
corners. The transfer bench printed 2 LSB at tt, 7 at ss_hot, 3 at
ff_cold and 2 at ff_hot, and the model differed from it by 3, 16, 2 and
2 LSB there. At tt the start-up bench gave no figure in R6, and it read
1.286 us there in R3. R3 ended in ``SIGNOFF FAIL`` on the column for
one row without a pending entry, the
OTA gain of 73.6 dB at ss_cold, which was read on an unsettled operating
point of the ota bench. With that fixed, R6 reads 97.84 dB there.

4.3 Transfer at nine points
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transfer bench trims the column at 27 C and 1.2 V on the corner's
process, measures the end-point gain G at the corner without quantisation,
and converts the code centres k at (k + 0.5) LSB / G. The row's figure is
the largest difference between a code and its k. The conversions run at
reltol 1e-3, and a transient that stops on too small a timestep is run
again at 1e-4. In the tolerance study behind this, one of the nine codes
at tt moved by one (16 read 17 at 1e-3 and 18 at 1e-4), so a code that
sits near a code edge carries an uncertainty of one code. The model
converts the same nine inputs with the same trim setting, and the largest
difference between its codes and the transistors' is the model_agreement
row. The codes of R6, with the trim setting and the end-point gain, are
given below. At ff_cold and ff_hot they were printed by the bench after
the stalled conversions had run again at 1e-4, but sign-off took no
figure there (Section 4.1).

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
     - 9
     - 9
   * - gain G
     - 0.983804
     - 0.982467
     - 0.977447
     - 0.980667
     - 0.983686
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
     - 136
   * - 256
     - 258
     - 258
     - 258
     - 259
     - 257
   * - 384
     - 385
     - 382
     - 378
     - 385
     - 385
   * - 512
     - 514
     - 506
     - 473
     - 514
     - 514
   * - 640
     - 641
     - 633
     - 593
     - 641
     - 641
   * - 768
     - 770
     - 765
     - 758
     - 770
     - 770
   * - 888
     - 889
     - 889
     - 886
     - 889
     - 889
   * - 1008
     - 1008
     - 1008
     - 1005
     - 1008
     - 1008
   * - error
     - 2 LSB
     - 7 LSB
     - 47 LSB
     - 3 LSB
     - 2 LSB
   * - model difference
     - 3 LSB
     - 16 LSB
     - 116 LSB
     - 2 LSB
     - 2 LSB

.. figure:: transfer.png

   Nine-point transfer and code error at the five corners, R3, schematic.
   R6's codes are in the table above.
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
and 19 as well. For the model's noise run, the noise of every event
comes from the noise bench's .noise at the same corner. The model then converts a ramp over every
code, and the row's figure is the worst run at the corner. The
comparator's offset moves every transition alike, so it is left out of
DNL and INL. INL is end-point INL. The block parameters and the model's
figures of R6 are given below. The samples at tt share the nominal run's
CDS gain.

.. list-table::
   :header-rows: 1
   :widths: 20 18 16 14 16 16

   * - Corner
     - Worst ratio error of steps 1 to 4 (%)
     - OTA gain from the dumps (dB)
     - CDS gain
     - DNL (LSB)
     - INL (LSB)
   * - tt
     - 0.266
     - 98.2
     - 0.994
     - 1.00
     - 1.29
   * - tt, sample 3
     - 0.264
     - 67.8
     - 0.994
     - 1.93
     - 2.69
   * - tt, sample 19
     - 0.446
     - 84.8
     - 0.994
     - 1.00
     - 1.30
   * - ss_hot
     - 0.312
     - 68.1
     - 0.975
     - 1.00
     - 1.35
   * - ss_cold
     - 0.484
     - 61.6
     - 0.846
     - 1.00
     - 2.64
   * - ff_cold
     - 0.219
     - 96.4
     - 0.995
     - 1.00
     - 0.85
   * - ff_hot
     - 0.179
     - 80.2
     - 0.994
     - 1.00
     - 1.04

Every corner reads a DNL of 1.0 LSB, a missing code at 512, because A
keeps more than half at every share (the halving row), and the model
carries that into the MSB transition. Sample 3, which reads 1.93 LSB, has
the largest summing-node error of the three runs at tt (172 uV), and its
dump switches move the output by about -130 uV on each adding dump when
they open. INL follows the fitted OTA gain. At ss_cold the
gain of 61.6 dB and the CDS gain of 0.846 come from the dumps that settle
short at the slow corners, the cause of the transfer row's miss there.

.. figure:: linearity.png

   DNL and end-point INL over every code at the worst corner of each row
   (tt, mismatch sample 3, for both), M1, model with block parameters from
   the schematic. R6 printed the same DNL and INL there. The limits are
   dashed and the INL stretch limit dotted.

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
beside the figures that R6 printed.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Block
     - Budget at tt
     - Printed in R6
   * - integrator
     - 0.42 mW
     - 334.5 uA from the integrator's own supply (ota bench operating
       point, tt, R6)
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
     - 0.919 mW (power bench, tt, schematic, R6), against 1.1 mW
   * - sequencer
     - 0.02 mW
     - 32.2 uW (estimate by OpenSTA, routed netlist, typical corner,
       default activity, R6), not in the row's figure

The sequencer's estimate is above its budget of 0.02 mW. It still leaves
the total well within the row, but it depends on the activity that
OpenSTA assumes, not on the sequencer's own switching in a conversion.

7. Noise
--------

Noise is counted at 80 C at the last comparison. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the noise
bench takes every sampling, sharing and dump event from the .noise of the
network that it freezes, integrated over the whole band, and weights each
by its gain to the last comparison for every code. The figure is the
worst code, and it is an estimate. The rms that each event freezes, both
halves together, was printed as follows in R6.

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
about 1.2 LSB at the worst code on their own. The model of Section 5
converts 400 times at code 341 with the noise of every event taken from
.noise at its corner. Its code spread in R6 is 1.54 LSB rms at ss_hot
and 1.66 at ff_hot, both at 80 C, and 1.46 at tt, which the model bench
runs at 27 C. The model's figure is printed for comparison and judges no
row.

.. figure:: noise.png

   Input-referred noise at the three 80 C corners and the rms of each
   event before its weight, R3, schematic, an estimate from .noise. R6
   printed the same figures.

8. Sequencer
------------

The sequencer (``rtl/sequencer.sv``) is checked by a self-checking
testbench in Icarus around the column model and by a reset test. The
testbench converts a ramp and checks the dump sign in every cycle, VALID,
the enables during reset, and every code against the model's own code
and the strobes. The reset test fails on any unknown output. It then goes through the kit's
stock OpenROAD flow at 8 MHz (``flow/``), placed and routed with the slow
and fast Liberty corners together and a derate of 5 % (0.95 early,
1.05 late). The figures of R6 are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - R6
     - Row
   * - sequencer testbench, checks and failures
     - 81826 checks, 0 failures
     - logic_bench
   * - reset test, checks and failures
     - 980 checks, 0 failures
     - logic_bench
   * - router, antenna and layout DRC violations
     - 0, 0 and 0
     - flow_violations
   * - density and coverage rules open (not counted)
     - 15
     -
   * - setup slack, slow and fast
     - 36.114 and 36.852 ns
     - flow_setup_slack
   * - hold slack, slow and fast
     - 0.540 and 0.185 ns
     - flow_hold_slack
   * - power at the typical corner, default activity
     - 32.2 uW, estimated
     -

The flow also runs the kit's KLayout DRC deck on the routed block. Its
15 density and coverage rules apply to a whole chip after metal fill,
in windows of 800 um, and not to a block on its own. The flow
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

The drawn integrator is 350.2 um wide, a width that the capacitor arrays
and the central wiring spine set, so the column pitch is 350.2 um rather
than a pixel pitch. The reference bus of the macro (``spice/macro.sp``)
and of the buffer bench follows that pitch. Its 32 columns make 11.2 mm
of bus, so each reference carries 2.4 pF of wiring at 0.21 fF/um, where
150 fF stood for a 20 um pitch before. The buffer's worst phase margin
went from 45.72 deg (R3) to 46.53 deg (B1, and the same in R6) with it.
The drawn block's figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 44 16

   * - Figure
     - Value
     - Run
   * - DRC (the kit's deck)
     - no violation (density rules are not run on this cell, and antenna
       rules are not run)
     - R7
   * - LVS (netgen, against the schematic without its wire loads)
     - 185 devices and 69 ports match
     - R7
   * - OTA DC gain, extracted, worst network
     - 90.10 dB at ff_hot (91.74 ss_hot, 95.72 tt, 96.89 ss_cold,
       98.68 ff_cold)
     - R7
   * - size
     - 0.306 mm2 (350.2 um by 873.1 um)
     - R7
   * - extracted wiring capacitance
     - 6018 fF in all
     - R7
   * - A and B top-plate parasitics
     - A 117.70 and B 118.04 fF (p half), A 118.21 and B 118.67 fF
       (n half), matched within 0.454 fF
     - E2
   * - reference bus at the 350.2 um pitch (VREFP, VREFN, VCM)
     - 11.2 mm, 2.4 pF on each reference
     - ``spice/macro.sp``

.. figure:: integrator_layout.png

   The drawn integrator, written by ``make extract``.

The column benches still simulate the schematic integrator with its
estimated wire loads. Only the drawn integrator's own gain bench runs on
the extracted netlist. With the drawn integrator in the column, the
every-corner transfer row fails at tt, ss_cold and ff_hot (the corners
run), and the typical row fails by more than on the schematic. The phase
margin of the integrating loop fails on the drawn integrator at every
corner, in the unity-gain sampling and the bit-cycle hold networks, by
far more than on the schematic.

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
     - caught, -41.54 deg at ff_cold (-3.61 deg at best over the five
       corners)
   * - ``first_dump_sign``
     - the sequencer counts the dump cycles from cycle 2, so the first dump
       follows the comparator latch as well as being forced to subtract
     - logic_bench row
     - caught, 7213 failures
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
model row is met. In F1 the patch took INL to 4.37 to 5.80 LSB at tt,
ss_hot, ff_cold and ff_hot.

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
     - 2 LSB at tt in R7 (as in T2). After the trim (setting 6) and the end-point
       gain, 1008 reads 1006 as the first conversion after the reset and
       six other centres read one code low. R6's offset of two codes high
       went with the halving repair (design failures, entries 27 and 29).
       With the drawn integrator in the column the row fails by more.
   * - transfer_error
     - 5 LSB at ss_cold in R7 (as in T3), 3 LSB at ss_hot and 2 LSB at
       tt, ff_cold and ff_hot, where R6 read 47 LSB at ss_cold: 512 reads 507 and
       1008 reads 1004 after the pixel switches were widened (design
       failures, entry 28). These are the schematic's figures. With the
       drawn integrator in the column, where the row is specified, it
       fails at tt, ss_cold and ff_hot, the corners run.
   * - model_agreement
     - 5 LSB at ss_cold in R7, 2 LSB at ss_hot and ff_hot, and 1 LSB
       (met) at tt and ff_cold. The model
       takes its parameters from one conversion of 0.3 V and does not
       follow the slow corner's remaining mid-scale error.
   * - ota_phase_margin
     - On the drawn integrator, where the row is specified, it fails at
       every corner, in the unity-gain sampling and the bit-cycle hold
       networks, by far more than on the schematic. The schematic reads
       59.45 deg at ff_hot in R7 (as in O1), in the unity-gain sampling
       network (59.82 deg in R6, before the pixel switches were widened),
       and read 60.96 deg before the CMFB sense capacitors were enlarged
       for noise.
   * - halving_ratio
     - 0.1832 % on sample 16 in R7 (0.183 % in H2), with 7 of 20 samples above 0.1 % and
       the nominal netlist at 0.078 %. The bottom plates now open 0.5 ns
       before the share switch and half-size dummies take back its
       charge, which took R6's 0.4465 % down (design failures, entry 27).
       The summing-node error reaches 179 uV against the 11 uV budget.
   * - residual_offset
     - The offset bench reads the residual in volts but runs outside CI
       (``make mismatch``). A draft sized for CI, run on the eight
       samples of the present design (run D2), read every residual within
       1.4 LSB but resolved all four conditions to 0.1 LSB on one sample
       only, could not trim sample 3, and took 31 to 38 CPU minutes a
       sample (design failures, entry 32).
   * - noise
     - 1.71 LSB at ff_hot in R7 (1.73 in R6), an estimate from .noise. The
       common-mode noise of the CDS samples dominates. Larger CMFB sense
       capacitors took that event from 1.05 to 0.64 mV, and the other
       events alone give about 1.2 LSB at the worst code.
   * - dnl
     - 2.58 LSB on sample 3 at tt in R7 (as in M2), 1.19 LSB at ss_hot and
       1.13 LSB at ff_cold, and 0.38 LSB on the tt nominal netlist and on
       sample 19. Sample 3's summing-node error (209 uV)
       enters the model as a fitted OTA gain of 65.9 dB.
   * - inl
     - 3.36 LSB on sample 3 at tt in R7 (as in M2), and 0.37 and 0.42 LSB on the
       nominal netlist and sample 19: sample 3's summing-node error, as
       for DNL.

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
       on the schematic. With the drawn integrator in the column that row
       fails at tt, ss_cold and ff_hot (the corners run), and the typical
       row fails by more than on the schematic. The extracted integrator
       (2004 capacitors) also slows the column transients.
   * - mismatch records
     - ``make mismatch SEEDS=20`` (the transfer and offset benches over 20
       samples) and ``make null`` on the worst halving sample were not run
       on the present design.
   * - model fault
     - The planted fault B+ 3 % small runs only with ``--release``. On
       the clean design DNL misses at tt, ss_hot and ff_cold and INL at
       tt (sample 3) in R7, so the model rows fail without the fault
       (Section 10).

The faults below were found in the benches and are not mended yet.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Fault
     - Effect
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
folder at the corners of the worst DNL and INL.

``transfer.png`` and ``noise.png`` here show R3, and ``linearity.png``
shows M1, whose five corners ran as separate records and were joined
into one for the plot. ``make datasheet RECORD=<R6's build/signoff>
RUN=R6`` stops with "values.csv has no transfer_error row", because
sign-off took no transfer figure at ff_cold and ff_hot in R6 and wrote
no such row. ``model_dnl.png`` and ``model_inl.png`` are written by
``make model`` from a run of its own.
