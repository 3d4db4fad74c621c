# atten: the T-type MOS attenuator

`cells/atten.spice`, `.subckt atten RFIN RFO VC VS VRF VDD VSS`. Series M1 (RFIN-MID)
with parallel rppd Rp1, shunt M3 (MID to RF ground), series M2 (MID-RFO) with parallel
rppd Rp2, bulks at VSS, each gate fed through its own rppd (ORCA-KEYER design review,
R6). The technique follows "A modulator using RF CMOS T-type attenuator for TH-UWB
communications", Journal of Southeast University (English Edition), 2009, sections 1
and 2; its printed equations (4) to (13) drop terms and are not used. The relation
below is derived for this network, with its source, load and both parallel resistors.

## Derived relation Vo(Vctrl)

At the carrier, Vs (open circuit) drives RFIN through Zs; RFO drives ZL; MID goes to
RF ground through the shunt. With VS = Vm - VC (the control driver's two outputs sum
to Vm = VDD + VL) and every MOS in deep triode (VDS near 0):

    g1 = k'1 (W1/L1) (VC - Vrf - Vt1),   Ron1 = 1/g1      (0 below threshold)
    g2 = k'2 (W2/L2) (VC - Vrf - Vt2),   Ron2 = 1/g2
    g3 = k'3 (W3/L3) (Vm - VC - Vrf - Vt3)
    Y1 = 1/Rp1 + g1,   Y2 = 1/Rp2 + g2,   Y3 = 1/Rh + g3  (Rh: MID's hold resistor)
    Ys = 1/Zs,   YL = 1/ZL

Node equations at RFIN, MID and RFO, solved with no term dropped:

    D  = Ys [ (Y1 + Y3)(Y2 + YL) + Y2 YL ] + Y1 [ Y3 (Y2 + YL) + Y2 YL ]
    H(VC) = Vo / Vs = Ys Y1 Y2 / D

Checks: Y3 = 0 and Y1, Y2 large give H = ZL/(Zs + ZL); Y1 = Y2 = 0 gives H = 0.
Envelope A(VC) = |H(VC)| Vs. FS = A at full on (the driver's on levels, VC about VDD,
VS = VL). Linearity window: VC in [0.2 Vm, 0.8 Vm]; deviation = max |A - line| / FS
x 100, the line being the least-squares line through A over the window. Without the shunt,
H = Ys G / (G (Ys + YL) + 2 Ys YL) for G1 = G2 = G: the series pair alone gives a
concave (saturating) curve, half-way at G = 2/(Rs + RL) = 1/(88 ohm); the shunt
alone gives a convex one, Ys/(Ys + YL + Y3). Linearity is the balance of the two
and the position of the two knees (series turn-on at VC = Vrf + Vt1; shunt
turn-off at VC = Vm - Vrf - Vt3) against the window.

Source and load used: Zs = 75 ohm + 1/(j w 2 pF) (the buffer's load and coupling cap);
ZL = the off-core lmatch of top/offcore.spice (3.0 nH, Q 10, to VRF; 1.2 pF, Q 50, to
50 ohm, tuned to the macro's output impedance), whose input is 61.6 + j16.6 ohm at
4.00 GHz; the atten_rel bench reads ZL from an .ac of lmatch, so the relation and the
loss follow the match file. With the real driver, VC + VS is not exactly constant (Vm
moves 0.9 to 2.7% over the levels, atten_rel, schematic), so the relation is evaluated
at the VC and VS read at each level (`transfer(vc, vs, p)`), not at Vm - VC.

`orca/atten_relation.py` holds these equations (`t_network`, `transfer`). Inputs per
corner: k'(W/L) and Vt of each device come from the device's own DC operating
point in the bench (gds at each static level; least-squares line through the levels
above 10% of the largest gds, `extract_beta_vt`); Rp1, Rp2, Rh are the rppd's
operating-point resistance. The threshold corner is rounded by a charge-based
form, g = beta s ln(1 + exp(Vov/s)), s = 0.05 V (about 2kT/q); with s = 0 it is the
strong-inversion form above. Not included: the devices' and wires' capacitances
(they lower the 4 GHz on-state gain about 9% against the relation, the rel_err
below), and the RF swing's modulation of Ron.

## RF DC level Vrf = 0

The three inequalities of the architecture can't all hold with a window-linear
series device: at ff_hot the series Vt (L = 0.16 um) is 0.29 V, so "off at the
trough" (VL + v - Vrf <= Vt - 0.1 V) with VL = 0.2 V and v about 0.35 V needs
Vrf above 0.35 V, outside 0 to 0.3 V, and at ss_cold "series turn-on inside the
window" needs Vrf + Vt1 near 0.2 Vm = 0.26 V, i.e. Vrf below 0. Measured
(atten_rel's first deck with the stand-in control, schematic, sizes of attempt 2: series 40/0.2 um, shunt 10/0.3 um,
Rp 2 kohm): Vrf = 0 gave worst-corner linearity 13.7% FS, Vrf = 0.15 V (divider,
7 pF decoupling) 20.7%; isolation rose 3 to 9 dB with Vrf. Linearity is the
binding row, so Vrf = 0; isolation is carried by the shunt instead, and the off
series devices do conduct at the trough at the fast corners (off_trough_vgs_mv
below: 100 mV over Vt at ff_hot with the stand-in's VL = 0.20 V, 164 mV with the
real driver's VL = 0.28 V). The VRF port stays: 0 V through 1 kohm,
decoupled by 6 pF (6.6 ohm at 4 GHz), the return of the match's shunt inductor.

## Bench

`benches/atten_rel.sp` with `benches/atten_rel_post.py`:
`signoff sim signoff/orca_keyer.toml atten_rel --corner CORNER`. Control: the real
control driver, `XDRV ctlp ctln VC VS NB VDD 0 ctl_driver`, with NBIAS made by an
ideal 100 uA from VDD into a diode-connected sg13_lv_nmos 4u/0.5u (the bias convention)
and CTLP = x, CTLN = ctl_lo + ctl_hi - x from static levels through 50 ohm each
(ctl_lo = 0 V, ctl_hi = 0.62 V, from benches/host.inc). A .dc sweep of x in 1 mV
steps reads VC(x) and VS(x); 13 levels are put at VC = 0.20, 0.25, .. 0.80 Vm by
inverting it (dense in x where the pair's transfer is steep: x from about 0.09 to
0.54 V), plus full on (x = 0.62 V) and off (x = 0); Vm is the mean of V(VC) + V(VS)
over the 15 levels, read. If VC does not reach 0.2 Vm or 0.8 Vm the run fails with
that reason; the window is never narrowed, and fewer than 9 levels inside it fail too.
At each level: an op (the VC, VS reached, gds, rppd resistance), an .ac at 4.00 GHz
and a 3 ns transient at the full swing (0.45 V peak open circuit, from 75 ohm through
2 pF). loss_db = 10 log10(Pav/PL), Pav = Vs^2/(8 x 75 ohm), PL into the match's input.
Time constants: the same circuit, RF silent, CTLP and CTLN stepped with 100 ps edges;
tau = Elmore delay at the slower series gate (G1, G2) and at the shunt gate (G3) from
the input edge's midpoint, so it holds the driver's own delay as well as the RC; the
10-90% times are printed beside it. vc_rf_off_mv / vc_rf_on_mv: the 4 GHz amplitude
on the VC net itself, the RF carried by it (ORCA-KEYER design review, R6).

## Relation against simulation, with the real driver

Bench atten_rel (schematic: cells/ctl_driver.spice, third iteration, driving
cells/atten.spice, final sizes; match 3.0 nH / 1.2 pF), run by
`signoff sim signoff/orca_keyer.toml atten_rel --corner C` at all five corners. 13
levels inside [0.2 Vm, 0.8 Vm] at every corner, at x = 0.075 to 0.534 V; Vm and VL
as read from the driver. Linearity from the transient at the full swing / the .ac /
the derived relation at the VC, VS read; rel_err: largest gap between the derived
and the .ac envelope over the window, % FS (shape: each curve on its own FS).

| corner | Vm mV (span %) | VL mV | lin % FS tran / ac / derived | rel_err % (shape) | iso dB (ac) | loss dB | FS mV | tau VC / VS ps (10-90% ps) | RF on VC off / on mV | trough mV | max VG-S/D mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1435 (1.4) | 253 | 11.13 / 11.55 / 11.24 | 7.51 (4.67) | 48.67 (50.76) | 2.30 | 162.1 | 175 / 149 (331 / 251) | 14.0 / 102.9 | 39 | 1266 |
| ss_hot | 1275 (2.7) | 232 | 10.81 / 10.48 / 10.48 | 7.74 (3.81) | 48.20 (50.24) | 2.85 | 152.1 | 182 / 163 (349 / 281) | 14.7 / 103.4 | 18 | 1147 |
| ss_cold | 1280 (2.3) | 225 | 16.26 / 14.68 / 13.71 | 7.44 (3.54) | 50.43 (51.61) | 2.34 | 161.4 | 173 / 158 (335 / 267) | 13.6 / 104.4 | -23 | 1150 |
| ff_hot | 1585 (0.9) | 281 | 11.02 / 14.20 / 14.04 | 12.34 (10.22) | 32.15 (33.66) | 2.59 | 156.7 | 176 / 146 (327 / 261) | 16.4 / 100.2 | 161 | 1380 |
| ff_cold | 1595 (1.0) | 275 | 10.82 / 10.78 / 12.84 | 12.57 (10.68) | 47.42 (49.89) | 2.13 | 165.3 | 168 / 140 (318 / 251) | 13.9 / 101.2 | 105 | 1384 |

The table above is the sign-off run of 2026-12-24 with 54 um series devices (the
first cut had 50 um: on-state loss 3.01 dB at ss_hot; see docs/failures.md). The
paragraph below was written on the 50 um run; its figures differ from the table's by
at most 1 dB of isolation, 0.7 points of linearity and 0.16 dB of loss, except the
loss at ss_hot, now met.

Against the limits and targets: static linearity (limit 10% FS) is missed at every
corner on this block bench, worst 16.81% at ss_cold (the cause is the one under
Attempts below: the series threshold against the window's start). Isolation (limit 30
dB) is met at every corner, worst 33.08 dB at ff_hot, under the 35 dB aim; ff_hot is
also where the off series devices conduct most at the RF trough (164 mV over Vt, with
VL = 281 mV). On-state loss (at most 3 dB) is missed at ss_hot by 0.01 dB (3.01 dB).
tau at the gates, through the driver, is 140 to 174 ps against the 130 ps target (at
ss_cold 165 / 158 ps); this figure is an Elmore delay from the input edge's midpoint
and holds the driver's own delay, so it is not the same figure as drv_levels' tau on
VC (10-90% / 2.2 at the VC node). The relation follows the simulation's shape within
3.6 to 4.5% FS at tt and the slow corners, 9.8 to 10.4% at the fast ones, and sits 7
to 12% FS above it in level, as expected from what the relation leaves out (the
devices' and wires' capacitances, above): the derived envelope lies above the .ac one
over the window at every corner, except within 1 mV at its bottom at the slow corners.
Compared with the stand-in deck, isolation is 10 to 12 dB higher at four corners and
3.6 dB lower at ff_hot, where the real VL is 0.28 V against the stand-in's 0.20 V;
with the driver, the RF on the VC net is 13 to 16 mV in the off state. The match also
changed between the two decks (90.6 + j0.4 ohm then, 61.6 + j16.6 ohm now), and the
shares of the driver and of the match in these changes were not separated. Not run:
the whole-macro lin and amp benches with this driver, a mismatch run.

## Results with the stand-in control (atten_rel's first deck, schematic, superseded)

These figures came from the bench's first deck, written while ctl_driver was a stub:
VC and VS were ideal levels behind 400 ohm rppd with VL = 0.20 V, and the match was
the earlier 4.0 nH / 0.8 pF (input 90.6 + j0.4 ohm). They are kept as the record of
the sizing; the section above holds the figures with the real driver and the present
match.

| corner | lin_dev % FS (tran / ac) | iso dB | loss dB | rel_err % (shape) | tau VC / VS ps | trough mV | max VG-S/D mV |
|---|---|---|---|---|---|---|---|
| tt | 10.9 / 11.2 | 38.5 | 2.32 | 9.1 (3.7) | 110 / 23 | 6 | 1274 |
| ss_hot | 10.3 / 10.7 | 38.1 | 2.82 | 9.6 (3.1) | 109 / 23 | -7 | 1158 |
| ss_cold | 16.1 / 15.1 | 38.9 | 2.38 | 9.0 (2.9) | 109 / 22 | -45 | 1154 |
| ff_hot | 10.8 / 12.7 | 36.7 | 2.53 | 10.7 (8.3) | 109 / 23 | 100 | 1395 |
| ff_cold | 10.9 / 10.3 | 38.5 | 2.12 | 11.2 (8.7) | 110 / 23 | 54 | 1393 |

Limits (stand-in deck): linearity 10% FS (aim 8) is missed at every corner, worst 16.1%
at ss_cold; isolation (limit 30, aim 35), loss (at most 3 dB) and tau (130 ps) were met
there (with the real driver, loss and tau are not: section above);
gate stress is at most 1.40 V (limit 1.65 V). VL sensitivity (stand-in, ss_cold):
VL = 0.15 / 0.26 V gives 17.2 / 14.6% FS.

## Attempts (atten_rel's first deck, stand-in control, all five corners, schematic)

| # | sizes (W/L um; Rp; Rg series/shunt; Vrf) | worst lin % FS | worst iso dB | other |
|---|---|---|---|---|
| 1 | series 40/0.13, shunt 40/0.13, Rp 500, 1k/1k, Vrf 0.2 V | 19.8 (ff_cold) | 41.6 | loss 3.7 dB ss_hot |
| 2 | series 40/0.2, shunt 10/0.3, Rp 2k, 1k/1k, Vrf 0 | 13.6 (ss_cold) | 33.9 | loss 3.4 dB ss_hot, tau 152 ps |
| 3 | series 60/0.16 + 60/0.2, shunt 30/0.5, Rp 2k, 1k/1k, Vrf 0 | 15.2 (ss_cold; others at most 8.7) | 35.7 | tau 213 / 228 ps |
| 4 | series 50/0.16, shunt 10/0.3, Rp 4k, 500/250, Vrf 0 (final) | 16.1 (ss_cold) | 36.7 | meets loss and tau |
| 5 | as 4 with Rp 2k | 15.6 (ss_cold) | 34.9 | iso below 35 dB aim |
| 6 | series 50/0.16 + 40/0.2, shunt 20/0.5, Rp 2k, 500/250 | 16.1 (ss_cold; others at most 10.3) | 35.7 | loss 3.3 dB ss_hot |

Cause of the miss: at ss_cold (VDD 1.08 V, -20 C) the series Vt is 0.53 V against a
window starting at 0.26 V: the bottom fifth of the window lies below the series
turn-on (flat), and the whole transition is compressed into 0.45 to 0.9 V (S-curve).
Moving the knee out of the window needs a longer, lower-Vt series device, whose gate
capacitance breaks the 130 ps gate delay (attempt 3 reached 15.2% at 213 ps; a
random sweep of 800 size sets (.ac at 4 GHz, all five corners, scratch) found none
under 15.0% at ss_cold among the 85 within the estimated tau, 3 dB loss and 30 dB
isolation limits). The fast corners then lose their off-state
margin (trough conduction). Left: a control range that does not put 0.2 Vm below
the series threshold (the driver's VL, or a series gate offset with its isolation
cost), or a limit on tau relaxed by the rise budget.
