# ORCA-KEYER

ORCA-KEYER is a 4.00 GHz on-off keyer for a time-hopping pulse-position (TH-PPM) UWB
transmitter: a hard macro on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C), built
from sg13_lv MOS, rppd resistors and cap_cmim capacitors. An always-on cross-coupled
LC oscillator with a 4-bit MIM trim bank feeds a common-source buffer; a T-type MOS
attenuator, driven by a differential-pair control driver, makes the carrier's
envelope follow a Gaussian control pulse; an off-core L-match drives a 50 ohm port.
A production trim (Python) sets the carrier to 4.00 GHz.

This release is the first circuit that runs: every block is a first cut of hand-sized
transistors (schematic, with estimated wire loads), the whole macro keys a TH-PPM
train at every corner, and every row of the specification has its bench. Nothing is
drawn yet; the model, the layout, the planted faults and the datasheet are later
steps, listed in `signoff/pending`.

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

From the run `signoff run signoff/orca_keyer.toml` of 2026-12-24 (the configuration and
cells of this commit), **schematic** (transistors with estimated wire loads, no
layout), corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C),
ff_hot (1.32 V, 85 C), ff_cold (1.32 V, -20 C). Worst corner first where a row holds
at several.

| row (specification) | limit | figure, worst corner first | bench | state |
|---|---|---|---|---|
| Main function: TH-PPM keying, 3 bursts | 3 at tt; 3 at every corner | 3 bursts at all five corners | keying | met |
| Start-up | at most 20 ns | 5.50 ns ss_cold, 4.47 ss_hot, 3.14 tt, 2.73 ff_hot, 2.35 ff_cold | startup | met |
| Carrier error after trim (27 C) | at most 0.75% | 0.386% ss_hot, 0.386% tt, 0.385% ff_hot (codes 7, 7, 6) | trim | met |
| Carrier error after trim, 10 mismatch samples (tt, 27 C) | at most 0.75% | 0.475% worst sample (0.036 to 0.475%) | trim | met |
| Untrimmed carrier error (code 8, 27 C) | reported | -1.30% ss_hot, -1.20% ff_hot, -1.19% tt | trim | reported |
| On-state amplitude, ss_hot | at least 100 mV | 113.2 mV | amp | met |
| Off-state carrier below on | at least 30 dB | 35.2 dB ff_hot, 50.3 to 52.4 dB elsewhere | amp | met |
| Static envelope linearity | at most 10% FS | 13.89% ss_cold, 11.91 ss_hot, 11.78 ff_hot, 10.51 ff_cold, 9.04 tt | lin | **missed** (pending) |
| Output S11, 3.75 to 4.25 GHz, running | at most -10 dB | -16.0 dB ff_cold, -19.4 ff_hot, -20.0 tt, -22.7 ss_cold, -26.8 ss_hot | s11 | met |
| Envelope rise 10-90%, ss_cold | at most 500 ps | 327.5 ps (284.5 ps with the detector's share taken out) | rise | met |
| On-state supply power, tt | at most 16 mW | 14.43 mW | power | met |
| Carrier drift after a 27 C trim (stretch) | at most 1% | 0.100% ss_hot at 85 C (0.0002 to 0.100%) | drift | met |
| Model against transistors | within 1 dB | model not built | model | **pending** |

The S11 figure is read from 8 of the 11 probe tones: the tones within 75 MHz of the
running carrier (3.94 to 3.95 GHz) are not measured; the rest-point .ac over the
whole band, a design aid, reads -15.9 dB at ff_cold and -18.3 to -26.5 dB elsewhere.
The run ends `SIGNOFF OPEN`: everything that failed is in `signoff/pending`.

The design's own rows (device stress, driver levels, oscillator loop gain and
amplitude, trim-bank steps, attenuator block) and every figure the benches print are
in `docs/review.md`. The design review's findings and the test or run that covers
each are in `docs/review.md`; the second review's cases in `doc/design_review.rst`;
each design failure met, with cause and fix, in `docs/failures.md`; the attenuator's
derived relation Vo(Vctrl) in `docs/atten.md`.

## Tools this project needs

- **`signoff`**, the sign-off command of this machine: it runs the benches at the
  corners and holds each figure to the specification. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
  on the pending list (`signoff/pending`), which is the state of this release.
- ngspice (45, with the IHP SG13G2 models compiled for it: OSDI PSP 103) and the kit
  under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, pytest and matplotlib (`.ci/run` installs them).

## Commands

On a fresh machine with the tools above, from the project's root:

- The main job, the whole macro keying a 3-pulse TH-PPM train at tt, printing the
  burst count and drawing the port waveform and its envelope into
  `docs/plots/keying_tt.png`:

      make keying

- The tests, as CI runs them (the product-code tests, then the whole sign-off run):

      make check

  `bash .ci/run` does the same after installing what it uses, and prints the pending
  list.

Other targets: `make test` (pytest only), `make trim-table` (remakes the committed
frequency-per-code ratio table `orca/trim_table.csv` on the transistor macro at tt),
`make signoff`.

![keying at tt](docs/plots/keying_tt.png)

## Layout of the project

```
cells/      one leaf block a file: osc_core trim_bank buffer ctl_driver atten (hand-written SPICE)
top/        orca_keyer.spice (the macro), offcore.spice (tank inductor, L-match)
benches/    plain ngspice decks, their post scripts, the trim command benches
orca/       measure.py (frequency, amplitude, envelope, bursts, rise, linearity, S11, power),
            trim.py (production trim), trim_table.csv (generated), atten_relation.py
signoff/    orca_keyer.toml, orca_keyer.limits.toml (unchanged copy of the locked limits), pending
tests/      pytest for the product code; tests/cases (inputs written here), known_misses.txt
docs/       review.md, failures.md, atten.md, plots/;  doc/design_review.rst
```
