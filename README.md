# ORCA-KEYER

ORCA-KEYER is a 4.00 GHz on-off keyer for a time-hopping pulse-position (TH-PPM) UWB
transmitter: a hard macro on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C), built
from sg13_lv MOS, rppd resistors and cap_cmim capacitors. An always-on cross-coupled
LC oscillator with a 4-bit MIM trim bank feeds a common-source buffer; a T-type MOS
attenuator, driven by a differential-pair control driver, makes the carrier's
envelope follow a Gaussian control pulse; an off-core L-match drives a 50 ohm port.
A production trim (Python) sets the carrier to 4.00 GHz.

This release builds every row and part of the specification: the core is drawn (the
oscillator core, the trim bank, the control driver and the attenuator are KLayout Python
scripts from the kit's PCells, DRC clean and LVS matched) and every whole-macro bench
simulates their extraction (capacitance only); the buffer stays schematic. The
attenuator's series gates are referenced to the devices' own threshold by a
replica-biased offset generator, which closes the static linearity at every corner. The
host's supply reaches the macro through a stated package model; the macro's 44 pF of
decoupling is damped (the supply's impedance peaks under 10 ohm), and the tank's centre
tap sits on the macro's VDD behind the package. A real-number SystemVerilog model
(model/orca_keyer.sv), fed at each corner by block simulations, agrees with the
transistor macro and carries the long pulse-train and trim sweeps. The datasheet is
doc/datasheet.md. The whole sign-off runs in about 11 minutes on 8 cores
(doc/ci_time.md). Three of the project's own rows and two parts of the design review's
linearity repair stay open, each held out of reach by analysis and three recorded
attempts (`signoff/pending`, with their best figures).

## Block diagram

```
  VDD ─┬─ Ltank/2 ─ LP ─┬──────────┬─────────────┐
       └─ Ltank/2 ─ LN ─┤ osc_core │ trim_bank   │  LP ─► buffer ─► RFIN ─► atten ─► RFO ─► L-match ─► 50 ohm port
                        │ (x-pair, │ TRIM[3:0]   │                           ▲   ▲   │
  IREF ────────────────►│ tail)    │             │                     VC ───┘   └ VS └─ VRF (match's shunt L returns here)
                        └─ NBIAS ──┴─► buffer, ctl_driver          ctl_driver ◄── CTLP, CTLN
  off-core: tank inductor, L-match, port (top/offcore.spice)     blocks: cells/*.spice     macro: top/orca_keyer.spice
```

Ports: VDD, VSS; IREF (100 uA from the host); CTLP, CTLN (complementary Gaussian
pulses, sigma 0.4 ns, each from 50 ohm, levels 0 V off and 0.62 V on); TRIM0..3 (CMOS,
code 8 = mid-code); LP, LN (tank inductor, 3.0 nH differential, Q 10, centre tap to
VDD); RFO (to the L-match: 3.0 nH shunt to VRF with Q 10, 1.2 pF series with Q 50);
VRF (the RF path's reference, 0 V DC, made and decoupled inside the attenuator).

## Results

From `bash .ci/run` in a fresh clone with an empty HOME, 2026-12-25, commit 4e72acd
(671 s on 8 cores): `signoff run` on signoff/orca_keyer.toml (the lock's five corners)
and signoff/crossings.toml (the rows whose worst figure lies at ss_bcs or ff_wcs), with
osc_core, trim_bank, ctl_driver and atten extracted from their layouts and the buffer
schematic. Every row at every corner, and what each figure was simulated on:
doc/datasheet.md; the seconds of every bench: doc/ci_time.md.

| row (specification) | limit | worst figure (corner) | state |
|---|---|---|---|
| Main function: TH-PPM keying, 3 bursts | 3 at every corner | 3 | met |
| Start-up | at most 20 ns | 5.23 ns (ss_cold) | met |
| Carrier error after trim (27 C) | at most 0.75% | 0.382% (tt) | met |
| Carrier error after trim, 10 mismatch samples (tt) | at most 0.75% | 0.438% (sample 6) | met |
| Untrimmed carrier error (code 8, 27 C) | reported | -1.441% (ff_hot) | reported |
| On-state amplitude, ss_hot | at least 100 mV | 122.7 mV (110.5 mV at ss_bcs, own row) | met |
| Off-state carrier below on | at least 30 dB | 39.52 dB (ff_hot) | met |
| Static envelope linearity | at most 10% FS | 6.68% (tt) (at the levels inside the window; its top end is not read) | met |
| Output S11, 3.75 to 4.25 GHz, running | at most -10 dB | -14.45 dB (ff_cold) | met |
| Envelope rise 10-90%, ss_cold | at most 500 ps | 384.1 ps | met |
| On-state supply power, tt | at most 16 mW | 15.36 mW | met |
| Carrier drift after a 27 C trim (stretch) | at most 1% | 0.0622% (ss_hot, 85 C) | met |
| Model against transistors, on-state amplitude | within 1 dB | 0.112 dB (ss_cold) | met |
| Driver loop phase margin | at least 45 deg | 52.41 deg (ff_wcs) | met |
| Driver start-up | at most 20 ns | 12.67 ns (ss_bcs) | met |
| Supply impedance peak, 10 MHz to 5 GHz (own row) | at most 10 ohm | 8.37 ohm (ss_bcs) | met |
| Device stress over ramp, start-up and keying (own rows) | at most 1650 mV | 1430 mV VDS (ff_hot) | met |

Verdicts: SIGNOFF OPEN on orca_keyer (all that failed is on the pending list: the
control driver's rows vc_tracking, driver_sum and driver_tau), SIGNOFF PASS on
crossings and on the four drawn blocks; the three planted faults caught. Open items,
each with its best figure: `signoff/pending` (CI prints it).

Layouts: ![osc_core](doc/plots/layout_osc_core.png) ![trim_bank](doc/plots/layout_trim_bank.png)
![ctl_driver](doc/plots/layout_ctl_driver.png) ![atten](doc/plots/layout_atten.png)

The design's own rows, the review findings and the test or run that covers each, and
the crossings run outside CI, are in `doc/review.md`; each design failure met, with
cause and fix, in `doc/failures.md`; the attenuator's derived relation and its
threshold-referenced gates in `doc/atten.md`; the datasheet in `doc/datasheet.md`.

## Tools this project needs

- **`signoff`**, the sign-off command of this machine: it runs the benches at the
  corners and holds each figure to the specification. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
  on the pending list (`signoff/pending`), which is the state of this release.
- ngspice (45, with the IHP SG13G2 models compiled for it: OSDI PSP 103) and the kit
  under `$PDK_ROOT/ihp-sg13g2`.
- KLayout (the `klayout` command, for the layout scripts) and Python 3 with numpy,
  pytest, matplotlib and the klayout module (`.ci/run` installs the Python packages).
- Icarus Verilog (`iverilog`, `vvp`; 13, with -g2012) for the real-number model
  (model/orca_keyer.sv), which the model bench and the model's tests run.

## Commands

On a fresh machine with the tools above, from the project's root:

- The main job, the whole macro keying a 3-pulse TH-PPM train at tt, printing the
  burst count and drawing the port waveform and its envelope into
  `doc/plots/keying_tt.png`:

      make keying

- The tests, as CI runs them (the product-code and layout-tool tests, then the GDS and
  extraction builds, then the whole sign-off run on every configuration in signoff/):

      make check

  `bash .ci/run` does the same after installing what it uses, and prints the pending
  list.

Other targets: `make test` (pytest only), `make gds` (the four drawn blocks' GDS in
build/gds, from layout/*.py), `make pex` (their extraction for simulation: `signoff
extract` through layout/extract.toml, then layout/pex_merge.py merges each MOS's
fingers), `make trim-table` (remakes the committed frequency-per-code ratio table
`orca/trim_table.csv` on the macro at tt), `make crossings` (the crossings outside CI,
logs in build/crossings), `make crossings-all` (every bench of the main configuration
at ss_bcs and ff_wcs, then benches/crossings_worst.py names the rows worst there against
the last `make signoff`), `make ci-time RUN=... CORES=... WALL=...` (doc/ci_time.md's
tables from the last sign-off run), `make layout-png` (the layout pictures in doc/plots),
`make signoff` (every configuration in signoff/), `make model-tb` (the model in Icarus
on a Gaussian pulse from a parameter file), `make model-params` (the model bench at
each corner, its parameter files in build/model), `make model-train` (a 1024-pulse
TH-PPM train on the model at each corner: spectrum, -10 dB bandwidth and burst shape,
doc/model_train.md and doc/plots/model_train.png), `make model-trim-sweep` (the
production trim on the model at every code and corner, doc/model_trim_sweep.md).

![keying at tt](doc/plots/keying_tt.png)

## Layout of the project

```
cells/      one leaf block a file: osc_core trim_bank buffer ctl_driver atten (hand-written SPICE)
layout/     one KLayout script a drawn block (osc_core trim_bank ctl_driver atten), draw.py
            (drawing primitives), rules.py (LU.b, wide-metal spacing), pex_merge.py,
            extract.toml, png.py; the GDS is built by make, never committed
top/        orca_keyer.spice (the macro), offcore.spice (tank inductor, L-match)
benches/    plain ngspice decks, their post scripts, the trim and model command benches,
            host.inc (the host: package model, supply ramp, trim pins, kick), crossings.sh,
            crossings.toml and crossings_worst.py (outside CI)
model/      orca_keyer.sv (real-number SystemVerilog model), tb_orca_keyer.sv (its
            testbench), sweeps.py (the pulse-train and trim sweeps on the model)
orca/       measure.py (frequency, amplitude, envelope, bursts, rise, linearity, S11, power),
            trim.py (production trim), trim_table.csv (generated), atten_relation.py
signoff/    orca_keyer.toml (kind models, the lock's five corners), crossings.toml (kind
            models, the rows worst at ss_bcs or ff_wcs), orca_keyer.blocks.toml and
            crossings.corners.toml (included by both), orca_keyer.limits.toml (unchanged
            copy of the locked limits), osc_core/trim_bank/ctl_driver/atten.toml (kind
            analog), pending
tests/      pytest for the product code and the layout tools; tests/cases (inputs written
            here), tests/faults (planted faults), known_misses.txt
doc/        datasheet.md (with its generators datasheet_table.py, plot_datasheet.py,
            plot_supply_z.py), ci_time.md (with its generator ci_time.py), review.md,
            failures.md, atten.md, design_review.rst, model_train.md,
            model_trim_sweep.md, plots/
```
