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

RESULTS_TABLE

Only a `SIGNOFF PASS` from `signoff run` signs the design off. A run that
ends in `SIGNOFF OPEN` has every miss listed in `signoff/pending`, with its
reason.

## 2. Getting started

The project needs these tools on the machine: `signoff` (the sign-off
command, which judges every row of the specification), xschem, ngspice 45
with its Icarus cosimulation (ivlng), Icarus Verilog, Python 3.11 and the
IHP SG13G2 PDK in `$PDK_ROOT`. Two commands set up the project and run the
main job:

```
make setup      # Python packages, leaf netlists and the sequencer
make signoff    # tests, then signoff run and the pending list
```

The test command alone is `make test`. Continuous integration runs
`.ci/run`, which does the same from a clean clone.

## 3. Make targets

The targets below drive the work. Each simulation target runs signoff's own
benches through `signoff sim`, so its figures are the ones signed off.

| Target | What it does |
|---|---|
| `make setup` | installs the pinned Python packages and builds everything |
| `make build` | netlists the xschem cells and compiles the sequencer for cosimulation |
| `make test` | runs the unit tests of the measurements and the trim routine |
| `make typical` | one column converts nine inputs across the range at tt and prints each code against its ideal code |
| `make trim SEED=7` | trims one mismatch sample at 27 C and 1.2 V and prints the chosen code and the residual offset |
| `make corners` | the transfer and block benches at every corner of their rows |
| `make mismatch SEEDS=20` | the offset and halving benches over that many mismatch samples |
| `make signoff` | tests, then the whole sign-off run |
| `make schematics` | rewrites the committed schematics from their cell scripts |

## 4. Repository

The layout follows one block per folder level.

| Folder | Contents |
|---|---|
| `cells/` | leaf cells: xschem schematics and the scripts that write them |
| `spice/` | the column with its sequencer, the macro with its row load, the pixel model |
| `rtl/` | the conversion sequencer and its cosimulation wrapper |
| `benches/` | the sign-off benches and their scripts |
| `esphal/` | measurements, the trim routine and the steered-transient driver |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults under `tests/faults/` |
| `doc/` | design review and design failures |
| `tools/` | the schematic writer used by the cell scripts |

## 5. Run time

RUN_TIME
