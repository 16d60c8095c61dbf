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

The table gives the state of each row of the specification. Every figure
names the run that made it and comes from the schematic (transistor-level
netlists of the xschem cells, with junction areas and estimated wire loads)
unless it says otherwise. No layout is drawn yet, so no figure is extracted,
and the model is not built yet.

The run named R1 is `signoff run signoff/esphal.toml` in a clean clone of
commit 17a75cd with an empty HOME, with the offset bench of the next commit
copied in, started on 2026-12-19 at 23:47 on this machine. The table gives
the worst value over the row's corners or samples.

| Row | Limit | Result | Where | Run | State |
|---|---|---|---|---|---|
| Transfer error, typical | at most 0.75 LSB | 1 LSB (1008 reads 1009, eight codes exact) | tt | R1, schematic | not met |
| Transfer error, every corner | at most 2 LSB | 45 LSB | ss_cold (25 ss_hot, 8 ff_hot, 4 ff_cold, 1 tt) | R1, schematic | not met |
| Model agreement | at most 1 LSB | model not built | | | not built |
| OTA DC gain | at least 80 dB | 70.7 dB | ss_hot (74.9 at ff_cold) | R1, schematic | not met |
| OTA phase margin | at least 60 deg | 73.0 deg | ff_hot | R1, schematic | met |
| CMFB phase margin | at least 45 deg | 89.2 deg | ss_hot | R1, schematic | met |
| Booster phase margin | at least 45 deg | 64.3 deg | ss_cold | R1, schematic | met |
| Halving ratio | at most 0.1 % | 0.70 % | tt, worst of 20 samples (0.047 % without mismatch) | R1, schematic | not met |
| Residual offset | at most 1.5 LSB | no figure (drift beyond the search) | tt, 8 samples | R1, schematic | not met |
| Buffer phase margin | at least 45 deg | 45.7 deg | ff_cold | R1, schematic | met |
| Start-up | at most 5 us | 1.29 us | ff_hot (1.16 at tt) | R1, schematic | met |
| DNL, INL | 0.9 and 1.5 LSB | model not built | | | not built |
| Noise at 80 C | at most 1 LSB | bench not built | | | not built |
| Power | at most 1.1 mW | 0.756 mW | tt | R1, schematic | met |
| Sequencer bench and flow | 0 failures, no violation, slack of 0 or more | not built | | | not built |

The first cut converts at tt within one code. The misses have two causes,
which the design failures document gives in full: the OTA's DC gain of about 74 dB
leaves a summing-node error that B carries into the next share, and the
offset trimmed at 27 C moves with the corner because the CMFB holds the
output common mode only to a mirror-ratio error. A planted fault (the
reference buffer's output capacitor drawn at a tenth of its side) is caught
by the buffer phase margin row.

Only a `SIGNOFF PASS` from `signoff run` signs the design off. A run that
ends in `SIGNOFF OPEN` has every miss listed in `signoff/pending`, with its
reason.

## 2. Getting started

The project needs these tools on the machine: `signoff` (the sign-off
command, which judges every row of the specification), xschem, ngspice 45
with its Icarus cosimulation (ivlng), Icarus Verilog, Python 3.11 and the
IHP SG13G2 PDK in `$PDK_ROOT`. Two commands set up the project and run its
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
the whole configuration, and prints `signoff/pending`.

## 3. Make targets

The targets below drive the work. Each simulation target runs the
project's benches through `signoff sim`, so its figures are the ones
signed off.

| Target | What it does |
|---|---|
| `make setup` | installs the pinned Python packages and builds everything |
| `make build` | netlists the xschem cells and compiles the sequencer for cosimulation |
| `make test` | runs the unit tests |
| `make typical` | the transfer bench at tt, each code against its ideal code, with its wall time |
| `make trim SEED=7` | the production trim on one mismatch sample at 27 C and 1.2 V, then the residual offset in volts |
| `make corners` | the transfer and block benches at every corner of their rows |
| `make crossed` | each block's shortest bench at three crossed corners (`benches/crossed.toml`) |
| `make mismatch SEEDS=20` | the halving and transfer benches over that many samples, and the offset bench (`benches/extra.toml`) |
| `make null SEED=N` | five conversions after reset on one sample, with the summing-node error of every dump |
| `make comparator` | the comparator's own bench: offset, trim table, decision time, noise |
| `make signoff` | tests, then the whole sign-off run |

## 4. Repository

The layout follows one block per folder level.

| Folder | Contents |
|---|---|
| `cells/` | leaf cells: xschem schematics, the sources of every cell |
| `spice/` | the column with its sequencer, the macro with its row load, the pixel model |
| `rtl/` | the conversion sequencer and its cosimulation wrapper |
| `benches/` | the sign-off benches and their scripts, and two designing configurations (crossed corners, benches outside CI) |
| `esphal/` | measurements, the trim routine and the steered-transient driver |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults under `tests/faults/` |
| `doc/` | design review and design failures |

## 5. Run time

A transistor-level conversion of the macro (about 600 PSP devices, the
sequencer cosimulated) takes about 150 s of one thread at tt: the
steered-transient diagnostic runs of this session converted at 100 to 110 s
of CPU per microsecond of simulated time with no other load. The benches
therefore run their conversions back to back in one transient each, with one
reset and one discarded conversion per transient.

Run R1 took 84 minutes in all, 83 of them in the specification check, on
8 cores; other simulations shared the cores for its first half hour. The
transfer bench at ss_cold was the longest path, because every transfer run
holds two steered transients of about 20 conversions in all. That is well
above the 30 minutes aimed at, and the conversion count of the transfer and
offset benches is where time can be saved.
