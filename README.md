# esphal

Esphal is a 10-bit column-parallel SAR ADC hard macro for a 1.2 V CMOS image
sensor on IHP SG13G2. Each column samples a pixel's reset and signal levels
with correlated double sampling and converts their difference, 0 to 0.5 V
with a 488 uV LSB, in 1.5 us at an 8 MHz clock. A fully differential
switched-capacitor integrator adds or subtracts a reference that each column
halves by charge sharing between two equal 1.5 pF capacitors, so no binary
capacitor array is needed and the shared reference buffers charge each
column's reference pair only once per conversion.

```
 VPIX ──[CSR, CSS]──┐             ┌──> comparator ──> sequencer (SV) ──> CODE[9:0], VALID
                    v             │        ^ TRIM[5:0]      │
 VREFP, VREFN ──> A+/A- ─share─> B+/B- ─dump─> integrator ──┘   switch enables
   (reference buffers, x3)                 (OTA, CF, CAZ)          │
 IBIAS ──> bias ──> every block         CLK ──> phase generator <──┘
```

## 1. Results

### 1.1 Column

The table gives the state of each row of the specification. The
transistor figures come from the schematic (transistor-level netlists of
the xschem cells, with junction areas and estimated wire loads), and the
DNL, INL and model-agreement figures from the real-number model with its
parameters taken from the schematic in the same run. Run R9 is `.ci/run`
in a clean clone of commit 4f44ada with an empty HOME, started on
2026-12-22 at 04:05 on this machine with no other simulation running; it
ended in 2276 s with exit 0 (`SIGNOFF OPEN` on the column, `SIGNOFF PASS`
on the drawn integrator). The table gives the worst value over the row's
corners or samples.

| Row | Limit | Result | Where | Run | State |
|---|---|---|---|---|---|
| Transfer error, typical | at most 0.75 LSB | 1 LSB on the schematic (1008 reads 1007, five centres one code low); fails by more with the drawn integrator in the column | tt | R9 | not met |
| Transfer error, every corner | at most 2 LSB | fails with the drawn integrator in the column at tt, ss_cold and ff_hot, the corners run; 6 LSB on the schematic, 5 at reltol 1e-4 | ss_cold on the schematic (3 ss_hot, 2 ff_cold and ff_hot, 1 tt) | R9, A4 | not met |
| Model agreement | at most 1 LSB | 6 LSB | ss_cold (2 at every other corner), model | R9 | not met |
| OTA DC gain | at least 80 dB | 90.02 dB | ff_hot, worst of every network at rest and at VCM +/- 0.125 V | R9 | met |
| OTA phase margin | at least 60 deg | fails on the drawn integrator at every corner, in the unity-gain sampling and bit-cycle hold networks, by far more than on the schematic; 59.45 deg on the schematic | ff_hot on the schematic, unity-gain sampling network (60.32 or more elsewhere) | R9 | not met |
| CMFB phase margin | at least 45 deg | 71.59 deg | ss_cold | R9 | met |
| Booster phase margin | at least 45 deg | 45.44 deg | ff_cold | R9 | met |
| Halving ratio | at most 0.1 % | 0.1962 % | tt, sample 16 (20 samples 0.029 to 0.196 %, 7 above 0.1 %) | R9 | not met |
| Residual offset | at most 1.5 LSB | no figure in sign-off: the bench runs outside CI; a draft read 1.381 LSB at worst where it resolved, and all four conditions on only one of eight samples | tt, 8 samples | D2 | not met |
| Comparator trim range | at least 16 mV | 16.718 mV | ss_cold (16.773 ff_cold, 17.822 tt, 18.146 ff_hot, 18.689 ss_hot) | R9 (as K2) | met |
| Buffer phase margin | at least 45 deg | 46.53 deg | ff_cold, with the bus at the drawn pitch | R9 | met |
| Start-up | at most 5 us | 1.286 us from 90 % of a 1 us supply ramp, with RST_N released 2 us after the ramp starts; the figure reads the reset's release, not the circuit's settling | ss_cold and ff_cold (1.285 us elsewhere) | R9 | met |
| DNL | at most 0.9 LSB | 3.08 LSB | tt, mismatch sample 3 (1.31 ss_hot, 1.13 ff_cold, 0.38 ss_cold, ff_hot, tt nominal and sample 19), model | R9 | not met |
| INL | at most 1.5 LSB | 3.60 LSB | tt, sample 3 (0.77 or less on every other run), model | R9 | not met |
| Noise at 80 C | at most 1 LSB | 1.72 LSB | ff_hot (1.29 at ss_hot, 1.49 at tt), an estimate from .noise | R9 | not met |
| Power | at most 1.1 mW | 0.917 mW, and 0.032 mW estimated for the sequencer | tt | R9 | met |
| Sequencer bench | 0 failures | 0 (81,826 checks in the testbench, 980 in the reset test) | | R9 | met |
| Flow violations | 0 | 0 | routed sequencer, router, antenna and KLayout DRC | R9 | met |
| Setup and hold slack | 0 ns or more | 36.114 and 0.185 ns | worst of slow and fast with a 5 % derate | R9 | met |

The sequencer's power is OpenSTA's estimate at the typical corner with its
default input activity, not a simulation. The flow's violation count
leaves out the 15 density and coverage rules of the kit's KLayout deck,
which hold for a whole chip after metal fill and cannot be met by a
135 um block alone; the bench prints them as `density_rules_open`.

The halving error of R6 (A kept 0.18 to 0.48 % more than half at each
share, a missing code at 512 and two codes of offset at tt) came from the
bottom plates, which opened only 0.2 ns before the share switch and closed
again before it was off. The phase generator now skews them by about
0.65 ns at tt and the share switch has half-size dummies (design
failures, entries 27 and 33). At ss_cold the pixel switches were nearly
off near a 0.5 V signal level, and CSS left the line 25 mV short; they are
four times wider now (entry 28). The typical row misses by one code low,
and the first conversion after the reset reads lowest (entry 29). The
halving ratio, DNL and INL fail on mismatch samples, where the random
channel charge of the bit-cycle switches sets the summing-node error, and
the trim does not yet run through the reference path; both repairs are
planned and stand in `signoff/pending`. The design failures document
gives the causes found so far and the attempts on each row, and the
corner records give the crossed corners (run X2), where the OTA phase
margin and the halving ratio fail. Only a `SIGNOFF PASS` from `signoff
run` signs the design off; a run that ends in `SIGNOFF OPEN` has every
miss listed in `signoff/pending`, with its reason.

### 1.2 Drawn integrator

The integrator is drawn in Magic from the kit's own device generators
(`layout/integrator.tcl`) and signed off in its own configuration,
`signoff/integrator.toml`, whose one row is the OTA's DC gain on the
extracted netlist. In runs R3, R6, R7 and R8 that configuration ended in `SIGNOFF PASS`:
the kit's DRC deck is clean, netgen matches the layout to the schematic
(without its estimated wire loads), and the planted layout fault (one of
A's dummies left out) is caught by LVS. The column benches still simulate
the schematic integrator.

The following table gives the drawn block's figures.

| Figure | Value | Run |
|---|---|---|
| OTA DC gain, extracted, worst network | 90.10 dB at ff_hot (91.74 ss_hot, 95.72 tt, 96.89 ss_cold, 98.68 ff_cold) | R8 (as R7) |
| LVS | 185 devices and 69 ports match | R7 |
| Size | 350.2 um by 873.1 um (0.306 mm2) | R7 |
| Extracted wiring capacitance | 6.02 pF in all | R7 |
| A and B top-plate parasitics | A 117.70 and B 118.04 fF (p half), A 118.21 and B 118.67 fF (n half), matched within 0.454 fF | E2, `make extract` at 15ae152 |

The capacitors are unit `cap_cmim` cells in common-centroid arrays with a
ring of dummies, the two half circuits mirror each other about a central
wiring spine, and the OTA's input pair and sinks are split four ways in
common centroid across it. A's top plate carries a short Metal5 strip
that trims its wiring to B's. The column is drawn 350.2 um wide rather
than at a pixel pitch, because the capacitor arrays and the central
wiring spine set its width. The reference bus of the macro and of the
buffer bench follows the drawn pitch: 32 columns make 11.2 mm of bus, or
2.4 pF on each reference at 0.21 fF/um, where 150 fF stood for a 20 um
pitch. The buffer's worst phase margin rose from 45.72 to 46.53 deg with
it (`signoff sim` of the buffer bench at every corner, schematic). The
picture is `doc/integrator_layout.png`, written by `make extract`.

![Integrator layout](doc/integrator_layout.png)

## 2. Getting started

The project needs these tools on the machine: `signoff` (the sign-off
command, which judges every row of the specification), xschem, ngspice 45
with its Icarus cosimulation (ivlng), Icarus Verilog, Magic, netgen,
KLayout with its Python module, Yosys, OpenROAD with its flow scripts in
`$FLOW_HOME`, Python 3.11 and the IHP SG13G2 PDK in `$PDK_ROOT`. Two commands set up the project and run its
main job, then its tests:

```
make setup typical   # Python packages, netlists and sequencer, then nine conversions at tt
make test            # unit tests of the measurements, the trim routine and the benches' searches
```

`make typical` runs the transfer bench at tt through `signoff sim`: the
trim at 27 C, the end points and the three transients of the nine centres
side by side, the centres waiting after their resets for the trim, and it
prints each code against its ideal code and its own wall time (661 s in
run T12 on 8 cores with two other simulations running, read from its run
folder's file times). It exits with sign-off's status, so it fails while
the typical row is missed. Continuous integration runs `.ci/run`, which
does the same set-up and tests from a clean clone, then `signoff run` of
both configurations side by side (the column, `signoff/esphal.toml`, and
the drawn integrator, `signoff/integrator.toml`), and prints
`signoff/pending`.

## 3. Make targets

The targets below drive the work. Each simulation target runs the
project's benches through `signoff sim`, so its figures are the ones
signed off.

| Target | What it does |
|---|---|
| `make setup` | installs the pinned Python packages and builds everything |
| `make build` | netlists the xschem cells, compiles the sequencer for cosimulation and draws the integrator |
| `make extract` | draws the integrator, runs DRC and LVS, extracts it, prints the A/B top-plate parasitics and writes `doc/integrator_layout.png` |
| `make test` | runs the unit tests |
| `make typical` | the transfer bench at tt, each code against its ideal code, with its wall time |
| `make trim SEED=7` | the production trim on one mismatch sample at 27 C and 1.2 V, then the residual offset in volts |
| `make corners` | the transfer and block benches at every corner of their rows |
| `make crossed` | each block's shortest bench at three crossed corners (`benches/crossed.toml`) |
| `make mismatch SEEDS=20` | the halving and transfer benches over that many samples, and the offset bench (`benches/extra.toml`) |
| `make null SEED=N` | five conversions after reset on one sample, with the summing-node error of every dump |
| `make comparator` | the comparator's own bench: offset, trim table, decision time, noise |
| `make model CORNER=tt` | the model bench at one corner (block runs, then the real-number model over every code), and the DNL and INL plots in `doc/` |
| `make logic` | the sequencer's self-checking testbench and reset test, then its OpenROAD flow at slow and fast corners |
| `make datasheet` | the datasheet's plots in `doc/`, from the figures that sign-off leaves in `build/signoff` |
| `make signoff` | tests, then the whole sign-off run |

## 4. Repository

The layout follows one block per folder level.

| Folder | Contents |
|---|---|
| `cells/` | leaf cells: xschem schematics, the sources of every cell |
| `spice/` | the column with its sequencer, the macro with its row load, the pixel model |
| `rtl/` | the conversion sequencer and its cosimulation wrapper |
| `model/` | the real-number SystemVerilog model of one column and its ramp driver |
| `flow/` | the sequencer's OpenROAD flow: script, configuration and constraints |
| `benches/` | the sign-off benches and their scripts, and two designing configurations (crossed corners, benches outside CI) |
| `esphal/` | measurements, the trim routine and the steered-transient driver |
| `layout/` | the integrator's Magic script and the helpers that finish and picture its GDS |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults under `tests/faults/` |
| `doc/` | the datasheet and its plots, design review, design failures, corner records and the layout picture |

## 5. Run time

Every column transient in CI runs at reltol 1e-3, which the macro bench
sets; the offset bench outside CI and `make trim` keep 1e-4 for their
residues (design failures, entry 32).
A tolerance study compared each of them with 1e-4 on the nominal netlist
and mismatch sample 16 at tt and ss_cold, and on the nominal netlist at
ss_hot and ff_hot (design failures, entry 31). At tt the halving ratios
moved by 0.006 % or less, the model's DNL and INL by 0.09 LSB or less,
the summing-node errors by under 1 uV and the power by 0.004 %; at every
corner compared the trim settings and codes of the transfer steps held,
with residues within 72 uV. At ss_cold and ff_hot the halving deck's
held values moved by up to 38 and 117 uV, so the model's block runs,
which read them at every corner, keep 1e-4 at ss_cold, ff_cold and
ff_hot. A stalled transient is no longer run again at 1e-4: the macro
bench gives the reference and clock inputs a pad's 1 pF, where two of
R6's transients stalled. The phase generator's delay cells gave way to
long-channel inverters (entry 33), which took it from 294 to 222 of the
macro's transistors and the halving deck's CPU time down by 11 to 20 %.

The following table gives the simulated time of each column transient
and what it is for.

| Bench | Transients | Simulated time | What it buys |
|---|---|---|---|
| transfer, each corner | trim at 27 C (reset and six trim-mode conversions), end points (two conversions), three of three centres, the model's block run | 11.0, 5.0, 3 x 6.5 and 3.8 us | the trim setting, the gain, nine codes, the model's parameters; the centres pass their 2 us resets beside the trim, so the serial chain is 15.5 us |
| halving, each of 20 samples | reset and five shares | 2.8 us | the first four step ratios and the dumps' node errors of the first conversion after reset |
| model, each corner, and two samples at tt | reset, one conversion and a trim-mode CDS step | 3.8 us | the model's parameters |
| start-up, each corner | supply ramp, reset and conversions | 6 us | the settling time, with the last frame as the reference and the one before it checked, so a settling time up to about 3 us can be read |
| power, tt | reset and one frame | 3.45 us | the supply current over a frame |

Every transient starts with a supply ramp and a 2 us reset, because the
switched-capacitor nodes have no operating point at full supply and the
null needs about eight of its time constants at ss_hot. The offset bench
stays outside CI (pending list and design failures, entry 32).

Run R9 took 2276 s (38 minutes) on 8 cores, against 3075 s for R8, with
the drawn integrator's configuration beside the column's as in CI. The
CPU time of each bench in R9, summed over its ngspice processes by a
monitor that sampled every 10 s (so the short AC and digital runs are
under-counted, and the logic and flow, which run no ngspice, are not in
it), was as follows, with R8's beside it. The circuits differ only in the
comparator's coarse trim sources, and the comparator bench is new in R9.
The other benches took 26 to 30 % less CPU time than in R8 on the same
decks, with no other simulation running in either; the cause was not
traced.

| Bench | R9 CPU time (minutes) | R8 |
|---|---|---|
| transfer (with the model's block runs), five corners | 149.2 (28.3 to 31.0 a corner) | 204.2 |
| halving, 20 samples | 35.7 | 50.4 |
| model, five corners and two samples at tt | 27.2 | 39.1 |
| ota | 20.7 | 28.8 |
| start-up, five corners | 16.4 | 23.3 |
| ota on the drawn integrator | 13.4 | 18.1 |
| comparator, five corners | 7.6 | not in R8 |
| noise, three corners | 3.1 | 4.7 |
| power | 1.8 | 2.8 |
| buffer | under 0.1 | under 0.1 |
| logic and flow | not sampled (about 3 minutes, mostly the flow) | about 3 |
| all | 275.1 | 371.4 |

The transfer bench ended at every corner about 25 minutes into R9, the
halving bench at 29 minutes, the comparator bench at 30, the start-up
bench at 34 and the model bench at 38, read from the file times of each
bench's run folder.

The extracted integrator in the column costs CPU time in every column
bench. One conversion frame at tt (the power deck, 3.45 us at reltol
1e-3, run L1, with about fourteen simulations sharing the cores) took
287.7 s of one thread with the extracted integrator against 220.9 s with
the schematic, 1.30 times, over 11,321 against 10,868 time points, so
most of the cost is per time point. It read 0.929 against 0.921 mW.
Scaled by that ratio, R9's column transients (transfer, halving, model,
start-up and power, 230 CPU-minutes) would take about 300, and the whole
CI about 345 CPU-minutes, near 45 minutes on 8 cores; that is an
estimate from the ratio, not a run.

The runs named in this section and in the design failures entries 31 to
36 are the following.

| Run | What was run | Netlist |
|---|---|---|
| R9 | `.ci/run` in a clean clone of commit 4f44ada, empty HOME, 2026-12-22 from 04:05 | schematic column, model, RTL, routed sequencer, extracted integrator |
| R8 | `.ci/run` in a clean clone of commit 8143175, empty HOME, 2026-12-21 from 16:02 | schematic column, model, RTL, routed sequencer, extracted integrator |
| T12 | `make typical` at commit e75775c with the transfer bench's cell-list fix of f1efdd0, 15:50 to 16:01, with two other simulations running | schematic |
| Q1 to Q14 | the halving deck written by `signoff sim` at commit def5675, run again with only its tolerance or time step changed | schematic |
| Q15, Q16 | `signoff sim` of the model bench at tt at reltol 1e-4 and 1e-3, on def5675's circuits with the bench's pad capacitance | model, schematic block parameters |
| Q17, Q18 | the power deck at tt at reltol 1e-4 and 1e-3, same circuits | schematic |
| Q19 to Q26 | the transfer bench's trim and three centres in one steered transient, at two tolerances, same circuits | schematic |
| G1 to G10 | the nominal column at every corner before and after the phase generator change, waveforms of its phases | schematic |
| D1 | `signoff sim` of the offset bench draft on two samples at tt, while the phase generator was changing | schematic |
| D2 | `signoff sim` of the offset bench draft (branch offset-bench-draft) on all eight samples at tt, on the circuits of R8, 16:56 to 17:32 | schematic |
| L1 | the power deck at tt with the extracted integrator in place of the schematic one | extracted integrator |
| K1, K2 | `signoff sim` of the comparator bench at every corner, before (K1) and after (K2) the coarse trim sources were widened | schematic |
| K4 | the DC threshold sweep of K3 at tt, ss_hot and ff_hot, settings -31 to 31, on the comparator netlists of K1 and K2 | schematic |
| A1, A2 | `signoff sim` of the transfer bench at ss_cold with the comparator of K1 (A1) and of K2 (A2), 2026-12-22 | schematic |
| A3, A4 | the same with the macro bench at reltol 1e-4 in a scratch copy (A3 with K1's comparator, A4 with K2's) | schematic |
| N1, N2 | `signoff sim` of the noise bench at its three corners with the comparator of K1 (N1) and of K2 (N2), 2026-12-22 | schematic |
| K3 | a DC sweep of the comparator alone with its bias at eleven conditions, the threshold read where the preamplifier's outputs cross, with ammeters in the replica's difference current and the trim current, on K1's circuits (design failures, entry 36) | schematic |
| C1 | a steered run at tt on R8's circuits, the states of the null, the common-mode loop, CF and the comparator before each of four conversions after the reset (design failures, entry 34) | schematic |
