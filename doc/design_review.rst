..
   ---------------------------------------------------------------------------
   design_review.rst : review findings and the runs that cover them
   ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by passes that had no part in it,
and again after its fixes. The table below keeps each finding, in this
project's words, with its severity, the fix taken and the test or run that
covers it.

1. Findings on the plan
-----------------------

The first nineteen findings came from the review passes on the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A search on the output code with equal input levels sees only the
       0/1 edge, so the trimmed offset is one-sided, up to -1 LSB, and every
       centre input at tt reads one code high.
     - blocks the typical transfer row
     - Trim mode: A is charged from VCM on both plates, so every strobe
       sees only the offset and the code is 0 or 1023 by its sign.
     - tests/test_trim.py; transfer bench at tt; offset bench
   * - R2
     - A top-plate parasitic mismatch of 6 fF between A and B gives 0.2 %
       of ratio error against 0.1 %.
     - blocks the halving and DNL rows
     - Identical switch sets on A and B; the bottom plates open about
       0.5 ns before the share switch (the phase generator's skew gate),
       and half-size dummies take back the share switch's charge (design
       failures, entry 27).
     - halving bench over 20 samples
   * - R3
     - A transfer metric that quantises its own gain reads 0.9 LSB for a
       perfect converter with a gain of 0.9995.
     - makes the typical transfer row fragile
     - Gain from two end-point conversions read without quantisation (last
       threshold plus the residue at the last strobe); inputs at
       (k + 0.5) LSB / G.
     - tests/test_measure.py (pure gain reads 0, 0.6 LSB of offset reads 1,
       swapped end points and garbled records fail)
   * - R4
     - A combinational sign that changes during a dump swaps B's switches
       while they are closed.
     - risks transfer, DNL and the logic bench
     - CF stays in the loop, the held output is strobed in phase 1, the SR
       latch holds through phase 2, and the code is registered on the
       falling edge.
     - transfer bench; the logic bench (sign held through every phase 2,
       first dump forced to subtract)
   * - R5
     - Storing the OTA offset at every bit cycle freezes OTA noise into CF
       at each opening.
     - blocks the noise row
     - One null per conversion through an auxiliary pair on CAZ, CF closed
       through the bit cycles, CSR and CSS off the nodes after cycle 2.
     - noise bench; transfer bench
   * - R6
     - The noise budget left out the OTA noise frozen on B at each dump.
     - blocks the noise row
     - Table 4 redone with a dump factor of 1.3.
     - noise bench
   * - R7
     - A one-sided trim and an 18 % drift of I/gm give 1.8 to 2.1 LSB of
       residual offset.
     - blocks the residual offset row
     - Centred trim, 0.2 mV steps, comparator offset sigma under 1 mV.
     - offset bench, 8 samples
   * - R8
     - With CSR and CSS off the nodes in later dumps, the loop crossover
       rises and the phase margin falls under 60 deg.
     - risks the OTA phase margin row
     - The ota bench breaks the loop in every network the OTA sees.
     - ota bench, every corner
   * - R9
     - The buffers were budgeted on a load they never see: 96 pF floats
       between VREFP and VREFN while A charges.
     - risks the buffer phase margin row
     - The buffer bench loads VREFP and VREFN with the floating load,
       charged and unloaded, and VCM light and heavy.
     - buffer bench, every corner
   * - R10
     - The CPU plan assumed 40 s a conversion.
     - risks CI time
     - t_conv is measured and recorded with the CI time; conversions run
       back to back in one steered transient.
     - README, section on run time
   * - R11
     - A bright row of 32 columns pushes up to 24 pC through CSS into a
       shared VCM within the sampling cycle.
     - blocks the transfer row
     - CSS takes the pixel's step on the column's own summing node, held by
       its OTA in unity gain.
     - transfer bench with the 31-column load driven by a dark row, then a
       bright one
   * - R12
     - The OTA input common mode did not fit the supply at ss and -20 C.
     - blocks every row at ss_cold
     - One common mode of 0.40 V for the summing nodes, the outputs and
       every plate reference, with a PMOS input pair.
     - ota, startup and transfer benches at ss_cold
   * - R13
     - A sign made by swapping B's plates weighs add and subtract by the
       plate parasitic.
     - risks DNL
     - B+ and B- are cross-coupled to the opposite summing nodes.
     - integrator schematic (dump switches dad and dsb); halving and
       transfer benches
   * - R14
     - CSR had one cycle to forget a full-scale conversion.
     - risks transfer
     - CSR and CSS are discharged in cycle 3 and track from cycle 4.
     - transfer bench, which converts a full-scale input before each low
       one
   * - R15
     - With the main inputs tied to the outputs and the auxiliary loop on
       the outputs too, the null kept 0.95 of the offset.
     - blocks DNL, residual offset and transfer on any mismatch sample
     - The main inputs are shorted on VCM during the null and only the
       auxiliary loop closes; CF's reset switches stay open then.
     - halving bench (summing-node error) over 20 samples; offset bench
   * - R16
     - A null stored once freezes the main pair's noise at up to 18 times
       its weight.
     - blocks the noise row
     - CAZ takes 1/16 of each new null (Cu of CAZ/15 shared in cycle 0,
       phase 2), with full updates during reset.
     - noise bench
   * - R17
     - At 2.5 sigma the residual offset budget was 1.52 LSB.
     - risks the residual offset row
     - Comparator offset sigma 0.9 mV or less and fine trim steps out to
       about 4 sigma.
     - offset bench, 8 samples
   * - R18
     - The null never sees the dump switches' charge mismatch, a summing
       node error of about 12 uV sigma.
     - risks DNL
     - Small dump switches with half-size dummies.
     - halving bench prints the summing-node error over 20 samples
   * - R19
     - Noise at the last strobe exceeds the fine trim step, so single
       decisions near a threshold are wrong a third of the time.
     - risks residual offset in silicon
     - Each trim step is decided on a majority of 16 conversions (one in
       the noiseless transient).
     - tests/test_trim.py, noisy sequences near a threshold

2. Findings of the second review
--------------------------------

Four more cases were found by reading the plan and the specification. They
were entered as below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The DNL and INL rows never see mismatch: the model's parameters come
       from benches without mismatch, where the nulled summing-node error
       is near zero.
     - risks DNL on silicon
     - The model takes each sample's halving ratios, summing-node error
       and dump charge from a steered conversion of that sample (3 and 19
       at tt) and prints the worst DNL and INL.
     - model bench; halving bench prints the summing-node error
   * - S2
     - With CSR and CSS starting discharged in cycle 0, 32 columns push
       38 pC into VCM, which settles only 2.3 time constants before VRST is
       sampled.
     - blocks transfer
     - CSR and CSS are discharged in cycle 3 and track the next VRST from
       cycle 4, so VCM has about 1 us to settle.
     - transfer bench with the 31-column scene
   * - S3
     - Resetting CF during the null ties the OTA outputs to VCM through the
       reset switches, so the auxiliary loop cannot null.
     - blocks DNL on mismatch samples
     - CF's reset switches stay open in cycle 0; the unity-gain connection
       in cycle 1 resets CF.
     - halving and offset benches over their samples
   * - S4
     - The noise sum weighs events by code-average factors; near code 341
       the dump signs alternate and the noise reaches 1.09 LSB.
     - risks the noise row
     - The noise bench weighs each event by the dump-sign
       sequence of each code, adds the release of CSR and CSS, and prints
       the worst code.
     - noise bench

3. Findings on the first transistor cut
---------------------------------------

The first cut converted at tt within one code, and its netlists, operating
points and runs were then reviewed. Thirteen findings came back. They are
entered as below, with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The NMOS half sets the OTA gain: the sink sat 0.06 V above
       saturation and the NMOS booster gained 26 dB, so the gain was 73.6 dB
       at rest at tt and lower at the output's low extreme.
     - blocks the OTA gain, typical transfer and halving rows
     - Common mode at 0.45 V, a 192 um input pair, sinks of 73 um/1 um, and
       NMOS boosters made folded cascodes of 40 to 46 dB; the gain is read
       at rest and at VCM +/- 0.125 V per side.
     - ota bench at every corner (dc_gain_db is the worst of the networks
       at rest and at both extremes)
   * - T2
     - The null loop was closed only in phase 1 during reset, so eight
       reset cycles left about 7 % of the null voltage: 160 to 330 uV on
       the summing nodes of mismatch samples, and a first conversion that
       read high.
     - blocks halving, residual offset and DNL on mismatch samples
     - The null loop stays closed through both phases during reset, for at
       least eight time constants at the slowest corner; the first
       conversion after reset is converted and used.
     - halving bench on its first conversion, over 20 samples; every
       steered bench converts from the reset without a discarded conversion
   * - T3
     - CSR sampled VRST against VCM and CSS sampled VSIG against the OTA's
       output common mode, so the trimmed offset moved by 4 to 45 LSB
       across corners.
     - blocks the every-corner transfer and residual offset rows
     - CSR samples VRST on its own summing node with the OTA in unity gain
       in phase 2 of cycle 0, so both samples share the common mode.
     - transfer bench at every corner; offset bench over 8 samples
   * - T4
     - Continuous integration took 40 to 84 minutes before any layout, most
       of it the serial chain of the transfer bench.
     - risks every landing
     - The transfer bench runs its trim and end points side by side and
       its nine centres in three transients; the offset bench runs its
       conditions side by side and, at eight samples, outside CI; reltol
       1e-3 was tried against 1e-4 and kept out (slower, and a residue
       50 uV off); KLU is used in the steered transients.
     - run times in the README, from the rehearsal of the whole CI
   * - T5
     - The leaf schematics were written by scripts through a schematic
       writer.
     - makes the schematic something other than the source
     - The scripts and the writer are removed; the xschem files are the
       sources.
     - the tree (cells/ holds only schematics and symbols)
   * - T6
     - The residual offset counted trim steps at the fine size, so it
       resolved 0.47 LSB and understated coarse settings.
     - makes the residual offset row unreliable
     - The residual is read in volts: the trim-mode residue at the last
       strobe against the comparator's threshold, which a conversion on a
       reference cut to a sixteenth brackets between its strobes' residues
       to LSB/16.
     - offset bench (resolution_lsb printed, 0.1 LSB required), outside
       CI; tests/test_measure.py for the bracket and the offset
   * - T7
     - The README's commands ran the whole sign-off, and make typical took
       about an hour.
     - user friendliness
     - The README's two commands are the set-up with make typical, and the
       tests; make typical runs its transients side by side and prints its
       wall time.
     - README
   * - T8
     - Moving CSR's bottom plate onto the summing node kicks the pixel
       line, which keeps 0.024 of the common-mode error in the VRST sample.
     - blocks the residual offset row
     - CSS's top leaves the line during phase 2 of cycle 0.
     - offset bench prints the VRST sample's error against the common-mode
       error at each condition
   * - T9
     - Weak-inversion sinks would raise the noise factor to about 4.
     - blocks the noise row
     - A small PMOS source current and sinks at a lower gm/I than the
       input pair; n_f printed (2.15 to 2.21 at the corners).
     - ota bench (noise_factor at every corner); noise bench at 80 C
   * - T10
     - A null complete after reset still sums several terms of summing-node
       error that must stay within 11 uV.
     - risks DNL, INL, residual offset and transfer on mismatch samples
     - Auxiliary pair at gm/10, reset of at least eight time constants,
       every bench from a supply ramp.
     - halving bench over 20 samples (node error per dump)
   * - T11
     - The LSB strobe and the null's switches shared cycle 0's phase-1
       edge, so the latch could take the sign of the null's first step.
     - risks the transfer rows on mismatch samples
     - The null's switches close on a copy of phase 1 delayed by four delay
       gates: 2.24 ns after the strobe against the latch's 1.28 ns for a
       0.1 LSB input at ss_cold.
     - the delay read at ss_cold with the bias, comparator and phase
       generator; transfer bench
   * - T12
     - Trim-mode strobes disagree once the summing-node error is not zero,
       and the routine and the benches read different strobes.
     - risks the residual offset row
     - The production routine and every bench decide on the last strobe.
     - tests/test_trim.py (codes 960 and 63, a column whose strobes
       disagree); tests/test_offset_search.py; offset bench
   * - T13
     - The comparator's offset sigma was 1.05 mV, and its trim voltage
       drifted with the preamplifier's gm over temperature.
     - risks the residual offset row
     - A 64 um/0.75 um input pair (sigma 0.83 mV over 20 samples), and a
       trim current from a replica pair at the preamplifier's density that
       sees a fixed voltage, so each step moves 4 to 5 % over temperature.
     - comparator bench (make comparator); offset bench over 8 samples
       (make mismatch)
   * - T14
     - The trim reached 15.2 mV at ss_cold and 15.5 mV at ff_cold
       against 16 mV.
     - blocks the trim range row
     - Coarse sources at 3.2 fine units per weight, for 16.7 mV or more
       at every corner.
     - comparator bench at every corner
