# ORCA-KEYER

ORCA-KEYER is a 4.00 GHz on-off keyer for a time-hopping pulse-position (TH-PPM) UWB
transmitter: a hard macro on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C), built
from sg13_lv MOS, rppd resistors and cap_cmim capacitors. An always-on cross-coupled
LC oscillator with a 4-bit MIM trim bank feeds a common-source buffer; a T-type MOS
attenuator, driven by a differential-pair control driver, makes the carrier's
envelope follow a Gaussian control pulse; an off-core L-match drives a 50 ohm port.
A production trim (Python) sets the carrier to 4.00 GHz.

This release builds every row and part of the specification: the core is drawn (the oscillator core,
the trim bank, the control driver and the attenuator are KLayout Python scripts from the
kit's PCells, DRC clean and LVS matched) and every whole-macro bench simulates their
extraction (capacitance only); the buffer stays schematic. The attenuator's series gates
are referenced to the devices' own threshold by a replica-biased offset generator, which
closes the static linearity at every corner. The host's supply reaches the macro through
a stated package model, and the macro carries 44 pF of its own decoupling. A real-number
SystemVerilog model (model/orca_keyer.sv), fed at each corner by block simulations,
agrees with the transistor macro, and carries the long pulse-train and trim sweeps. The
datasheet is doc/datasheet.md. Three of the project's own rows and two parts of the
design review's linearity repair stay open, each held out of reach by analysis and three
recorded attempts (`signoff/pending`, with their best figures).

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

From the run `bash .ci/run` of 2026-12-24 in a fresh clone (commit 4f8b38d; later commits
changed the Makefile's KLayout temporary folder, after that run's planted driver fault
failed to build when two faults' layout builds collided, and docs): `signoff run` on
signoff/orca_keyer.toml with **osc_core, trim_bank, ctl_driver and atten extracted**
from their layouts (Magic, capacitance only, each MOS's fingers merged by
layout/pex_merge.py) and the buffer **schematic**, the host's supply through the
package model; corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-20 C), ff_hot (1.32 V, 85 C), ff_cold (1.32 V, -20 C) and the two crossings of
passives against transistors kept as corners, ss_bcs (slow MOS, fast passives, 1.08 V,
85 C) and ff_wcs (fast MOS, slow passives, 1.32 V, -20 C). signoff words every row "on
the schematic" while its last line names only the buffer as schematic: the drawn blocks
were simulated extracted. Every row at every corner: doc/datasheet.md (generated from
that run). The schematic figures of each block are in its cell's header and in
doc/review.md.

| row (specification) | limit | extracted, worst corner | range over the seven corners | state |
|---|---|---|---|---|
| Main function: TH-PPM keying, 3 bursts | 3 at tt; 3 at every corner | 3 | 3 at all seven | met |
| Start-up | at most 20 ns | 4.82 ns ss_bcs | 2.27 to 4.82 ns | met |
| Carrier error after trim (27 C) | at most 0.75% | 0.381% tt | 0.179 to 0.381% (tt, ss_hot, ff_hot) | met |
| Carrier error after trim, 10 mismatch samples (tt) | at most 0.75% | 0.443% (sample 6) | 0.213 to 0.443% | met |
| Untrimmed carrier error (code 8, 27 C) | reported | -1.455% ff_hot | -1.455 to -1.209% | reported |
| On-state amplitude, ss_hot | at least 100 mV | 123.0 mV | 110.5 mV at ss_bcs (own row, design review D7) | met |
| Off-state carrier below on | at least 30 dB | 39.9 dB ff_hot | 39.9 to 48.3 dB | met |
| Static envelope linearity | at most 10% FS | 6.66% tt | 3.86 to 6.66% | met |
| Output S11, 3.75 to 4.25 GHz, running | at most -10 dB | -13.7 dB ff_cold | -23.7 to -13.7 dB | met |
| Envelope rise 10-90%, ss_cold | at most 500 ps | 379.6 ps (the carrier's own rise, design review D8) | | met |
| On-state supply power, tt | at most 16 mW | 15.41 mW | | met |
| Carrier drift after a 27 C trim (stretch) | at most 1% | 0.068% ss_hot at 85 C | 0.011 to 0.068% | met |
| Model against transistors, on-state amplitude | within 1 dB | 0.078 dB ss_cold | 0.004 to 0.078 dB | met |
| Driver loop phase margin | at least 45 deg | 52.4 deg ff_wcs | 52.4 to 70.1 deg | met |
| Driver start-up | at most 20 ns | 12.67 ns ss_bcs | 7.01 to 12.67 ns | met |

Every row of the specification is met. The rows still open, each held out of reach by
analysis and three or more recorded attempts, with their best figures, are listed in
`signoff/pending` (CI prints it): three of the project's own rows on the control driver
(VC against the control Gaussian 12.7 to 15.1% of the swing against 5%; VC + VS 5.6 to
8.1% of Vm against 2%; tau on VC 247.6 ps at ss_cold against 130 ps) and two parts of
the design review's linearity repair (the shunt gate's own threshold reference, not
built; an off series device off at the RF trough, missed by 23 to 119 mV). The
attenuator's own rows hold: gate-network loop phase margin at least 52.5 deg (ff_hot
has no unity-gain crossing: its gain stays 54 dB under unity), settling at most 16.0 ns
(limit 20), the series gate's keyer-off offset -135.9 to -87.1 mV over ten mismatch
samples at ss_hot; the trim bank's largest step 1.137% (ss_cold, limit 1.2%).

The model (model/orca_keyer.sv, Icarus) on pulse trains and the trim sweep, at the seven
corners: doc/model_train.md (a 1024-pulse TH-PPM train: -10 dB bandwidth 1.30 to
1.44 GHz against the control Gaussian's 1.21 GHz, what the driver's squaring costs)
and doc/model_trim_sweep.md (trimmed error 0.06 to 0.36% at every corner). Model
figures, not transistor figures.

The drawn core, each in its own configuration (kind analog: the kit's DRC, LVS,
extraction and a row on the block alone, at tt, ss_hot, ff_cold), all **SIGNOFF PASS**
in that run: osc_core, trim_bank (with the planted trim-bit fault caught on its bank
bench), ctl_driver, atten (26173 um2). The project's own LU.b and wide-metal spacing
measurement (layout/rules.py) finds no break in any of the four. In the macro's
configuration the planted layout fault (the trim bank's ties left out) was caught and
the planted driver fault's build failed (the collision above, since mended); that run
therefore ended SIGNOFF FAIL on the faults check alone. The CI run after the mend
(`bash .ci/run` in a fresh clone at commit 8bdb6b3, 2691 s, 45 min on 8 cores; aim 30
min: the two crossing corners and the model bench added about a third) read the same
figure for every row at every corner (values compared line by line), caught all three
planted faults (the layout fault and the driver's VREF divider in the macro's
configuration, the trim bit built from two units in the trim bank's), and ended
`SIGNOFF OPEN` on orca_keyer (everything that failed is on the pending list) and
`SIGNOFF PASS` on the four drawn blocks; CI passed.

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
logs in build/crossings), `make layout-png` (the layout pictures in doc/plots),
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
            host.inc (the host: package model, trim pins, kick), crossings.sh
model/      orca_keyer.sv (real-number SystemVerilog model), tb_orca_keyer.sv (its
            testbench), sweeps.py (the pulse-train and trim sweeps on the model)
orca/       measure.py (frequency, amplitude, envelope, bursts, rise, linearity, S11, power),
            trim.py (production trim), trim_table.csv (generated), atten_relation.py
signoff/    orca_keyer.toml (kind models), orca_keyer.limits.toml (unchanged copy of the locked
            limits), osc_core/trim_bank/ctl_driver/atten.toml (kind analog), pending
tests/      pytest for the product code and the layout tools; tests/cases (inputs written
            here), tests/faults (planted faults), known_misses.txt
doc/        datasheet.md (with its generators datasheet_table.py, plot_datasheet.py),
            review.md, failures.md, atten.md, design_review.rst, model_train.md,
            model_trim_sweep.md, plots/
```
