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
parameters taken from the schematic in the same run. Run R7 is `.ci/run`
in a clean clone of commit 15ae152 with an empty HOME, started on
2026-12-21 at 08:11 on this machine with no other simulation running for
its first 112 minutes; it ended in 6939 s with exit 0 (`SIGNOFF OPEN` on
the column, `SIGNOFF PASS` on the drawn integrator). The table gives the
worst value over the row's corners or samples.

| Row | Limit | Result | Where | Run | State |
|---|---|---|---|---|---|
| Transfer error, typical | at most 0.75 LSB | 2 LSB (1008 reads 1006, six centres one code low) | tt | R7 | not met |
| Transfer error, every corner | at most 2 LSB | 5 LSB | ss_cold (3 ss_hot, 2 tt, ff_cold and ff_hot) | R7 | not met |
| Model agreement | at most 1 LSB | 5 LSB | ss_cold (2 ss_hot and ff_hot, 1 tt and ff_cold), model | R7 | not met |
| OTA DC gain | at least 80 dB | 90.02 dB | ff_hot, worst of every network at rest and at VCM +/- 0.125 V | R7 | met |
| OTA phase margin | at least 60 deg | 59.45 deg | ff_hot, unity-gain sampling network (60.32 or more elsewhere) | R7 | not met |
| CMFB phase margin | at least 45 deg | 71.59 deg | ss_cold | R7 | met |
| Booster phase margin | at least 45 deg | 45.44 deg | ff_cold | R7 | met |
| Halving ratio | at most 0.1 % | 0.1832 % | tt, sample 16 (20 samples 0.021 to 0.183 %, 7 above 0.1 %) | R7 | not met |
| Residual offset | at most 1.5 LSB | no figure: the bench runs outside CI | tt, 8 samples | | not met |
| Buffer phase margin | at least 45 deg | 46.53 deg | ff_cold, with the bus at the drawn pitch | R7 | met |
| Start-up | at most 5 us | 1.286 us | ff_hot (1.285 us elsewhere), reltol 1e-4 | R7 | met |
| DNL | at most 0.9 LSB | 2.58 LSB | tt, mismatch sample 3 (1.19 ss_hot, 1.13 ff_cold, 0.56 ss_cold, 0.38 ff_hot, tt nominal and sample 19), model | R7 | not met |
| INL | at most 1.5 LSB | 3.36 LSB | tt, sample 3 (0.69 or less on every other run), model | R7 | not met |
| Noise at 80 C | at most 1 LSB | 1.71 LSB | ff_hot (1.49 to 1.71 over the three 80 C corners), an estimate from .noise | R7 | not met |
| Power | at most 1.1 mW | 0.921 mW, and 0.032 mW estimated for the sequencer | tt | R7 | met |
| Sequencer bench | 0 failures | 0 (81,826 checks in the testbench, 980 in the reset test) | | R7 | met |
| Flow violations | 0 | 0 | routed sequencer, router, antenna and KLayout DRC | R7 | met |
| Setup and hold slack | 0 ns or more | 36.114 and 0.185 ns | worst of slow and fast with a 5 % derate | R7 | met |

The sequencer's power is OpenSTA's estimate at the typical corner with its
default input activity, not a simulation. The flow's violation count
leaves out the 15 density and coverage rules of the kit's KLayout deck,
which hold for a whole chip after metal fill and cannot be met by a
135 um block alone; the bench prints them as `density_rules_open`.

The halving error of R6 (A kept 0.18 to 0.48 % more than half at each
share, a missing code at 512 and two codes of offset at tt) came from the
bottom plates, which opened only 0.2 ns before the share switch and closed
again before it was off. The phase generator now skews them by 0.5 ns and
the share switch has half-size dummies (design failures, entry 27). At
ss_cold the pixel switches were nearly off near a 0.5 V signal level, and
CSS left the line 25 mV short; they are four times wider now (entry 28).
The typical row still misses by one to two codes low, and the first
conversion after the reset reads lowest (entry 29). The design failures
document gives the causes found so far and the attempts on each row, and
the corner records give the crossed corners (run X2), where the OTA phase
margin and the halving ratio fail. Only a `SIGNOFF PASS` from `signoff
run` signs the design off; a run that ends in `SIGNOFF OPEN` has every
miss listed in `signoff/pending`, with its reason.

### 1.2 Drawn integrator

The integrator is drawn in Magic from the kit's own device generators
(`layout/integrator.tcl`) and signed off in its own configuration,
`signoff/integrator.toml`, whose one row is the OTA's DC gain on the
extracted netlist. In runs R3, R6 and R7 that configuration ended in `SIGNOFF PASS`:
the kit's DRC deck is clean, netgen matches the layout to the schematic
(without its estimated wire loads), and the planted layout fault (one of
A's dummies left out) is caught by LVS. The column benches still simulate
the schematic integrator.

The following table gives the drawn block's figures.

| Figure | Value | Run |
|---|---|---|
| OTA DC gain, extracted, worst network | 90.10 dB at ff_hot (91.74 ss_hot, 95.72 tt, 96.89 ss_cold, 98.68 ff_cold) | R7 |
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
prints each code against its ideal code and its own wall time (661 s, 11 minutes, in run T12 on 8 cores with
two other simulations running). Continuous integration runs `.ci/run`, which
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

The column simulates at 130 to 160 s of one thread per simulated
microsecond at tt and reltol 1e-4. The transfer bench's conversions run at
reltol 1e-3, which about halves their CPU time with the same codes at tt
in a tolerance study (design failures, entry 25); a conversion transient
that stalls at 1e-3 is run again at 1e-4 in a folder of its own. Run R7
took 116 minutes (6939 s) on 8 cores against the 120 minutes that CI
allows and the 100 aimed at; for its last four minutes a `signoff sim` of
the start-up bench (run S3, below) shared the machine. Both
configurations ran side by side; the drawn integrator's ended after about
30 minutes. The CPU time of each bench in R7, summed over its ngspice
processes by a monitor that sampled every 10 s (so the short AC and
digital runs are under-counted), was as follows, with R6's beside it.

| Bench | R7 CPU time (minutes) | R6 |
|---|---|---|
| transfer (with the model's block runs) | 382.0 | 377.9, with 60 of reruns |
| halving | 184.6 | 143.7 |
| model | 83.1 | 86.9 |
| start-up | 79.3 (reltol 1e-4) | 36.4 (1e-3) |
| ota | 51.7 | 53.6 |
| ota on the drawn integrator | 28.3 | 26.6 |
| power | 7.6 | 8.8 |
| noise | 5.6 | 9.1 |
| buffer | under 0.1 | under 0.1 |
| logic and flow | about 3 (178 s for the flow, measured alone) | about 3 |
| all | 822 | 744 |

No transient stalled at reltol 1e-3 in R7. The column transients run
about a quarter slower than in R6 (the halving bench's 20 samples took
184.6 against 143.7 CPU minutes, and the transfer bench as much without
reruns as R6 with them). The likely cause, not measured on its own, is
the phase generator's skew and gap gates, now the kit's 0.5 ns delay
cells, whose slow internal edges the simulator follows at every phase
edge (design failures, entry 27). After R7 the
start-up bench went to reltol 1e-3 with 1 pF of pad capacitance on each
reference input, where without it the tt run had stalled at vrefp_in;
run S3, `signoff sim` of that bench at every corner (commit fa83548), read
1.285 to 1.286 us, as R7 at 1e-4, in about 10.5 CPU minutes a corner
against 15.9. That takes about 27 CPU minutes off, so the next CI should
take about 112 minutes; it has not been rehearsed whole.
