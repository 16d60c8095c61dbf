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
comes from the schematic (transistor-level netlists of the xschem cells,
with junction areas and estimated wire loads); no layout is drawn yet and
the model is not built yet. Run R2 is `.ci/run` in a clean clone of commit
fb37d74 with an empty HOME, started on 2026-12-20 at 13:30 on this
machine, with up to four other simulations sharing the cores in its first
35 minutes. The table gives the worst value over the row's corners or
samples.

| Row | Limit | Result | Where | Run | State |
|---|---|---|---|---|---|
| Transfer error, typical | at most 0.75 LSB | 2 LSB (640 reads 638, six centres one low) | tt | R2 | not met |
| Transfer error, every corner | at most 2 LSB | 177 LSB | ss_cold (73 ss_hot, 2 tt, 1 ff_cold, 0 ff_hot) | R2 | not met |
| Model agreement | at most 1 LSB | model not built | | | not built |
| OTA DC gain | at least 80 dB | 90.0 dB | ff_hot, worst of every network at rest and at VCM +/- 0.125 V | R2 | met |
| OTA phase margin | at least 60 deg | 59.89 deg | ff_hot (61.1 ff_cold) | R2 | not met |
| CMFB phase margin | at least 45 deg | 74.5 deg | ss_cold | R2 | met |
| Booster phase margin | at least 45 deg | 47.7 deg | ff_cold | R2 | met |
| Halving ratio | at most 0.1 % | 0.239 % | tt, worst of 20 samples (0.170 and 0.154 % on two more, the rest 0.04 to 0.09 %) | R2 | not met |
| Residual offset | at most 1.5 LSB | no figure: the bench runs outside CI | tt, 8 samples | | not met |
| Buffer phase margin | at least 45 deg | 45.72 deg | ff_cold | R2 | met |
| Start-up | at most 5 us | 1.161 us | tt, ff_cold and ff_hot (0.91 ss_hot, 0.79 ss_cold) | R2 | met |
| DNL, INL | 0.9 and 1.5 LSB | model not built | | | not built |
| Noise at 80 C | at most 1 LSB | 2.47 LSB | ff_hot (2.12 tt, 1.92 ss_hot), worst code 340 | R2, estimate from .noise | not met |
| Power | at most 1.1 mW | 0.917 mW | tt | R2 | met |
| Sequencer bench and flow | 0 failures, no violation, slack of 0 or more | not built | | | not built |

The OTA bench also prints the noise factor (2.15 to 2.21 at the corners)
and the output common-mode error, which reads up to 48 mV at ff_cold
against the 10 mV aimed at. The comparator's own bench (`make comparator`,
run on its branch at commit dc79d37) gave an offset sigma of 0.83 mV over
20 samples, trim steps of 0.19 to 0.27 mV near zero that move 4 to 5 % over
temperature, and a decision in 1.57 ns at ss_cold for a 0.1 LSB input.
The ff corners convert within one code, the slow corners do not settle
their dumps, and the tt transfer keeps a bow of up to 2 LSB; the design
failures document gives the causes found so far.

Only a `SIGNOFF PASS` from `signoff run` signs the design off. A run that
ends in `SIGNOFF OPEN` has every miss listed in `signoff/pending`, with its
reason.

## 2. Getting started

The project needs these tools on the machine: `signoff` (the sign-off
command, which judges every row of the specification), xschem, ngspice 45
with its Icarus cosimulation (ivlng), Icarus Verilog, Magic, netgen,
KLayout with its Python module, Python 3.11 and the IHP SG13G2 PDK in
`$PDK_ROOT`. Two commands set up the project and run its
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
| `layout/` | the integrator's Magic script and the helpers that finish and picture its GDS |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults under `tests/faults/` |
| `doc/` | design review, design failures, corner records and the layout picture |

## 5. Run time

The repaired column simulates at 130 to 160 s of one thread per simulated
microsecond at tt, about three times the first cut, because each of the
three repairs slowed the transient on its own (the design failures
document, entry 17). Run R2 took 97 minutes (5816 s) in all on 8 cores. Its CPU time per
bench, summed over the ngspice processes of each bench, was: transfer 421 minutes, halving 141, start-up 77, ota 39, power 10, noise 8, buffer under 1 (696 CPU-minutes in all; the monitor sampled every 10 s, so the short AC runs are under-counted). The
transfer bench sets the wall time: its trim (six conversions at 27 C) and
its three centre transients form a chain of about 17 us of transient at
every corner, and the five corners run side by side. The whole CI is
above the 45 minutes aimed at for the schematic, and the offset bench runs
outside it (`make mismatch`) for that reason. R2 ended in SIGNOFF FAIL only
because the pending list of its commit was the first cut's: it still held
the OTA gain row, now met, and lacked the OTA phase margin row; the next
commit lists exactly the 13 rows that R2 failed.
