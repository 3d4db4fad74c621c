# ORCA-KEYER

ORCA-KEYER is a 4.00 GHz on-off keyer for a time-hopping pulse-position (TH-PPM) UWB
transmitter: a hard macro on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C), built
from sg13_lv MOS, rppd resistors and cap_cmim capacitors. An always-on cross-coupled
LC oscillator with a 4-bit MIM trim bank feeds a common-source buffer; a T-type MOS
attenuator, driven by a differential-pair control driver, makes the carrier's
envelope follow a Gaussian control pulse; an off-core L-match drives a 50 ohm port.
A production trim (Python) sets the carrier to 4.00 GHz.

This release has the core drawn: the oscillator core, the trim bank, the control
driver and the attenuator are KLayout Python scripts from the kit's PCells, DRC clean
and LVS matched, and every whole-macro bench simulates their extraction (capacitance
only); the buffer stays schematic. The attenuator's series gates are referenced to
the devices' own threshold by a replica-biased offset generator, which closes the
static linearity at every corner. The real-number model, the circuit faults, the
measurement repairs, the supply model and the datasheet are the next step, listed in
`signoff/pending` with every row not met.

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

From the run `bash .ci/run` of 2026-12-24 in a fresh clone (commit 0f642de; the cells and
benches of this commit are the same, later commits changed comments, docs and the
pending list): `signoff run` on signoff/orca_keyer.toml with **osc_core, trim_bank,
ctl_driver and atten extracted** from their layouts (Magic, capacitance only, each MOS's
fingers merged by layout/pex_merge.py) and the buffer **schematic**; corners tt (1.2 V,
27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C), ff_cold
(1.32 V, -20 C). signoff's table words every row "on the schematic" while its last line
names only the buffer as schematic: the drawn blocks were simulated extracted. The
schematic figures beside them are from the runs named in doc/review.md and in each
cell's header (the previous release's all-schematic figures are in its README).

| row (specification) | limit | extracted, worst corner | range over corners | state |
|---|---|---|---|---|
| Main function: TH-PPM keying, 3 bursts | 3 at tt; 3 at every corner | 3 | 3 at all five | met |
| Start-up | at most 20 ns | 6.00 ns ss_cold | 2.57 to 6.00 ns | met |
| Carrier error after trim (27 C) | at most 0.75% | 0.339% tt | 0.191 to 0.339% (tt, ss_hot, ff_hot) | met |
| Carrier error after trim, 10 mismatch samples | at most 0.75% | 0.482% (tt, sample 3) | 0.004 to 0.482% | met |
| Untrimmed carrier error (code 8, 27 C) | reported | -1.27% tt | -1.46 to -1.22% | reported |
| On-state amplitude, ss_hot | at least 100 mV | 122.5 mV | | met |
| Off-state carrier below on | at least 30 dB | 36.8 dB ff_cold | 36.8 to 48.6 dB; 35.9 dB worst of 10 mismatch samples (ff_hot) | met |
| Static envelope linearity | at most 10% FS | 6.0% ff_hot | 4.3 to 6.0%; 7.3% worst of 10 mismatch samples (ss_hot) | met (was 13.9% in the previous release) |
| Output S11, 3.75 to 4.25 GHz, running | at most -10 dB | -13.8 dB ff_cold | -24.4 to -13.8 dB | met |
| Envelope rise 10-90%, ss_cold | at most 500 ps | 368.6 ps | | met |
| On-state supply power, tt | at most 16 mW | 15.42 mW | | met |
| Carrier drift after a 27 C trim (stretch) | at most 1% | 0.065% ss_hot at 85 C | 0.013 to 0.065% | met |
| Model against transistors | within 1 dB | model not built | | **pending** |
| Driver loop phase margin | at least 45 deg | 50.5 deg ss_cold | 50.5 to 62.9 deg | met |
| Driver start-up | at most 20 ns | 8.81 ns ss_hot | 5.64 to 8.81 ns | met |

The project's own rows missed, all in `signoff/pending` with their reasons: the
driver's VC + VS constancy (5.3 to 6.7% against 2%), its tau on VC (222 ps at ss_cold
against 130), VC tracking of the Gaussian (13.4 to 14.8% against 5), the trim bank's
largest step (1.212% at ss_cold against 1.2), and the attenuator's gate-network loop
settling (30.5 ns at ff_cold against 20). The stress rows hold (largest |VGS| 1443 mV,
|VGD| 1335 mV, |VDS| 1470 mV), and so do the osc rows (loop gain at code 15 at least
3.18, amplitude 406 to 457 mV), VL and the tail (met, also over 10 mismatch samples).

The drawn core, each in its own configuration (kind analog: the kit's DRC, LVS,
extraction and a row on the block alone, at tt, ss_hot, ff_cold), all **SIGNOFF PASS**
in that run: osc_core 1402 um2, trim_bank 5076 um2, ctl_driver 9467 um2, atten 24167 um2.
The project's own LU.b and wide-metal spacing measurement (layout/rules.py, the rules
bench) finds no break in any of the four; the planted layout fault (trim bank's ties
left out) is caught. The whole sign-off took 44 min in that run, on 8 cores shared with
other simulations (the aim is 30 min; the extraction and the unit-by-unit trim bank
made the transients slower).

The run ends `SIGNOFF OPEN` only once every failure is on the pending list: that run
ended FAIL on the two rows first seen there (trim_step, atten_bias_loop_settle), which
were then listed; the configuration was not run in full again after that.

Layouts: ![osc_core](doc/plots/layout_osc_core.png) ![trim_bank](doc/plots/layout_trim_bank.png)
![ctl_driver](doc/plots/layout_ctl_driver.png) ![atten](doc/plots/layout_atten.png)

The design's own rows, the review findings and the test or run that covers each, and
the crossings run outside CI, are in `doc/review.md`; each design failure met, with
cause and fix, in `doc/failures.md`; the attenuator's derived relation and its
threshold-referenced gates in `doc/atten.md`.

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
