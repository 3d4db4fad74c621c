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

RESULTS_SECTION

## Tools this project needs

- **`signoff`**, the sign-off command of this machine: it runs the benches at the
  corners and holds each figure to the specification. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
  on the pending list (`signoff/pending`), which is the state of this release.
- ngspice (45, with the IHP SG13G2 models compiled for it: OSDI PSP 103) and the kit
  under `$PDK_ROOT/ihp-sg13g2`.
- KLayout (the `klayout` command, for the layout scripts) and Python 3 with numpy,
  pytest, matplotlib and the klayout module (`.ci/run` installs the Python packages).

## Commands

On a fresh machine with the tools above, from the project's root:

- The main job, the whole macro keying a 3-pulse TH-PPM train at tt, printing the
  burst count and drawing the port waveform and its envelope into
  `docs/plots/keying_tt.png`:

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
logs in build/crossings), `make layout-png` (the layout pictures in docs/plots),
`make signoff` (every configuration in signoff/).

![keying at tt](docs/plots/keying_tt.png)

## Layout of the project

```
cells/      one leaf block a file: osc_core trim_bank buffer ctl_driver atten (hand-written SPICE)
layout/     one KLayout script a drawn block (osc_core trim_bank ctl_driver atten), draw.py
            (drawing primitives), rules.py (LU.b, wide-metal spacing), pex_merge.py,
            extract.toml, png.py; the GDS is built by make, never committed
top/        orca_keyer.spice (the macro), offcore.spice (tank inductor, L-match)
benches/    plain ngspice decks, their post scripts, the trim command benches
orca/       measure.py (frequency, amplitude, envelope, bursts, rise, linearity, S11, power),
            trim.py (production trim), trim_table.csv (generated), atten_relation.py
signoff/    orca_keyer.toml (kind models), orca_keyer.limits.toml (unchanged copy of the locked
            limits), osc_core/trim_bank/ctl_driver/atten.toml (kind analog), pending
tests/      pytest for the product code and the layout tools; tests/cases (inputs written
            here), tests/faults (planted faults), known_misses.txt
docs/       review.md, failures.md, atten.md, plots/;  doc/design_review.rst
```
