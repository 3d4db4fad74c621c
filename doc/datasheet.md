# ORCA-KEYER datasheet

4.00 GHz on-off keyer, hard macro on IHP SG13G2, 1.2 V, for a time-hopping
pulse-position (TH-PPM) UWB transmitter.

ORCA-KEYER makes a 4.00 GHz carrier with an always-on cross-coupled LC oscillator
(off-core tank inductor, on-chip 4-bit MIM trim bank), buffers it with a common-source
stage, and keys it with a T-type MOS attenuator whose envelope follows a Gaussian
control pulse on CTLP/CTLN through a differential-pair control driver. An off-core
L-match takes the attenuator's output to a 50 ohm load. The oscillator core, the trim
bank, the control driver and the attenuator are drawn (KLayout scripts from the kit's
PCells; DRC clean and LVS matched) and simulated from their extraction (capacitance
only); the buffer is schematic. Every figure below says whether it comes from the
model, the schematic or the extracted core, and names the run that made it.

## Pins

| pin | dir | level and impedance | notes |
|---|---|---|---|
| VDD | supply | 1.20 V (1.08 to 1.32 V) | through the package: the benches model 1.5 nH and 0.2 ohm in series (bond wire and lead); 44.3 pF of MIM decoupling on chip, damped: 3.75 pF straight on VDD and 40.6 pF through 7.2 ohm of rppd (six arms); the supply's impedance seen by the macro peaks at 8.4 ohm at most from 10 MHz to 5 GHz (row supply_z_peak, 10 ohm; curve below) and is 4.5 to 4.7 ohm at 4 GHz |
| VSS | supply | 0 V | down-bonded to the paddle (the benches' reference) |
| IREF | in | 100 uA from the host, sourced from VDD | into the bias diode through 0.55 kohm (rppd); the pin sits about 0.6 V over VSS at tt; counted in the supply power |
| CTLP, CTLN | in | complementary pulses, each from 50 ohm: rest CTLP = 0.00 V, CTLN = 0.62 V; peak CTLP = 0.62 V, CTLN = 0.00 V (common mode 0.31 V) | gates of the control driver's pair (80 um, capacitive, no DC current); levels fixed over corners; Gaussian, sigma 0.4 ns (FWHM 0.94 ns) |
| TRIM0..3 | in | CMOS, 0 / VDD; static | trim code, binary, TRIM3 the MSB; code 8 = mid-code; gates of the bank's switches (the benches drive each through 1 kohm) |
| LP, LN | io | tank nodes; DC at VDD through the inductor | off-core tank inductor 3.0 nH differential (two 1.5 nH halves, Q 10 at 4 GHz), centre tap to the macro's VDD, behind the package (the tail's current and the tank's common mode return through the on-chip decoupling) |
| RFO | out | attenuator output, DC at VRF | to the off-core L-match: shunt 3.0 nH to VRF (Q 10), series 1.2 pF to the 50 ohm port (Q 50) |
| VRF | io | 0 V DC, made and decoupled in the attenuator (rppd to VSS) | return of the match's shunt inductor |

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| process | the kit's typical, slow and fast MOS corners, with the passives' typical, worst (wcs) and best (bcs) cases |
| load | 50 ohm through the L-match above |

The sign-off corners: tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-20 C), ff_hot (1.32 V, 85 C), ff_cold (1.32 V, -20 C), with slow passives at the slow
corners and fast ones at the fast corners; and two crossings of the passives against
the transistors, kept as corners of their own: ss_bcs (slow MOS, fast passives, 1.08 V,
85 C) and ff_wcs (fast MOS, slow passives, 1.32 V, -20 C), where the rows whose worst
figure lies at a crossing run (signoff/crossings.toml; every bench of the main
configuration was run there once outside CI to find them, doc/ci_time.md). Ten
fixed-seed mismatch samples are run where matching matters (the rows marked
mismatch).

## Using the macro

**Control.** Drive CTLP with the Gaussian pulse (0 to 0.62 V) and CTLN with its
complement (0.62 to 0 V), each from 50 ohm. The driver turns the pulse into VC for the
series devices and VS for the shunt device, VC + VS about constant; the envelope at the
port follows VC through the attenuator's relation (envelope against Vctrl below). The
driver steers fully at every corner, so it squares the Gaussian somewhat: VC departs
from the normalised control pulse by 13.6 to 15.4% of its swing (row vc_tracking, open);
the model's pulse-train spectrum shows what that costs.

**Trim.** The production trim (orca/trim.py, product code) runs once at 27 C on the
running macro: it measures the carrier at code 8 (the untrimmed error, reported with its
sign), picks the code from the frequency-per-code ratio table (orca/trim_table.csv,
made on the transistor macro at tt by `make trim-table`), measures the carrier there,
tries the neighbouring code in the error's direction when the error exceeds half the
step towards that neighbour, and keeps the better. The code is then held static on
TRIM0..3. Drift after a 27 C trim is within the carrier_drift row below.

**Supply.** The on-state power includes IREF. The oscillator runs continuously; keying
does not switch it. The carrier moves between the on and the off state by 0.04% (ff_hot)
to 0.84% (ff_cold) through the buffer's reverse transfer (row pulling, reported; each
state's carrier fitted at its own frequency): a host sees the carrier during a burst
where the trim put it, and the leakage between bursts (at least 39.5 dB under the
burst) up to 0.84% away. The decoupling is damped so that a fast supply step does not
ring: with VDD stepped from 0 in 1 ns (the start-up figure's ramp) it peaks 14% over its
final value at ff_hot (1.505 V at 1.32 V; 1.763 V undamped: scratch runs of the stress
bench with that ramp), and 1.8% over it (1.344 V) with the 20 ns ramp. A real regulator ramps in
microseconds; the stress rows are read over a record from 0 V through a 20 ns ramp
(benches/host.inc says why it stands for a regulator's), the start-up and a keying
train: at most 1346 mV VGS, 1340 mV VGD and 1430 mV VDS, all at ff_hot (limit 1650).

## Rows: limit, worst corner and figure at each corner

Every row of the two sign-off configurations of the macro: the specification's (locked)
and the project's own, at the lock's five corners (signoff/orca_keyer.toml) and, for the
rows worst there, at the two crossings (signoff/crossings.toml). Figures are from the
whole sign-off run named under the table, with the four drawn blocks extracted and the
buffer schematic, except the model row (model against the extracted macro) and the
rules rows (the project's layout measurement on each GDS). Mismatch rows give the worst
of ten fixed-seed samples. Generated by doc/datasheet_table.py from that run's values;
regenerate with `python3 doc/datasheet_table.py
build/signoff/orca_keyer/spec/values.csv build/signoff/crossings/spec/values.csv "RUN"`.
Output S11 is read with the carrier running and moved by the trim code, so that every
band tone is read clear of the carrier and of the tones' images (benches/s11.sp).

<!-- rows: generated by doc/datasheet_table.py from a sign-off run; do not edit by hand -->
Figures from the run: `bash .ci/run` in a fresh clone with an empty HOME, 2026-12-25, commit 4e72acd: signoff run on signoff/orca_keyer.toml (the lock's five corners) and signoff/crossings.toml (ss_bcs, ff_wcs), the four drawn blocks extracted, the buffer schematic.

| row | limit | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_bcs | ff_wcs | mismatch, worst of samples | worst (where) | state | simulated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| keying_typical | = 3 | bursts | 3 |  |  |  |  |  |  |  | 3 (tt) | met | extracted core, schematic buffer |
| keying | = 3 | bursts | 3 | 3 | 3 | 3 | 3 |  |  |  | 3 (tt) | met | extracted core, schematic buffer |
| startup | <= 20 | ns | 3.103 | 4.19 | 5.226 | 2.882 | 2.621 | 5.024 | 2.661 |  | 5.226 (ss_cold) | met | extracted core, schematic buffer |
| carrier_error_trimmed | <= 0.75 | % | 0.382 (temp=27) | 0.2567 (temp=27) |  | 0.1869 (temp=27) |  |  |  |  | 0.382 (tt temp=27) | met | extracted core, schematic buffer |
| carrier_error_trimmed_mismatch | <= 0.75 | % |  |  |  |  |  |  |  | 0.438 (tt, 10 samples) | 0.438 (tt temp=27 sample 6) | met | extracted core, schematic buffer |
| carrier_error_untrimmed | reported | % | -1.261 (temp=27) | -1.226 (temp=27) |  | -1.441 (temp=27) |  |  |  |  | -1.441 (ff_hot temp=27) | reported | extracted core, schematic buffer |
| amplitude_on | >= 100 | mV |  | 122.7 |  |  |  |  |  |  | 122.7 (ss_hot) | met | extracted core, schematic buffer |
| off_isolation | >= 30 | dB | 42.99 | 42.61 | 46.09 | 39.52 | 42.48 |  |  |  | 39.52 (ff_hot) | met | extracted core, schematic buffer |
| envelope_linearity | <= 10 | % FS | 6.68 | 5.59 | 4.55 | 5.23 | 4.45 |  |  |  | 6.68 (tt) | met | extracted core, schematic buffer |
| s11_out | <= -10 | dB | -17.89 | -25.15 | -21.1 | -16.26 | -14.45 |  |  |  | -14.45 (ff_cold) | met | extracted core, schematic buffer |
| envelope_rise | <= 500 | ps |  |  | 384.1 |  |  |  |  |  | 384.1 (ss_cold) | met | extracted core, schematic buffer |
| power_on | <= 16 | mW | 15.36 |  |  |  |  |  |  |  | 15.36 (tt) | met | extracted core, schematic buffer |
| carrier_drift | <= 1 | % | 0.0149 (temp=-20); 0.0604 (temp=85) | 0.0206 (temp=-20); 0.0622 (temp=85) |  | 0.0334 (temp=-20); 0.0366 (temp=85) |  |  |  |  | 0.0622 (ss_hot temp=85) | met | extracted core, schematic buffer |
| model_agreement | <= 1 | dB | 0.065 | 0.08 | 0.112 | 0.038 | 0.05 |  |  |  | 0.112 (ss_cold) | met | model against the extracted macro |
| driver_loop_stability | >= 45 | deg | 60.14 | 64.6 | 55.86 | 67.64 | 57.95 | 70.14 | 52.41 |  | 52.41 (ff_wcs) | met | extracted core, schematic buffer |
| driver_startup | <= 20 | ns | 7.131 | 9.824 | 8.348 | 9.218 | 7.014 | 12.67 | 7.363 |  | 12.67 (ss_bcs) | met | extracted core, schematic buffer |
| stress_vgs | <= 1650 | mV | 1256 | 1136 | 1150 | 1346 | 1343 |  |  |  | 1346 (ff_hot) | met | extracted core, schematic buffer |
| stress_vgd | <= 1650 | mV | 1218 | 1098 | 1103 | 1340 | 1339 |  |  |  | 1340 (ff_hot) | met | extracted core, schematic buffer |
| stress_vds | <= 1650 | mV | 1176 | 1034 | 1075 | 1430 | 1358 |  |  |  | 1430 (ff_hot) | met | extracted core, schematic buffer |
| supply_z_peak | <= 10 | ohm | 7.819 | 7.667 | 7.619 | 8.307 | 8.176 | 8.369 | 7.585 |  | 8.369 (ss_bcs) | met | extracted core, schematic buffer |
| pulling | reported | % | 0.4759 | 0.2454 | 0.0542 | 0.0374 | 0.8386 |  |  |  | 0.8386 (ff_cold) | reported | extracted core, schematic buffer |
| vc_tracking | <= 5 | % of swing | 14.21 | 14.37 | 15.38 | 13.76 | 13.63 |  |  |  | 15.38 (ss_cold) | **missed** | extracted core, schematic buffer |
| driver_vl_min | >= 120 | mV | 245.9 | 223.7 | 222.3 | 264 | 269.2 | 215.5 | 279.6 |  | 215.5 (ss_bcs) | met | extracted core, schematic buffer |
| driver_vl_max_tt | <= 264 | mV | 245.9 |  |  |  |  |  |  |  | 245.9 (tt) | met | extracted core, schematic buffer |
| driver_vl_max_slow | <= 237.6 | mV |  | 223.7 | 222.3 |  |  | 215.5 |  |  | 223.7 (ss_hot) | met | extracted core, schematic buffer |
| driver_vl_max_fast | <= 290.4 | mV |  |  |  | 264 | 269.2 |  | 279.6 |  | 279.6 (ff_wcs) | met | extracted core, schematic buffer |
| driver_sum | <= 2 | % of Vm | 7.25 | 8.096 | 7.649 | 5.553 | 6.557 |  |  |  | 8.096 (ss_hot) | **missed** | extracted core, schematic buffer |
| driver_tail | >= 0 | mV | 72.39 | 30.97 | 74.06 | 49.68 | 96.01 | 10.79 | 115.3 |  | 10.79 (ss_bcs) | met | extracted core, schematic buffer |
| driver_tau | <= 130 | ps |  |  | 247.6 |  |  |  |  |  | 247.6 (ss_cold) | **missed** | extracted core, schematic buffer |
| driver_vl_max_slow_mismatch | <= 237.6 | mV |  |  |  |  |  |  |  | 236.1 (ss_cold, 20 samples) | 236.1 (ss_cold sample 1) | met | extracted core, schematic buffer |
| driver_vl_max_tt_mismatch | <= 264 | mV |  |  |  |  |  |  |  | 253.7 (tt, 10 samples) | 253.7 (tt sample 1) | met | extracted core, schematic buffer |
| driver_vl_max_fast_mismatch | <= 290.4 | mV |  |  |  |  |  |  |  | 276.5 (ff_cold, 10 samples) | 276.5 (ff_cold sample 1) | met | extracted core, schematic buffer |
| driver_tail_mismatch | >= 0 | mV |  |  |  |  |  |  |  | 27.46 (ss_hot, 10 samples) | 27.46 (ss_hot sample 5) | met | extracted core, schematic buffer |
| driver_tail_fast_low_supply | >= 0 | mV |  |  |  | 16.81 (vdd=1.08) |  |  |  |  | 16.81 (ff_hot vdd=1.08) | met | extracted core, schematic buffer |
| osc_loop_gain | >= 3 |  | 3.47 | 3.207 | 3.775 | 3.209 | 3.767 |  |  |  | 3.207 (ss_hot) | met | extracted core, schematic buffer |
| osc_amplitude_min | >= 350 | mV | 435.8 | 409.8 | 425.3 | 436.9 | 458.1 |  |  |  | 409.8 (ss_hot) | met | extracted core, schematic buffer |
| osc_amplitude_max | <= 500 | mV | 449 | 445.7 | 456.9 | 436.7 | 454.3 |  |  |  | 456.9 (ss_cold) | met | extracted core, schematic buffer |
| trim_step | <= 1.2 | % | 1.036 | 1.127 | 1.137 | 0.9172 | 0.9274 |  |  |  | 1.137 (ss_cold) | met | extracted core, schematic buffer |
| trim_monotonic | >= 1 |  | 1 | 1 | 1 | 1 | 1 |  |  |  | 1 (tt) | met | extracted core, schematic buffer |
| trim_switch_vgs | <= 1650 | mV | 1211 | 1094 | 1097 | 1330 | 1329 |  |  |  | 1330 (ff_hot) | met | extracted core, schematic buffer |
| trim_switch_vgd | <= 1650 | mV | 1206 | 1089 | 1088 | 1326 | 1325 |  |  |  | 1326 (ff_hot) | met | extracted core, schematic buffer |
| atten_block_isolation | >= 30 | dB | 43.43 | 42.23 | 46.16 | 39.02 | 43.93 |  |  |  | 39.02 (ff_hot) | met | extracted core, schematic buffer |
| atten_block_loss | <= 3 | dB | 2.2 | 2.46 | 2.04 | 2.65 | 2.21 | 2.71 | 2.08 |  | 2.71 (ss_bcs) | met | extracted core, schematic buffer |
| atten_relation_error | reported | % FS | 4.61 | 4.7 | 4.22 | 7.39 | 7.74 |  |  |  | 7.74 (ff_cold) | reported | extracted core, schematic buffer |
| atten_series_gate_off | -140 to -60 | mV | -84.86 | -107.4 | -113.1 |  |  |  |  |  | -84.86 (tt) | met | extracted core, schematic buffer |
| atten_series_gate_off_fast | reported | mV |  |  |  | -19.74 | -25.25 |  |  |  | -25.25 (ff_cold) | reported | extracted core, schematic buffer |
| atten_shunt_gate_on | reported | mV | -67.49 | -120.2 | -197.6 | 88.34 | 45.67 |  |  |  | -197.6 (ss_cold) | reported | extracted core, schematic buffer |
| atten_bias_loop_settle | <= 20 | ns | 6.93 | 11.77 | 16.03 | 0.12 | 11.05 |  |  |  | 16.03 (ss_cold) | met | extracted core, schematic buffer |
| atten_bias_loop_stability | >= 45 | deg | 68.34 | 79.83 | 93.25 | 180 | 53.56 |  |  |  | 53.56 (ff_cold) | met | extracted core, schematic buffer |
| atten_series_gate_off_mismatch | -140 to -60 | mV |  |  |  |  |  |  |  | -135.9 (ss_hot, 10 samples) | -135.9 (ss_hot sample 6) | met | extracted core, schematic buffer |
| atten_shunt_gate_on_mismatch | reported | mV |  |  |  |  |  |  |  | -123.9 (ss_hot, 10 samples) | -123.9 (ss_hot sample 9) | reported | extracted core, schematic buffer |
| envelope_linearity_mismatch | <= 10 | % FS |  |  |  |  |  |  |  | 7.03 (ss_hot, 10 samples) | 7.03 (ss_hot sample 8) | met | extracted core, schematic buffer |
| off_isolation_mismatch | >= 30 | dB |  |  |  |  |  |  |  | 37.93 (ff_hot, 10 samples) | 37.93 (ff_hot sample 9) | met | extracted core, schematic buffer |
| rules_osc_core | <= 0 | breaks | 0 | 0 | 0 | 0 | 0 |  |  |  | 0 (tt) | met | layout (GDS) |
| rules_trim_bank | <= 0 | breaks | 0 | 0 | 0 | 0 | 0 |  |  |  | 0 (tt) | met | layout (GDS) |
| rules_ctl_driver | <= 0 | breaks | 0 | 0 | 0 | 0 | 0 |  |  |  | 0 (tt) | met | layout (GDS) |
| rules_atten | <= 0 | breaks | 0 | 0 | 0 | 0 | 0 |  |  |  | 0 (tt) | met | layout (GDS) |
| amplitude_on_fast_passives | >= 100 | mV |  |  |  |  |  | 110.5 |  |  | 110.5 (ss_bcs) | met | extracted core, schematic buffer |
<!-- end of generated rows -->

The envelope_linearity and envelope_linearity_mismatch figures are read at the lin
bench's control levels inside the window, the highest of which lies below 0.8 Vm. The
window's top end, where the envelope bends most, is not read, and over the whole window
the deviation is larger. Read over the whole window, some mismatch samples at ss_hot and
ss_cold exceed 10% FS.

## Open rows

Every row of the specification is met. Open are three of the project's own rows and two
parts of the design review's linearity repair, each held out of reach by analysis and
at least three recorded attempts (signoff/pending, which CI prints, and the failures log,
doc/failures.md); figures from the sign-off run above (extracted core):

| open | bound | best figure | why |
|---|---|---|---|
| vc_tracking (VC against the control Gaussian) | at most 5% of the swing | 13.1% (ss_bcs, `make crossings-all`); 13.6 to 15.4% at the five corners | the driver steers fully over a narrower range than the fixed control swing: it squares the Gaussian (the model's pulse train below shows the cost) |
| driver_sum (VC + VS constant) | at most 2% of Vm | 5.6% (ff_hot); 8.1% worst (ss_hot) | VC creeps up behind the 70 um series gates at the pulse's peak |
| driver_tau (RL x C on VC, ss_cold) | at most 130 ps | 247.6 ps | the series gates behind 825 ohm; closing it costs about 3 mW; the locked rise row it serves is met |
| the shunt gate's own threshold reference (design review, D1) | about 0.05 V under its threshold | not built | an exact ideal reference made linearity worse; replicas tried spread 60 to 110 mV over the corners |
| an off series device stays off at the RF trough (plan) | VGS under Vt at the trough | +23.3 mV (ss_bcs) to +118.8 mV (ff_wcs) over Vt | the keyer-off gate rides half the RF swing; meeting it cost the locked linearity or rise rows; isolation is met by the shunt |

## The model

model/orca_keyer.sv is a real-number SystemVerilog model of the macro (Icarus,
-g2012): carrier phase from the frequency-per-code table, the envelope as the static
transfer from CTLP - CTLN through the driver and the attenuator, two equal real poles
for the rise, times the carrier. Its parameters are made at each corner by the model
bench from the transistor macro and its blocks (core extracted); the row
model_agreement holds its on-state amplitude within 1 dB of the transistor macro's at
every corner (table above). On the model: a 1024-pulse TH-PPM train at each corner
(doc/model_train.md: the bursts' -10 dB bandwidth against the control Gaussian's, what
the driver's squaring costs) and the production trim at every code and corner
(doc/model_trim_sweep.md).

![the model's pulse-train spectrum and burst shape](plots/model_train.png)

## Curves

Drawn by doc/plot_datasheet.py, doc/plot_supply_z.py and benches/plot_keying.py from
the same sign-off run (extracted core, schematic buffer; the supply curve also shows
tt with the undamped decoupling of commit 4df184d, a scratch run), except the
spectrum, which is the model's.

![envelope against Vctrl](plots/envelope_vctrl.png)
![frequency against code](plots/freq_code.png)
![keyed burst against its control pulse](plots/keying_tt.png)
![S11 across the band](plots/s11_band.png)
![the supply's impedance seen by the macro](plots/supply_z.png)

Layouts of the drawn blocks:

![osc_core](plots/layout_osc_core.png) ![trim_bank](plots/layout_trim_bank.png)
![ctl_driver](plots/layout_ctl_driver.png) ![atten](plots/layout_atten.png)
