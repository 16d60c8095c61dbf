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

The table gives the state of each row of the specification. Every figure
in it comes from the schematic (transistor-level netlists of the xschem
cells, with junction areas and estimated wire loads); the model is not
built yet. Run R3 is `.ci/run` in a clean clone of commit 515c099 with an
empty HOME, started on 2026-12-20 at 19:19 on this machine with no other
simulation running. The table gives the worst value over the row's corners
or samples. Run R4 is `signoff sim` of the ota bench alone at every
corner on commit 463fd2a, after a fix of that bench's operating point
(design failures, entry 24); R3 had read 73.6 dB at ss_cold there.

| Row | Limit | Result | Where | Run | State |
|---|---|---|---|---|---|
| Transfer error, typical | at most 0.75 LSB | 2 LSB (16 reads 18, 512 reads 514, 768 reads 770) | tt | R3 | not met |
| Transfer error, every corner | at most 2 LSB | 47 LSB | ss_cold (7 ss_hot, 2 at tt, ff_cold and ff_hot) | R3 | not met |
| Model agreement | at most 1 LSB | model not built | | | not built |
| OTA DC gain | at least 80 dB | 90.02 dB | ff_hot, worst of every network at rest and at VCM +/- 0.125 V | R4 | met |
| OTA phase margin | at least 60 deg | 59.82 deg | ff_hot, unity-gain sampling network | R3 | not met |
| CMFB phase margin | at least 45 deg | 71.35 deg | ss_cold | R3 | met |
| Booster phase margin | at least 45 deg | 45.44 deg | ff_cold | R3 | met |
| Halving ratio | at most 0.1 % | 0.446 % | tt, sample 19 (all 20 samples 0.23 to 0.45 %) | R3 | not met |
| Residual offset | at most 1.5 LSB | no figure: the bench runs outside CI | tt, 8 samples | | not met |
| Buffer phase margin | at least 45 deg | 45.72 deg | ff_cold | R3 | met |
| Start-up | at most 5 us | 1.286 us | every corner (1.285 to 1.286 us) | R3 | met |
| DNL, INL | 0.9 and 1.5 LSB | model not built | | | not built |
| Noise at 80 C | at most 1 LSB | 1.73 LSB | ff_hot (1.51 to 1.73 over the three 80 C corners), an estimate from .noise | R3 | not met |
| Power | at most 1.1 mW | 0.919 mW | tt | R3 | met |
| Sequencer bench and flow | 0 failures, no violation, slack of 0 or more | not built | | | not built |

The slow corners improved most: the switches that pass the common mode
were too weak at 1.08 V, and after widening them the end-point gain at
ss_cold reads 0.977 (0.894 in run R2) and the worst corner error fell from
177 to 47 LSB, which is still far outside the row. The halving ratio
carries a systematic error of about +0.24 % a step in every sample, and
the summing-node error of samples 2 to 5 reads 136 to 153 uV. The design
failures document gives the causes found so far and the attempts on each
row, and the corner records give the crossed corners (run X2), where the
same two rows, the OTA phase margin and the halving ratio, fail. Only a `SIGNOFF PASS` from `signoff run` signs the design off; a run
that ends in `SIGNOFF OPEN` has every miss listed in `signoff/pending`,
with its reason.

### 1.2 Drawn integrator

The integrator is drawn in Magic from the kit's own device generators
(`layout/integrator.tcl`) and signed off in its own configuration,
`signoff/integrator.toml`, whose one row is the OTA's DC gain on the
extracted netlist. In run R3 that configuration ended in `SIGNOFF PASS`:
the kit's DRC deck is clean, netgen matches the layout to the schematic
(without its estimated wire loads), and the planted layout fault (one of
A's dummies left out) is caught by LVS. The column benches still simulate
the schematic integrator.

The following table gives the drawn block's figures.

| Figure | Value | Run |
|---|---|---|
| OTA DC gain, extracted, worst network | 90.10 dB at ff_hot (91.73 ss_hot, 95.74 tt, 96.95 ss_cold, 98.68 ff_cold) | R3 |
| Size | 350.2 um by 840.4 um (0.294 mm2) | R3 |
| Extracted wiring capacitance | 5.78 pF in all | R3 |
| A and B top-plate parasitics | 111.3 and 111.1 fF (p half), 111.7 and 111.6 fF (n half), matched within 0.16 fF | `make extract` at 515c099 |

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
trim at 27 C and the end points side by side, then the nine centres in
three transients side by side, and it prints each code against its ideal
code and its own wall time (about 50 minutes on this machine with other
runs sharing the cores). Continuous integration runs `.ci/run`, which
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

The repaired column simulates at 130 to 160 s of one thread per
simulated microsecond at tt, about three times the first cut, because each
of the three repairs of the first review slowed the transient on its own
(the design failures document, entry 17). Run R3 took 91 minutes
(5442 s) in all on 8 cores with no other simulation on the machine, where
45 minutes are aimed at for the schematic. Both configurations ran side
by side; the drawn integrator's finished within its first 15 minutes.
The CPU time of each bench, summed over its ngspice processes by a
monitor that sampled every 10 s (so the short AC runs are under-counted),
was as follows.

| Bench | CPU time (minutes) |
|---|---|
| transfer | 414.5 |
| halving | 131.0 |
| start-up | 64.9 |
| ota | 36.3 |
| ota on the drawn integrator | 20.9 |
| power | 7.4 |
| noise | 6.9 |
| buffer | 0.2 |
| all | 682.0 |

The transfer bench sets the wall time: its trim (six conversions at 27 C)
and its three centre transients form a chain of about 17 us of transient
at every corner, and the five corners run side by side, so the ss_cold
chain ends last. The offset bench runs outside CI (`make mismatch`) for
the same reason. R3 ended in `SIGNOFF FAIL` on the column only because the
OTA gain row failed at ss_cold without a pending row. That reading came
from an unsettled operating point of the ota bench, which was fixed after
R3 and rerun at every corner (R4), but the whole CI was not run again.
