..
   ---------------------------------------------------------------------------
   failures.rst : design failures met while building esphal
   ---------------------------------------------------------------------------

Design failures
===============

Each entry gives what failed, its cause and the fix. They are listed in the
order they were met. Every figure comes from the schematic netlists; the
entries name their runs. Run R1 is the sign-off run named in the README.

1. Cosimulation stalled at the first time point
-----------------------------------------------

The sequencer's cosimulation wrapper first had one 55-bit output vector. The
transient never left t = 0 once any bit from 8 to 31 of that vector toggled,
and bits above 31 were never updated. The cause lies in ngspice's Icarus shim
(ivlng) with wide vectors. The wrapper now has one 1-bit port for every
signal, which Icarus maps by declaration order.

2. No operating point for the whole macro
-----------------------------------------

The macro at full supply has capacitor plates with no DC path and metastable
latches, so the operating point failed even after gmin and source stepping.
Every transient of the macro now starts from a 200 ns supply ramp, with a
1 TOhm shunt from each node (the simulator's rshunt option) for the floating
plates, and the sequencer holds reset for 14 cycles while the bias, the
common-mode loops and the null settle.

3. Time reversal in the Icarus shim
-----------------------------------

With CLK, RST_N and the decision brought into Icarus through threshold
bridges, ngspice rejected time steps after Icarus had already seen an edge,
and the shim reported a time reversal. Icarus cannot step back. The sequencer
is now clocked from a digital copy of CLK, and every analog input reaches it
through a digital register clocked 20 ns after each rising edge, so Icarus
sees inputs only at digital events. The decision is stable from about 2 ns
after the strobe to the next strobe, so the register does not change what
the sequencer decides.

4. Transient too slow for continuous integration
------------------------------------------------

A first conversion took about 290 s of CPU in a batch run of the macro at
tt. ngspice lowers the truncation tolerance to 1 whenever XSPICE devices are
present, which tripled the number of time points. The benches now set
xtrtol=7, the value ngspice uses without them: the first 0.8 us of the same
deck then took 80 s instead of 130 s at the same reltol of 1e-4.

5. Transfer sign of the CDS capacitors
--------------------------------------

As first wired, CSR on the non-inverting summing node and CSS on the
inverting one gave an output of -(VRST - VSIG) - 0.25 V, because charge
taken from a summing node raises the opposite output. CSR now sits on the
inverting node (snn) and CSS on the non-inverting one (snp), which gives
(VRST - VSIG) - 0.25 V with the subtracting first dump.

6. Pixel step frozen on CF
--------------------------

With the CF reset switches closed only in phase 1 of cycle 1, the pixel line
was still settling (512 mV against 500 mV) when CF entered the loop, and the
rest of its step was integrated on CF. The unity-gain connection now lasts
through both phases of cycle 1 and opens after CSS's bottom plate, as the
timing plan says.

7. First conversion after reset reads high
------------------------------------------

At tt the first conversion after RST_N read about 3 LSB (1.5 mV) above the
later ones, for the same input, and every steered run converted and
discarded one conversion after the reset. With VCM at 0.45 V the same step
grew to 45.5 LSB (codes 240 and 194 for an input of 200.5 LSB, the old
sequence with an 8-cycle reset), and the output common mode at the end of
cycle 1 moved by 21.7 mV between the two conversions, which is 44.4 LSB.
The null was not the cause (6 uV on CAZ at the end of the reset): CSS was
sampled against the output common mode while it was still settling from the
supply ramp, and CSR against VCM. With both samples taken on the summing
nodes (entry 11) the first conversion after reset is valid, the summing-node
errors of conversions 0 and 1 agree within 1 uV, and nothing is discarded.

8. Settling of the CDS transfer
-------------------------------

In a steered diagnostic run at tt, three conversions (100.5, 614.4 and
1007.5 LSB) read 1.4 LSB below the line through their end points at mid
scale, and the halving bench at tt without mismatch showed 122 uV still on
the summing nodes at the end of the first dump. In that dump the transfer current of
CSR and CSS runs through the two bottom switches and the top-plate short in
series, and the tops meet near 0.55 V, where a 1 um transmission gate is
weakest, so the transfer settled with a time constant near 10 ns and a
residue that depends on the input. The bottom switches were made 2 um/4 um
and the top short 6 um/12 um; their charge lands on the tops or, for the
bottom switches, is the same at every input.

9. Summing-node error carried on B
----------------------------------

After the transfer fix, the same steered diagnostic run still read 0.93
LSB below the line through the end points at mid scale. Halving runs at tt
without mismatch at three inputs (signoff sim with vin at 0.05, 0.3 and
0.49 V) show why: the halving error of the later
steps moves with the input (step 4 reads +0.017 % at 0.05 V and -0.086 % at
0.49 V), and the summing nodes hold 22 to 75 uV at the end of each dump.
With an OTA gain of about 74 dB the nodes sit at the output divided by the
gain, and B keeps that voltage, with the dump's sign, into the next share,
so A halves a slightly wrong charge. The fix is the OTA gain that the
specification asks for, at least 80 dB; it is the next step for the
integrator and stays open with the OTA gain row. The gain was raised in
entry 12.

10. Null leaves a large summing-node error on mismatch samples
--------------------------------------------------------------

On the 20 mismatch samples of the halving bench in run R1 the summing nodes
held 32 to 334 uV at the end of a dump, against 22 uV without mismatch and
about 11 uV in the budget, and the halving error reached 0.06 to 0.70 %. The OTA's offset is therefore not nulled to the plan's level.
The null circuit itself has not been probed on a mismatch sample yet: the
auxiliary loop's settling in the 62 ns null phase, the 1/16 update and the
charge of the null switches are the first suspects. It stays open with the
halving ratio row. The null now stays closed through both phases of the
reset, and what is left is in entry 14.

11. Offset moves with temperature and supply
--------------------------------------------

In run R1, after a trim at 27 C and 1.2 V on each process, the nine codes
at the other corners were off by up to 4 LSB (ff_cold) to 45 LSB (ss_cold),
and on every mismatch sample the residual offset at -20 C lay more than 8
trim steps away. CSR samples VRST against VCM, and CSS takes VSIG on the summing node,
which in unity gain sits at the OTA's output common mode. The plan takes
their difference as a constant offset that the trim removes, but the SC
CMFB holds the output common mode only to a mirror-ratio error (down to
-24 mV at ss_cold), and that error moves with temperature and supply. The
fix is a common-mode loop without a static error (an integrating CMFB, or
a replica that references CSR to the same common mode as CSS); it stays
open with the transfer and residual offset rows.

The fix taken is the second: CSR now samples VRST on its own summing node
with the OTA in unity gain, in phase 2 of cycle 0, and CSS's top leaves the
pixel line during that phase, so both samples share the OTA's common mode
and its static error cancels.

12. OTA gain short of the specification
---------------------------------------

The first cut's folded cascode reached 70.7 to 74.9 dB (entry 9). With VCM
raised to 0.45 V its input pair left the tail no room at ss_cold, and the
gain at VCM 0.45 V was 74.2 dB at tt. The NMOS half set the gain: the sink
sat 0.06 V above saturation and the NMOS booster, one stage of 26 to 29 dB,
could not lift the cascode far enough. The input pair was widened to
192 um, the sinks shortened to 1 um at about 92 uA, and the NMOS boosters
became folded cascodes of 40 to 46 dB with their own compensation. The
auxiliary pair became two 12.5 uA tails degenerated by an rppd resistor, at
gm_main/gm_aux of 8.9 to 10.1 across the corners (gm/10). The ota
bench (signoff sim at each corner on the schematic) now reads 90.0 dB at
ff_hot to 98.6 dB at ff_cold, at rest and at VCM +/- 0.125 V per side.

13. Output common mode off VCM at the fast corners
--------------------------------------------------

The SC CMFB's reference moved from pb to a diode of its own at the density
of the PMOS sources, which cut the common-mode error to -8 to +9 mV in the
sampling network. In the ota bench's hold and dump networks the fast
corners still read 17.0 mV (ff_hot) and 18.8 mV (ff_cold) against the
10 mV aim. The PMOS source current is about 9 uA, a small difference of
large mirrored currents, so a small ratio error moves the common mode; the
bench's 10 MOhm common-mode DC path is a second suspect. Open.

14. Summing-node error on mismatch samples after the null repair
----------------------------------------------------------------

With the null closed through both phases of a 16-cycle reset, the halving
bench at tt without mismatch reads a ratio error of 0.052 % and summing-node
errors of -39 to +27 uV. On 12 of its 20 mismatch samples (the run was
stopped at the lead's deadline) the worst ratio error was 0.256 % (sample
6) and the summing-node error 30 to 85 uV, against 0.1 % and 11 uV. Each
sample's error sits 17 to 30 uV off the nominal one, a constant shift of
the size that finite gain and switch charge give with a gm/20 auxiliary
pair; those runs used the gm/20 pair, and the gm/10 pair of entry 12 was
merged after them. Samples 1 and 6 behave as an error of 60 to 140 uV on A
itself, larger than the summing-node error explains, which points at the
charge that the halving switches leave on A and B. Open.

15. Common-mode noise in the CDS samples
----------------------------------------

The first run of the noise bench read 2.1 LSB at tt and 80 C against 1 LSB.
Its largest event is the pixel line against the summing nodes' common mode,
which both CDS samples now take (entry 11): 0.88 mV rms after the
difference of the two samples, 125 ns apart, is taken. A noise analysis of
that network ranks the integrator's own bias devices first (the nb mirror
and diode, then the pb diode and the tail), so bias-line noise moves the
output common mode in unity gain faster than the CMFB holds it. 50 pF on
pb, nb and pc in a scratch deck halved the event, and 5 pF moved it by
only 11 %, so filtering the bias lines alone will not close the row. Open.

16. Noise bench probes
----------------------

Two probes of the first noise bench read far too high. The voltage across
the share switch is not what a share leaves on A, because the bottom-plate
switches divide the share switch's noise up to 10 GHz: the share event is
now read on A's own voltage (0.33 mV became 63 uV). The CMFB's DC model
first tied the common-mode control to the level shift through 1 GOhm, which
opened the capacitive common-mode loop, and its 10 MOhm made noise: the
control is now tied to the sense node as in the ota bench, and the bench's
own DC paths are noiseless.

17. Transient run time
----------------------

The repaired column simulates at about 130 to 160 s of one thread per
microsecond at tt, against about 55 to 95 s for the first cut, measured in
steered runs of this session on the same machine (load 2 to 4). Each of
the three repairs slowed it by 50 to 75 % on its own. A longer time step
limit (4 ns) saved 3 % and moved a code, reltol 1e-3 was slower than 1e-4
and moved a residue by 50 uV, and KLU saved about 15 % with 5 uV of change,
so KLU is used in the steered benches. The offset bench, eight samples of
five steered transients, no longer fits CI beside the transfer bench and
runs outside it.


18. Transfer after the repairs
------------------------------

In run R2 the transfer bench read 2 LSB at tt: after the trim (setting -2)
and the end-point gain (0.994), the centres 256 to 1008 read one code low
and 640 two, a bow with both end points exact, where the first cut read
1 LSB. The ff corners read 1 and 0 LSB. The slow corners failed outright:
the end-point gain read 0.939 at ss_hot and 0.894 at ss_cold, and the codes
ran 50 to 100 high (177 LSB at ss_cold). A steered run at ss_hot on the
merged sequencing had already shown millivolts left on the summing nodes
after each dump, so the dumps do not settle in 55 ns at the slow corners;
the wider input pair doubled the summing nodes' gate capacitance, which
lowers the feedback factor and the loop's bandwidth. The settling of each
dump at ss_hot and the tt bow are the next steps. This is the second
attempt on both transfer rows.

19. OTA phase margin with the new comparator
--------------------------------------------

The OTA was sized with the first cut's comparator on its outputs, and its
ota bench read 60.3 deg at ff_hot. The new comparator's input pair doubled
its input capacitance (0.14 to 0.29 pF a side), and run R2 read 59.89 deg
at ff_hot against 60. The compensation has to be taken again with the
final load.

20. Offset bench stopped by the simulator
-----------------------------------------

Both runs of the offset bench in this session (one on the first cut at
VCM 0.45 V, one on the merged repairs, tt sample 1) stopped with
"timestep too small" at node ibias, at the falling clock edge of cycle 5
of the conversion on the reduced reference, right after a stop 20 ns past
the strobe. The strobe record now stops once a strobe, 1.5 ns before it,
and reads each decision with the next residue; it has not been run again,
so the residual offset has no figure from this session.

21. Switches at the common mode on the slow corners
---------------------------------------------------

The dumps did not settle at the slow corners because of the switches, not
the OTA. At 1.08 V and -20 C a 1u/0.13u NMOS passing 0.45 V has its gate
only about 0.1 V over threshold, and its PMOS partner, whose gate sits at
ground, is off at any supply: a 1u/2u gate measured 16 kOhm at 0.45 V and
74 kOhm at 0.55 V at ss_cold (2.8 and 4.7 kOhm at tt). B dumps through its
top-plate switch and its bottom-plate switch to VCM in series, about
24 kOhm against 1.5 pF, so a steered conversion at ss_cold left 27 % of
the first dump on B (residue -0.178 V where tt read -0.242 V) and a
summing-node error of 2.2 mV. The ota bench had shown the OTA faster at
ss_cold than at tt. The switches that pass the common mode were widened
(dump 8u/16u, B's bottom plate 12u, share 6u/12u, CSS and CSR bottom plates
and A's bottom plate 6u, CF reset and B clear 4u). A steered run then read
-0.2475 V after the first dump at both tt and ss_cold, and the transfer
bench's end-point gain at ss_cold went from 0.894 to 0.990. This is the
third attempt on the corner transfer row.

22. Halving unbalanced by the wider switches
--------------------------------------------

Widening the switches on B's top plate left A's dummies at their old
sizes, so B carried about 40 fF more junction and overlap capacitance than
A, and the dump switches' half-size charge dummies were an eighth of their
switches. The crossed-corner halving runs read a ratio error of -0.65 to
-1.14 %, and a steered tt conversion after the trim read 10 codes low
(code 6 for 16.5 LSB) while the trim-mode residue was the same: A holds no
charge in TRIM_MODE, so the trim cannot see an error that scales with A's
charge. The imbalance was first found while drawing the integrator, by
adding up the switch widths on each plate. A's dummies now carry B's switch widths (9u/16u each) and the
charge dummies are half of the dump switches (4u/8u); the same steered
conversion then read 17. The nominal halving bench still read 0.29 % with
an 8u/16u share switch, whose charge injection grows with the plates'
voltage, so the share switch went to 6u/12u, which still settles within
4e-4 at ss_cold by the measured on-resistance.

23. Common-mode noise, third attempt
------------------------------------

The summing nodes' common-mode noise in the CDS samples (entry 15) comes
from a weak common-mode loop: the CMFB senses the outputs through 200 fF
capacitors onto the gates of the top current sources, about 1.4 pF, so
the loop keeps only about a fifth of its transconductance. Sense
capacitors of 800 fF brought the CDS event from 1052 to 641 uV and the
estimate from 2.47 to 1.77 LSB at ff_hot; 1.55 pF brought 543 uV and
1.60 LSB. The other events sum to about 1.2 LSB at the worst code on
their own, so the row stays open at about 1.6 to 1.8 LSB. The smaller
refresh ratio that came with the larger sense capacitors slowed the
common mode after power-up, and the start-up bench at ff_hot failed to
settle within its 6 us run; the refresh capacitors were then raised to
keep the ratio near one half.

24. OTA gain at the low extreme at ss_cold
------------------------------------------

Run R3 read 73.6 dB at ss_cold in the first dump's network with the output
at VCM - 0.125 V, and 79.2 dB in the later dumps' network, where run R2
read 97.9 dB; every other reading of the ota bench stayed at 90 dB or
more, and a rerun of the bench alone repeated 73.6 dB. The same networks
in the drawn integrator's own bench, whose transient operating point runs
for 2 ms, read 96.9 dB at ss_cold on the extracted netlist. The ota
bench's operating point came from the transient fallback with its default
10 us, which leaves the 100 MOhm summing-node paths unsettled, so the
reading belonged to the wrong operating point and not to the output
stack. With the fallback run for 2 ms the ota bench read 97.9 and
97.88 dB in those two readings at ss_cold, and 90.02 to 98.57 dB over
the five corners, with the phase margins unchanged (`signoff sim` of the
ota bench at every corner, commit 463fd2a, after run R3).

25. CI past its time, and the conversions' tolerance
----------------------------------------------------

Run R3 spent 682 CPU-minutes, 414 of them in the transfer bench, and the
CI run that followed it failed: the ota bench's ss_cold run, slowed by the
transfer bench on the other cores, passed its 20 minutes, where it had
taken about 12 on an idle core. The ota bench now has 45 minutes. The
conversions ran at reltol 1e-4, which the macro bench sets after the
configuration's header. A study on this machine compared 1e-3 with 1e-4
(each a rerun of the same deck, with only the tolerance changed).

The following table gives what moved.

========================  =========================================  ==========================
Run                       1e-3 against 1e-4                          CPU time
========================  =========================================  ==========================
halving, tt, nominal      held values within 27 uV of 485 mV, node   248 s against 489 s
                          errors within 0.1 uV, step ratio errors
                          within 0.011 %
halving, tt, sample 19    stopped at 1.875 us, "timestep too         not comparable
                          small" after singular-matrix warnings at
                          the VREFP buffer's node bp; 1e-4 ran
transfer, tt              trim setting 6 in both, end-point gain     trim 14.5 against 26.4
                          0.983830 against 0.983864, eight of nine   minutes, end points 7.5
                          codes equal, 16 read 17 against 18, error  against 11.6
                          2 LSB in both
start-up, tt and ff_hot   1.286 and 1.285 us (1.286 at 1e-4)         6.5 against 13 minutes
========================  =========================================  ==========================

The transfer bench's conversions and the start-up bench now run at 1e-3;
a conversion transient that stops on too small a timestep is run again
at 1e-4. The halving bench and the model's block runs, whose figures are
fractions of a per cent and microvolts, keep 1e-4. The one code that
moved sits where the transistor column reads two codes high already, so
the row's figure did not change; the transfer row carries that
uncertainty of one code at a point near a code edge.

26. DNL and INL from the model, and the share switch's charge
-------------------------------------------------------------

The model (block parameters from one steered conversion of the schematic
column at each corner, and from mismatch samples 3 and 19 at tt) reads a
DNL of 1.0 LSB at every corner, a missing code at 512, and 1.93 LSB on
sample 3. A keeps 0.18 % (ff_hot) to 0.48 % (ss_cold) more than half at
every share, which the model carries into the MSB transition; at tt the
0.27 % matches about 8 fF more on A's top plate than on B's. INL reads
2.65 LSB at ss_cold, where the OTA gain fitted from the dumps is 61.6 dB
and the CDS gain 0.846 (the slow-corner settling of the transfer row), and
2.69 LSB on sample 3, whose fitted OTA gain is 67.8 dB and whose dump
switches move the output by about -130 uV on each adding dump when they
open. The halving bench reads its summing-node error 1 ns before the dump
phase ends, so it does not see that step.

The share switch was then run at half its width (3u/6u) in the nominal
halving bench at tt, on a copy: the ratio error fell from 0.2665 to
0.189 %, and every step's error fell by 0.06 to 0.09 %. About 0.16 % of
the error therefore scales with the share switch's width, as its
channel charge does, and about 0.11 % does not. With the bottom-plate
switches opened first the channel charge should stay off A's charge, but
a floating bottom plate still passes the fraction Cb/(Ct + Cb) of what
the top plate takes, where Cb and Ct are the bottom's and the top's
parasitics to ground. The switch cannot shrink further, because it must
settle the share within 4e-4 at ss_cold. Half-size dummies driven in
antiphase on both sides of the share switch, or bottom plates with less
parasitic than their tops, are the next attempt on the halving row; this
run is the fourth record on it, the first on DNL and INL.

In run R6, with the reference bus at the drawn pitch (2.4 pF), the start-up
bench stopped at tt on too small a timestep at vrefp_in at reltol 1e-3,
so it runs at 1e-4 again. The transfer bench's centre transients stalled
at 1e-3 at ff_cold (at vrefp_in) and ff_hot (at clk) and were run again at
1e-4; that costs about 60 CPU minutes, and the bench's note, which quoted
ngspice's error line, made sign-off void those two corners although the
rerun had finished. The note now says only that the transient was run
again, and the rerun works in a folder of its own beside the stalled log.
Both stalls sit on bench nodes fed through a resistor with little
capacitance (the clock's 50 Ohm, the reference inputs' 1 kOhm), which is
where the next attempt at a tolerance that holds at every corner starts.

27. Bottom plates released with the share switch, not before it
----------------------------------------------------------------

The design review's fix for the halving ratio opens the bottom plates of A
and B before the share switch, so that the share switch's charge stays off
the capacitors. The bottom-plate switches run on the early copy of each
phase and stay closed through both phases of a bit cycle, so they open only
for the dead time between phases, and the early-to-normal skew was one
small delay gate: a waveform of the nominal halving deck at tt showed the
bottom switches opening about 0.2 ns before the share switch started to
open and closing again before it was off. A and B were equal to within
0.02 % while they shared, and A stepped 0.24 % above half as the share
switch opened (B 0.47 % below it). The transfer row's offset follows from
it: with every halving ratio 0.2 % over half, the weights of the signed
dumps after the first sum to more than the first, so every conversion
reads about two codes high, and the trim, which runs with A empty, cannot
see it.

Runs at tt on the nominal netlist (the halving deck, ratio error of the
worst of the five steps):

========================================================  ===========
Change                                                    Ratio error
========================================================  ===========
half-size antiphase dummies on the share switch alone     0.276 %
(sign-off simulation of the halving bench)
the dummies and a longer non-overlap gap (one 0.5 ns      0.262 %
delay gate), on a copy of that deck
longer skew and gap without the dummies, on a copy        0.075 %
longer skew and gap with the dummies, on a copy           0.078 %
========================================================  ===========

The skew sets the error, not the gap. Without the dummies each share lost
0.25 % of A while the plates sat on VCM and the opening gave it back, two
errors that cancel at tt only; with them each share matched within
0.02 %. The phase generator's skew and gap gates are now the kit's 0.5 ns
delay gates, and the dummies stay. This is the fifth record on the
halving row.

28. Pixel switches shut near 0.5 V at the slow corner
-------------------------------------------------------

The model's block runs at ss_cold read a CDS gain of 0.846 against 0.994
at tt, and the transfer bench's codes there fell furthest below the line
at mid-scale (512 read 473 in run R6). A waveform of the halving deck at
ss_cold (a copy with the slow corner's header, converting 0.3 V) showed
why: CSS's top plate, which should follow the pixel line to VSIG = 0.5 V
during cycle 1, stood at 0.525 V when it left the line, with the line
itself at 0.505 V. At 1.08 V and -20 C the 2u/4u transmission gate is
nearly off near 0.5 V: the NMOS's source sits 0.5 V above its bulk and the
PMOS's 0.58 V below its own, and body effect takes both thresholds to about
the gate drive that is left. Its error grows towards mid-scale, where VSIG
sits in that zone, so the end-point gain cannot remove it.

On copies of that deck at ss_cold, CSS's top at the end of cycle 1 read
0.5011 V with 8u/16u pixel switches and 0.5009 V with 16u/32u, and the
output after the first dump rose from 12.2 to 40.5 mV. CSR's and CSS's
pixel switches are now 8u/16u, matched so that the two samples see the
same switch; their charge goes to the line and to a top plate whose
bottom has already opened. This is the fourth attempt on the corner
transfer row.

29. Typical transfer after the halving and pixel-switch repairs
------------------------------------------------------------------

Two `signoff sim` runs of the transfer bench on the schematic after the
repairs of entries 27 and 28 (run T2 at tt, run T3 at ss_cold) read:

========  ============  =====  =====================================  ===========
Corner    Trim setting  Gain   Codes read for 16, 136, 256, ... 1008  Model diff.
========  ============  =====  =====================================  ===========
tt        6             0.979  16, 135, 255, 383, 512, 639, 767,      1 LSB
                               887, 1006 (error 2 LSB)
ss_cold   5             0.976  16, 135, 257, 383, 507, 637, 768,      5 LSB
                               887, 1004 (error 5 LSB; R6 read 47)
========  ============  =====  =====================================  ===========

The two-code offset of the earlier runs is gone with the halving error,
and the model now follows the transistors within one code at tt. One
code low is left at most points at tt, and two at 1008, the first
conversion after the reset in its transient. A steered run at tt with the
trim at 6 converted the centre of 1008 three times after the reset:
1006 (residue -1.43 mV), then 1007 (-1.07 mV), and 16 read 16. The first
conversion after the reset therefore reads about 0.7 LSB lower than the
next, and a further offset of about half a code to one code is left
after the trim, whose cause is not known yet. This
is the fourth record on the typical transfer row; the next step is to
find which state the reset leaves differently from a conversion (the
null's first update, CAZ and Cu) and to run the trim's conversions under
the same history as the centres.

A second steered run at tt after R7 (trim 6, reltol 1e-3) converted the
centre of 1008 seven times after the reset: 1006 with a residue of
-1.43 mV, then 1007 six times with residues of -1.07, -1.05, -0.95,
-1.01, -0.96 and -0.98 mV. The first conversion after the reset stands
about 0.45 mV (0.9 LSB) apart, the later ones settle within a few
conversions, and the point still reads one code low after that.

30. CI near its limit after the halving repair
-----------------------------------------------

Run R7, the first whole CI after the repairs of entries 27 and 28, took
6939 s against the 7200 s that CI allows (R6 took 6018 s). Its column
transients ran about a quarter slower: the halving bench's 20 samples
took 184.6 against 143.7 CPU minutes, and the transfer bench took as long
without a rerun as R6 with 60 minutes of reruns. The likely cause, not
measured on its own, is the four 0.5 ns delay cells of the phase
generator, whose slow internal edges the simulator follows at every phase
edge. The start-up bench, at reltol 1e-4 since it stalled at 1e-3 at
vrefp_in in R6, took 79.3 CPU minutes. It now runs at 1e-3 with 1 pF on
each reference input, a pad's capacitance, where 1 kOhm fed the node with
almost nothing on it: run S3 read 1.285 to 1.286 us at every corner, as
R7, in about 10.5 against 15.9 CPU minutes a corner. The next steps are a
skew made of cells with sharper edges, timed against the share switch as
in entry 27, and the CPU time of the model's block runs, which both the
model bench and the transfer bench make.

31. Tolerance of the column transients
--------------------------------------

The column transients took most of CI's time at reltol 1e-4. Each of them
was run again with only the tolerance changed, on this machine with other
runs sharing the cores, and its figures were compared. A figure is taken
to hold where it moves by less than a tenth of its limit: 0.01 % for a
halving ratio, 0.09 LSB for DNL, 0.15 LSB for INL, 2.6 uV for a
summing-node error (a tenth of its 26 uV budget) and no code for a
transfer code.

The halving deck was run from the deck that `signoff sim` writes (runs
Q1 to Q12, nominal netlist and mismatch sample 16, the worst of the 20,
with `.options acct`). The following table gives the worst change
against 1e-4 of the five step ratios, the six held values of A and the
five summing-node errors.

==================  ===============  ==========  ===========  ===============
Run                 Ratio (worst of  Held value  Node error   CPU time (s)
                    four at 1e-4)                             1e-4 / 1e-3
==================  ===============  ==========  ===========  ===============
tt, nominal         0.0785 %,        25 uV       0.4 uV       252 / 127
                    moved 0.005 %
tt, sample 16       0.1832 %,        25 uV       0.2 uV       257 / 125
                    moved 0.006 %
ss_hot, nominal     0.0992 %,        23 uV       0.7 uV       421 / 212
                    moved 0.006 %                             (loaded)
ss_cold, nominal    0.2861 %,        38 uV       0.5 uV       256 / 124
                    moved 0.020 %
ss_cold, sample 16  0.4037 %,        37 uV       0.4 uV       251 / 124
                    moved 0.022 %
ff_hot, nominal     0.0379 %,        117 uV      0.1 uV       441 / 226
                    step 2 moved                              (loaded)
                    0.079 %
==================  ===============  ==========  ===========  ===============

At tt and ss_hot every figure holds, and at 1e-3 the deck takes half the
CPU time with fewer than half the time points (8,601 against 18,522 at
tt). At ss_cold the ratios moved by up to 0.022 %, and at ff_hot the
second share's held value moved by 117 uV. The halving row is judged at
tt alone, so the halving bench runs at 1e-3. The macro bench, which the
halving, power, model and transfer benches share, now sets 1e-3, and the
model's block runs, whose ratios and node errors are read at every
corner, keep 1e-4 at ss_cold, ff_hot and ff_cold (the last not compared).
A maximum time step of 5 ns in place of 1 ns (runs Q13 and Q14) saved
4 % at tt, moved one summing-node error from -29 to +147 uV and stopped
sample 16 on too small a timestep, so it was not taken.

The model bench at tt (runs Q15 at 1e-4 and Q16 at 1e-3, `signoff sim` of
the whole bench with its nominal run and samples 3 and 19) read the same
DNL and INL on the nominal netlist (0.3755 and 0.3689 LSB), 0.4373 against
0.4486 LSB of INL on sample 19, and 2.638 against 2.701 LSB of DNL and
3.361 against 3.445 LSB of INL on sample 3. The step ratios held within
0.0006 % and the node errors within 0.9 uV. The bench took 22.8 against
12.8 CPU minutes. The power deck at tt (runs Q17 and Q18) read 0.92071
against 0.92067 mW in 404 against 221 s.

The transfer bench's steps were compared in one steered transient a
case (runs Q19 to Q26, a copy of the bench's steps outside sign-off): the
production trim's six bisection conversions at the corner, one more
trim-mode conversion, and the centres of 1008, 16 and 512 without gain
correction, each with its residue at the last strobe. The following table
gives the results.

==================  =============  ==================  ===============  ============
Case                Trim setting   Codes               Residues moved   CPU time (s)
                    (both)         (both)              by at most       1e-4 / 1e-3
==================  =============  ==================  ===============  ============
tt, sample 16       7              1003, 17, 507       46 uV            2367 / 1221
ss_cold, nominal    8              1023, 16, 496       46 uV            2337 / 1206
ss_cold, sample 16  11             1023, 16, 500       35 uV            2306 / 1228
ff_hot, nominal     8              986, 16, 501        72 uV            2290 / 1164
==================  =============  ==================  ===============  ============

Every trim setting and every code held, and each trim step's last strobe
decided alike (two trim-mode codes differed in their upper bits, 1
against 127 and 896 against 1022, with the same last bit). The residues
moved by up to 72 uV (0.15 LSB), a tenth of the residual offset row, so
the trim, end points and centres stay at 1e-3, and the stalls that sent
two of R6's centre transients back to 1e-4 are met by the bench's pad
capacitance on the reference and clock inputs (1 pF each, as the
start-up bench) instead of a rerun. At ss_cold the first normal
conversion after the trim-mode conversions read 1023 for 1008.5 LSB at
both tolerances, with a residue of 20 mV; that sequence is not one that
the transfer bench runs, and it is not analysed yet.

All of these runs used the circuits of commit def5675, before the phase
generator of entry 33; the model, power and transfer runs had the bench's
pad capacitance, the halving runs did not. The offset bench's comparison
is given with its design in entry 32.

32. Offset bench sized for CI
-----------------------------

The residual offset row holds eight samples, and the offset bench ran
outside sign-off because its five transients a sample at reltol 1e-4
needed more CPU time than CI leaves. A bench for CI was drafted with the
supply stepped inside one transient for each temperature, so that two
transients after the trim would read the four conditions. A steered run
of mismatch sample 1 at reltol 1e-3 (trim setting 7) compared the residual
read two conversions after a step from 1.32 to 1.08 V with one from a
transient started at 1.08 V, as the following table gives.

==============  ==========  ==========  ===================  ===================
Condition       After step  Fresh       Residue (step,       Threshold (step,
                                        fresh)               fresh)
==============  ==========  ==========  ===================  ===================
-20 C, 1.08 V   +3.68 LSB   +0.876 LSB  +331, -1024 uV       -1466, -1451 uV
80 C, 1.08 V    +3.65 LSB   +1.335 LSB  +258, -916 uV        -1525, -1555 uV
==============  ==========  ==========  ===================  ===================

The comparator's threshold followed the step, but the null, which is
updated by a fraction each conversion, was still 1.2 to 1.35 mV off two
conversions later, so each condition needs a reset of its own, and a
stepped transient with the conversions that the null needs is as long as
two fresh ones. The draft then read each condition in a transient of its
own: reset, a conversion on the reference cut to a sixteenth to bracket
the threshold between its strobes, and the trim-mode residue. A
`signoff sim` of two samples (run D1, with about twelve simulations on the
cores) failed on both. On sample 1 the worst condition read 1.38 LSB, but
at 80 C and 1.08 V the bracket was 0.141 LSB wide, over the 0.1 LSB that
the figure must resolve. The summing-node error of each dump depends on
its sign by about 0.1 mV, so the residues of the last strobes do not close
in on the threshold, and the first bracket was wider than 0.1 LSB at five
of eight conditions. Conversions aimed into the gap after it missed,
because the reference buffers had not settled after the span moved, and
on sample 2 one of them contradicted another (low at -803 uV, high at
-822 uV). A sample took 33 to 45 CPU minutes at 1e-3, about twice what
the plan allows. Against 1e-4 the trim setting held (3 in both on sample
2), the residual at 80 C and 1.08 V read +0.304 against +0.349 LSB, but
at -20 C and 1.32 V the trim-mode residue moved by 117 uV (0.24 LSB), so
the offset bench outside CI and `make trim` keep 1e-4 for their residues.

The draft was then run on all eight samples on the present circuits
(run D2, `signoff sim` of the draft from the designing configuration,
alone on the machine, 36 minutes of wall time). The following table
gives each condition's residual in LSB, with the width of its threshold
bracket in parentheses where it is over 0.1 LSB.

======  =====  ================  ================  ================  ================
Sample  Trim   -20 C, 1.32 V     -20 C, 1.08 V     80 C, 1.32 V      80 C, 1.08 V
======  =====  ================  ================  ================  ================
1       7      +1.328            +0.876            +1.381            +1.335 (0.141)
2       3      failed            +0.362            -0.679            +0.304
3       none   not run           not run           not run           not run
4       4      -1.065            +1.223 (0.504)    -0.982 (0.159)    +0.649 (0.247)
5       -2     -0.137            -1.355            -0.673            -1.016
6       6      +0.363            -0.470            +0.466            -0.070 (0.137)
7       8      +0.597            -0.487            +0.854            +0.099 (0.300)
8       0      +0.147            -0.352 (0.269)    +0.415            -0.291
======  =====  ================  ================  ================  ================

Only sample 5 gave the figure (1.355 LSB). Every residual that was read
lies within 1.4 LSB, but seven brackets are wider than 0.1 LSB, sample
2's bracket at -20 C and 1.32 V contradicted itself as in D1, and sample
3, whose summing-node error is about 230 uV, could not be trimmed: strobe
j of its trim-mode conversion sees the offset less j e, so the strobe
search landed about ten trim steps off and the walk of four whole
conversions did not reach the setting where the last strobe changes. A
sample took 31 to 38 CPU minutes (5.0 to 9.5 us a transient at 50 to
59 s of one thread per microsecond). The draft is kept on the branch
offset-bench-draft and the offset bench stays outside sign-off, so the
residual offset row still has no figure in CI. The next attempt reads the trim-mode residue first, straight after
the reset on the full reference, brackets the threshold after that with
the first conversions after the span moves left out, keeps 1e-4 for the
residue where 1e-3 moved it, and follows the new trim mode through the
reference path.

33. Delay cells that slowed every column transient
---------------------------------------------------

The eight delay cells of entry 27 (the kit's dlygate4sd3, eight
transistors each with two 0.5 um stages) made the skew of the bottom
plates ahead of the share switch, the non-overlap gap and the null's
delay, and with them the column transients ran about a quarter slower
(entry 30). The skew and gap stages are now one weak long-channel
inverter each (a 0.5/0.5 um PMOS and a 0.15/0.5 um NMOS for the skew, a
0.15/1.1 um PMOS and a 0.15/0.6 or 0.15/1.05 um NMOS for the gap), the
normal lines are driven by an inv_4 that sharpens the slow edge, the
early lines straight from x2 NOR gates, the strobe is the early phase 1
line, and the null's delayed phase 1 is an AND of phase 1 with its late
copy. The phase generator holds 222 transistors in place of 294 (the
macro 601 in place of 673).

Waveforms of the nominal column at every corner (runs G1 to G10, reltol
1e-3, the minimum over every edge after start-up) read every skew and
gap at least as wide as before: the A bottom plate opens 651 ps ahead of
the share switch at tt (503 before), 462 ps at ff_cold (349) and 877 ps
at ss_cold (699); the share switch is off 287 ps (231) before A's bottom
closes again at ff_cold. The null's delay after the strobe is 2.82 ns at
ss_cold against the latch's 1.3 ns, and 1.335 ns at ff_cold (1.41 ns
before). The halving deck at tt reads 0.076 % on the nominal netlist
(0.078 % before) and 0.190 % on sample 16 (0.185 %), and takes 261
against 328 s at reltol 1e-4 and 161 against 187 s at 1e-3 with the two
run side by side on a loaded machine; the time points fall only 3 %, so
the saving is the device evaluations. B's bottom-plate switch still runs
on the early phase 2 line and so opens 0.67 ns before the dump switches
(0.49 ns before), where the design review asks for the dump switch to
open first; that is part of the bit-cycle switch work and stands in the
pending list.

Run R8, the whole CI after these changes, read the typical transfer at
1 LSB (1008 reads 1007, five centres one code low; R7 read 2), the
corner transfer and the noise as R7, and the halving ratio at 0.1987 % on
sample 16 (0.1832 % in R7, 7 of 20 samples over 0.1 % in both). The
model's DNL on the tt mismatch sample 3 rose from 2.58 to 3.14 LSB and
its INL from 3.36 to 3.61 LSB, with that sample's summing-node error at
230 against 211 uV; the tolerance study put 0.06 LSB of the DNL change
on reltol 1e-3 (entry 31), and the rest came with the new phase
generator or the bench's pad capacitance; which of them moved it has not
been traced.

34. State at the start of the first conversions after the reset
-----------------------------------------------------------------

The first conversion after the reset reads 0.7 to 0.9 LSB below the next
ones at tt (entry 29). A steered run on R8's circuits (run C1, tt,
nominal netlist, trim setting 6, the gain-corrected centre of 1008
converted four times after the reset at reltol 1e-3) read the states
2 ns before each conversion starts, as the following table gives.

==============================  ===========  ===========  ===========  ===========
State                           Conv. 0      Conv. 1      Conv. 2      Conv. 3
==============================  ===========  ===========  ===========  ===========
CAZ, differential               0.2 uV       37.0 uV      59.6 uV      80.1 uV
Cu, differential                0.1 uV       36.9 uV      59.6 uV      80.0 uV
summing nodes, differential     0.0 uV       -14.5 uV     -16.6 uV     -18.9 uV
output common mode              451.52 mV    449.26 mV    449.28 mV    449.25 mV
CMFB sense plates, diff.        0.0 uV       5.9 uV       8.3 uV       10.4 uV
CF, each side                   1.59 mV      -9.5, -1.0   -9.2, -1.0   -9.4, -1.0
                                             uV           uV           uV
preamplifier output, diff.      8.65 mV      9.45 mV      9.48 mV      9.49 mV
code and last residue           1007,        1007,        1007,        1007,
                                -1302 uV     -908 uV      -889 uV      -871 uV
==============================  ===========  ===========  ===========  ===========

Two states differ. The null does not stand where the conversions take
it: the reset leaves CAZ and Cu at 0.2 uV, and the update of each
conversion moves them by 37, 23 and 20 uV, so the null is still walking
three conversions later, and the residue with it by about 18 uV a
conversion. The output common mode starts conversion 0 2.3 mV above the
level that the conversions hold, so it settles during the CDS samples of
cycle 0 and 1, which take the pixel's reset and signal levels on
different sides. The residue of conversion 0 stands 394 uV (0.8 LSB)
below that of conversion 1, far more than the null's 37 uV at the
auxiliary pair's input (about 4 uV at the main input) can give, so the
common mode is the stronger suspect; neither is confirmed yet. The next
step is a run that holds the common-mode loop as in a conversion during
the end of the reset, and one whose reset ends with the null's update of
a conversion, each compared with this one.

35. Transfer bench without its comparator's buffer cell
--------------------------------------------------------

The first `make typical` after the phase generator change (run T12's
predecessor at 15:16) printed its nine codes but no model figure, and
sign-off took none of its rows. The comparator's block run drives its
strobe with a kit buf_2, which sign-off had included only because the
old phase generator used one. The block run stopped on an unknown
subcircuit, and the bench's note quoted ngspice's error line, which
voids a run. The buf_2 is now in the transfer bench's cell list, and a
failed model writes its error to model_failure.txt in the run folder and
prints a plain note; run T12 and R8 then gave every transfer figure.

36. Comparator trim short of 16 mV at the cold corners
------------------------------------------------------

The comparator's trim must move its threshold by 16 mV at settings +31
and -31 at every corner. Once the comparator bench ran in sign-off (run
K1), the smaller shift read 15.155 mV at ss_cold and 15.466 mV at
ff_cold, against 16.223 mV at tt, 16.589 mV at ff_hot and 16.913 mV at
ss_hot.

The reach is the voltage V0 that the bench current's share sets across
R0, times the replica's transconductance over the preamplifier's, times
the mirror ratio from the replica's difference current to the trim
sources (71 units over MPU's 11 at setting 31). A DC sweep of the
comparator alone (run K3) read each factor, with the threshold taken
where the preamplifier's outputs cross. The following table gives them.

=========  ========  ===============  ============  ============
Corner     V0 (mV)   gm ratio         Mirror ratio  Reach (mV)
=========  ========  ===============  ============  ============
tt         9.88      0.243            6.78          16.26
ss_hot     10.75     0.238            6.60          16.91
ss_cold    10.09     0.230            6.53          15.13
ff_cold    9.07      0.244            6.99          15.48
ff_hot     9.43      0.253            7.00          16.69
=========  ========  ===============  ============  ============

V0 follows the rppd's corner and temperature. The mirror ratio departs
from the ideal 6.45 because its long-channel devices sit at different
drain voltages. At ss_cold MPU's source-drain voltage is 0.53 V against
0.32 to 0.37 V on the trim sources, and at ff_cold 0.43 V against 0.62
to 0.66 V. The gm ratio, 0.25 by design, reads 0.230 at ss_cold. The
replica's drains stand 48 mV apart there (rep_a on MNU's diode, rep_b on
MNRB's), and its gates sit at 0.51 V against the preamplifier's 0.45 V,
which leaves its tail less headroom at 1.08 V. Together the three spread
the reach by about 10 % about the 16.2 mV at tt, which had 1 % of margin.

The coarse sources now carry 3.2 fine units for each unit of their
binary weight, in place of 2.67, so setting 31 carries 79 units in place
of 71. Settings 0 to 16 carry the same current as before. Run K2 read
16.718 mV at ss_cold, 16.773 mV at ff_cold, 17.822 mV at tt, 18.146 mV
at ff_hot and 18.689 mV at ss_hot, and the step from setting 16 to 17
is now 0.74 to 1.0 mV. A DC sweep of both netlists (run K4) read the
thresholds at settings 0 to 16 within 1 uV of each other at tt, ss_hot
and ff_hot. The bench's bisection read them within 40 uV at tt, ss_hot,
ss_cold and ff_cold, but up to 0.26 mV apart at ff_hot (setting -1 at
-0.226 against -0.092 mV, setting -16 at -3.742 against -4.004 mV), so
its transient reading scatters there by more than a fine step. The transfer bench trims to
settings 6 and 7 at tt and the eight offset samples of run D2 to -2 to
8, all in the fine range, where no coarse source carries current, so the
offset bench was not run again. The spread itself stays. Evening out the
mirror's drain voltages and the replica's common mode would also take
part of the trim's drift over supply and temperature, which the residual
offset carries.

The whole CI on these circuits (run R9) read the every-corner transfer
row at 6 LSB at ss_cold, where R8 read 5: the code at 1008 fell from 1003
to 1002 with the gain at 0.97685 against 0.97677. The transfer bench at
ss_cold alone read the same with each comparator (runs A1 and A2), and
with the macro bench at reltol 1e-4 both comparators read every code,
the trim setting and the gain (0.9767) alike, 1003 at 1008 (A3 and A4).
The code moves with the tolerance's error, not with the trim sources,
which carry no current at that trim setting (5), so the change stands.
The noise bench's worst figure moved from 1.713 to 1.723 LSB at ff_hot
(N1 and N2), but at ss_hot its CDS event fell from 562.6 to 342.3 uV
though the integrator did not change. Its operating points there fall
to ngspice's transient op in three networks in place of one, so that
event follows the path the operating point takes. Both stand as bench
faults in the pending list.
