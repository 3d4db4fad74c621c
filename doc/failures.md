# Design failures

One note a failure met while designing: symptom, cause, fix. Every figure is from an
ngspice simulation (IHP SG13G2 models) of the named bench or of a scratch run of the
same circuit, schematic unless the note says extracted (a drawn block's layout,
extracted by Magic, capacitance only), or from the kit's DRC and LVS decks as
signoff runs them.

## atten (T-type attenuator)

### Threshold-referenced gates (ORCA-KEYER design review, D1)

- **A divider to VDD at the gate would load the driver** (hand calculation; not
  simulated). Symptom: the driver's VC low level would rise by 50 to 150 mV at ss_cold,
  over the window's start. Cause: the divider's offset current (offset / gate resistor,
  130 to 400 uA per gate for 0.2 V at ss_cold) flows into VC, whose only hold is the
  driver's 370 ohm load; the window's start leaves 23 to 36 mV above VL. Fix: a current-mode offset (a source into each gate and a
  matched sink on VC), set by a replica loop (cells/atten.spice).
- **Offset that does not fade clipped the envelope.** Symptom: a constant series offset,
  clipped at VDD, read 12.0 to 14.1% FS at ss_hot / ss_cold (scratch atten_rel, ideal
  offsets). Cause: the series devices reach full drive at about 0.85 V and the top of
  the window is flat. Fix: the offset falls with VC (fixed slope about 0.3).
- **The fade did not complete at ss_cold.** Symptom: VC's top level 30 to 60 mV low at
  ss_cold, 9.9 to 11.7% FS (scratch atten_rel of early sizings). Cause: at the top of VC
  the transconductor could not take all of Ic (its source at Ic Re, its drain pinned by
  the valve), so an excess kept flowing into the gates and out of VC. Fix: a wider
  transconductor (20 um), Re 5 kohm, a wide valve (48 um) with its gate at 0.19 VDD.
- **Mirror ratios depend on finger width and drain voltage.** Symptom: the VC sink took
  25 to 38% less than the two gate currents, VC's low level 6 to 17 mV high (scratch,
  DC at VC = VL). Cause: the 2:1 copy had 7 um fingers against 14 um, and the sink's drain
  sits at VL (0.23 V) against its diode's 0.35 to 0.5 V. Fix: one finger width per
  ratioed group; the sink fed from a copy whose drain is near the gates' level; ratio
  2.75 (net VC current keyer off within 26 uA at every corner).
- **One mismatch sample outside +-40 mV (attempt 1).** Symptom: series off level minus
  Vt -145.5 mV at ss_hot, sample 9 of 10 (atten_rel --samples 10, schematic; sigma
  18.2 mV). Cause: the quarter-scale replica's mirrors were 0.5/0.13 um (0.065 um2, about
  15 mV of threshold sigma each). Fix: 8 x 0.5/0.26 um replica mirrors (sigma 11 mV).
  The larger replica shifted the nominal offset 20 to 45 mV low (-138 mV at ss_hot);
  the reference current was raised 3 times to re-centre it.
- **Replica loop oscillated at ff_hot.** Symptom: the gate offset at ff_hot swung 8 to
  31 mV with a 20 ns period (atten_rel's loop record, schematic) once the reference
  current was doubled. Cause: there the loop settles with Ic and the replica's excess
  near zero, where its mirrors' poles fall into the loop's band. Fix: standing currents
  (a quarter of the bias current) through the loop's mirrors, put in and taken out
  again; settling after a 20 mV VDD step 10 to 19 ns, no oscillation.
- **The driver's start-up missed 20 ns at the slow corners.** Symptom: drv_levels
  startup_ns 24.5 ns at ss_hot and 30.0 ns at ss_cold (limit 20; 4 to 6 ns before).
  Cause: the loop capacitor went to VSS and was charged by the reference current alone
  after the supply ramp; until the loop settled the network's VC current was
  unbalanced. Fix: the loop capacitor to VDD: 4.4 to 6.3 ns.
- **The network slows VC (not fixed).** Symptom: drv_levels tau on VC 203 to 242 ps
  (row 130 ps at ss_cold) and VC + VS deviation 6.2 to 7.8% (row 2%), against 164 ps and
  5.0% at tt with ideal offsets and the same devices (scratch). Cause: when the offset
  fades to zero at the top of VC, the generator's mirror nodes run down at vanishing
  current and the VC sink follows the gate sources late. Fix: not found within the
  attempts (shorter mirrors and bleed resistors gave 176 to 223 ps at tt in scratch runs
  and cost offset range or VC balance); the driver's rows are left to the driver.

- **One mismatch sample outside the offset's band after the loop's degeneration.**
  Symptom: atten_series_gate_off_mismatch -142.62 mV at ss_hot, sample 7 of 10 (bound
  -140; nominal -121.9 mV; 10 values -142.6 to -111.0), once XRNC (10 kohm) was under XNC
  (atten_rel --corner ss_hot --samples 10, core extracted, on main after the replica
  loop's branch was merged). Attempt 1: the reference current four times XPB's instead
  of three (XPREF 8u/0.5u): nominal -108.7 mV, but sample 7 -146.85 mV (its offset
  stayed at 91.9 mV while the nominal rose to 117 mV: the sample's error is in the main
  generator, not in the replica). Attempt 2: as 1, with the main generator's Ie mirrors
  (XND, XNP, XPD, XPG1, XPG2, XPN) at 0.26 um and four times the area: -117.8 to
  -75.9 mV over the ten samples (met), -74.2 mV tt, -106.3 mV ss_cold, but the replica
  loop's phase margin 47.5 deg at ff_cold (from 53.2) and its settling 17.2 ns at
  ss_cold (from 14.7; bound 20). Fix (attempt 3): the 0.26 um mirrors with the reference
  current back at three times XPB's: ten samples -135.9 to -87.1 mV at ss_hot (met, 4 mV
  from the bound), nominal -84.9 mV tt, -107.4 ss_hot, -113.1 ss_cold; phase margin
  53.6 deg at ff_cold; settling 6.9 / 11.8 / 16.0 ns at tt / ss_hot / ss_cold (atten_rel,
  atten_loop, core extracted, `signoff sim ... --samples 0` one corner a run, and
  `--samples 10` at ss_hot). Cost, read in the whole sign-off run afterwards (`bash
  .ci/run`, commit 4f8b38d, core extracted): the larger XPG1/XPG2 drains on the series
  gates put the driver's tau on VC at 247.6 ps at ss_cold (224.1 before; a row already
  missed, pending) and VC + VS at 5.6 to 8.1% of Vm (5.3 to 7.7); the locked rise row
  holds (379.6 ps at ss_cold). Not tried for lack of time: the 0.26 um devices on the
  NMOS side (XND, XNP) only, which leave the gates' load as it was.

### Before D1 (gates on VC)

Six attempts, each run at all five corners (atten_rel bench, .ac at 4 GHz and a 3 ns
transient at each static level, VC/VS from a 400 ohm stand-in with VL = 0.20 V):

| # | sizes | worst linearity (% FS) | worst isolation (dB) | symptom |
|---|---|---|---|---|
| 1 | series 40u/0.13u, shunt 40u/0.13u, Rp 500 ohm, Vrf 0.2 V | 19.8 (ff_cold) | 41.6 | S-curve as the design review predicted (R3); on-state loss 3.7 dB at ss_hot |
| 2 | series 40u/0.2u, shunt 10u/0.3u, Rp 2 kohm, Vrf 0 | 13.6 (ss_cold) | 33.9 | loss 3.4 dB; tau on VC 152 ps |
| 3 | series 60u/0.16u and 60u/0.2u, shunt 30u/0.5u, Rp 2 kohm | 15.2 (ss_cold) | 35.7 | tau 213 / 228 ps |
| 4 | series 50u/0.16u x 2, shunt 10u/0.3u, Rp 4 kohm, gate rppd 500 / 250 ohm | 16.1 (ss_cold) | 36.7 | linearity only |
| 5 | as 4 with Rp 2 kohm | 15.6 | 34.9 | isolation under the 35 dB aim |
| 6 | series 50u/0.16u and 40u/0.2u, shunt 20u/0.5u | 16.1 | 35.7 | loss 3.3 dB at ss_hot |

- **Static linearity out of reach with the gates on VC** (superseded by the
  threshold-referenced gates above). Symptom: 14.5% FS at ss_cold on the whole macro
  (lin bench, first full run), 8.3 to 10.9% elsewhere. Cause: at ss_cold the series
  threshold (about 0.53 V) sits well above the window's start (0.2 Vm, about 0.27 V); a
  lower threshold needs a longer series device, whose gate capacitance breaks the
  130 ps time constant. A scratch search of 800 size sets found none under 15.0% at
  ss_cold within the time constant, loss and isolation targets.
- **A non-zero RF DC level made linearity worse.** Symptom: same sizes, worst
  linearity 20.7% FS at Vrf = 0.15 V against 13.7% at Vrf = 0 (isolation 3 to 9 dB
  better). Cause: Vrf adds to the series turn-on (with body effect). Fix: Vrf = 0; the
  VRF port stays for the match's return.
- **Block on-state loss over 3 dB at ss_hot.** Symptom: 3.01 dB (atten_rel with the
  real driver, schematic). Cause: series Ron about 19 ohm at ss_hot with 50 um devices.
  Fix then: 54 um series devices (2.85 dB); now 70 um.

Drawn and extracted (layout/atten.py; kit DRC and LVS through the block's own
configuration signoff/atten.toml, layout/rules.py; figures extracted unless said):

- **Gate contacts under Metal1's minimum area (DRC, drawn).** Symptom: M1.d, 22
  errors, one at each gate contact beside a device. Cause: the GatPoly contact's
  Metal1 and the via stack's landing made 0.06 um2 (at least 0.09). Fix: a 0.3 x
  0.4 um Metal1 pad at every gate contact.
- **A gate resistor's salicide block on the replica's gate strap (DRC, drawn).**
  Symptom: Sal.d, 2 errors: XRG1's SalBlock 0.08 um from XMSR's gate poly (at least
  0.20). Fix: XRG1 0.3 um further from XMSR.
- **A notch in the VRF strap (DRC, drawn).** Symptom: TM1.b and MIM.e where the
  TopMetal1 strap from XRH's end met XCV's top plate: two rectangles left a 0.48 um
  notch. Fix: one rectangle down onto the plate.
- **A resistor's tie end ran over its other end (LVS, drawn).** Symptom: te and re
  unmatched, 14 rppd in the layout against 15. Cause: XRE, unfolded, had its VSS end
  at the top; the Metal1 down to the tie bar crossed its own TE contact. Fix: the
  VSS end on the tie bar's side.
- **The kit's model and the match count a resistor's bends differently (drawn).**
  Symptom: with the stripes sized so that the kit model's length of the fold
  (leff = (b + 1) stripe + b (2 weff / 1.85 + 0.18 um), resistors_mod.lib) equals
  the schematic's, LVS failed: XRE 21.7 um against 18.96, XRV1 155.5 against 151.46.
  Cause: the match counts a bend as 2 w + 0.18 um, and signoff simulates the
  extraction as a straight resistor of that length; the model would count each bend
  about 0.92 w shorter. Fix: stripes sized as draw.rppd sizes them (the match and
  the simulated netlist equal the schematic), and few bends (0 to 5): read by the
  kit's model, the folds would be 1.2 to 2.0% short (XRH 3.6%; printed by the
  script). Not run: the circuit with the model's fold lengths.
- **The replica loop rang on the extracted block (extracted).** Symptom: atten_rel
  at ff_cold, the gate offset after the +20 mV VDD step settled in 42.7 ns against
  9.6 on the schematic (the project's row atten_bias_loop_settle: at most 20 ns),
  ringing at about 110 MHz. Cause: the first floor plan stood the long resistors in
  the bias row (27 um tall), so every riser to the channel was 25 um long, and
  spread the loop's devices along the rows: its inner nodes IC, FR, PR, DR, Y and NB
  carried 17 to 30 fF of wiring each. A scratch deck (the attenuator alone, VC at
  0.208 VDD behind 370 ohm, ff_cold) read 44.6 ns extracted, 11.5 ns on the
  schematic, and 16 ns with 20 fF on IC or FR alone. Fix: the resistors hang under
  the tie bar, the PMOS stand on the channel, the loop's devices are grouped above
  and below it, the track pitch is 1.2 um: 8 to 18 fF on those nodes, 19.63 ns at
  ff_cold (atten_rel), 6.5 to 11.0 ns elsewhere: met, with 0.4 ns to spare at
  ff_cold. The margin is the circuit's: with no wiring capacitance at all the scratch
  deck reads 11.4 ns; a larger XCC or less loop gain would widen it (not tried here).

  The block in that state, as the cell's header recorded it (drawn 24167 um2, 308 fF
  of extracted wiring, signoff/atten.toml --only drc,lvs,pex; XCC to VSS as the
  drawing then had it; before XRNC): extracted / schematic, `signoff sim ...
  --samples 0`, one corner a run. The macro's columns have every block extracted but
  the buffer, against all schematic.

  | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
  |---|---|---|---|---|---|
  | atten_block isolation dB | 40.2 / 40.4 | 40.7 / 41.3 | | | 39.6 / 39.6 |
  | atten_rel isolation dB | 42.5 / 43.4 | 42.7 / 44.3 | 48.4 / 51.4 | 37.6 / 37.7 | 41.9 / 42.4 |
  | atten_rel loss dB | 2.21 / 2.25 | 2.47 / 2.52 | 2.05 / 2.10 | 2.68 / 2.72 | 2.22 / 2.26 |
  | series gate off - Vt mV | -79 / -81 | -109 / -111 | -125 / -127 | -9 / -9 | -13 / -15 |
  | replica loop settling ns (row 20) | 11.0 / 6.1 | 8.1 / 3.4 | 6.5 / 5.6 | 0 / 0.1 | 19.6 / 9.6 |
  | tau at the series gates ps | 372 / 341 | 373 / 343 | 345 / 316 | 372 / 345 | 365 / 333 |
  | macro isolation dB | 39.9 / 40.7 | 42.3 / 43.6 | 48.7 / 51.5 | 38.4 / 38.2 | 36.9 / 37.8 |
  | macro lin % FS | 5.83 / 5.64 | 5.22 / 5.03 | 5.86 / 5.61 | 5.98 / 6.02 | 4.29 / 4.26 |
  | macro s11 dB | -16.7 / -17.7 | -24.5 / -18.9 | -19.9 / -16.8 | -16.0 / -15.9 | -14.7 / -14.7 |

  Macro also: amplitude on 122.3 / 125.6 mV at ss_hot; rise at ss_cold 368.8 /
  338.4 ps; stress (largest |VGS|, |VGD|, |VDS|) at most 1443 / 1515 mV, at ff_hot.

- **The replica loop missed its settling row extracted (atten_bias_loop_settle).**
  Symptom: atten_rel bias_settle_ns 30.47 ns at ff_cold extracted (XCC to VDD, the
  sign-off state; signoff sim ... atten_rel --corner ff_cold), and 20.4 ns at the
  crossing ff_wcs, 1.32 V, -20 C (schematic). Cause: low phase margin, not a slow
  loop: with the loop opened at XNC's gate (scratch deck, the attenuator alone, VC
  0.211 VDD behind 370 ohm) the loop read 22 deg at 97 MHz extracted (32 deg at
  102 MHz schematic), DC gain 24 dB; the mirrors' nodes (IC, FR, DR, PR, Y), their
  poles lowered by the wiring, sit a few times above that crossing. Attempts (scratch
  deck, extracted, pm / crossing / settling at ff_cold; ff_wcs in brackets):
  1. XCC 2 to 4 pF: 47 deg / 60 MHz / 16.6 ns: the margin at the edge, 2.6 times the
     capacitor's area.
  2. XCC 6 / 8 pF: 59 / 67 deg, 13.5 / 14.4 ns: met, at 3 to 4 times the area, and
     the slow corners' settling grows as the crossing falls (ss_hot 17 ns at 4 pF
     with 5 kohm, below).
  3. Degenerating XNC (less loop gain, XCC 2 pF): 5 kohm 43 deg / 15.1 ns; 10 kohm
     56 deg / 52 MHz / 11.2 ns (54 deg, 14.1 ns); 20 kohm 72 deg / 6.8 ns but LC rose
     to 1.04 V at ss_cold, XPREF left saturation and the loop opened there (DC gain
     -26 dB); 8 kohm 51 deg, 19.3 ns at ff_wcs. XCC 3 pF with 6 kohm: 58 deg (58),
     15.4 ns at ff_wcs; 4 pF with 5 kohm: 64 deg, ss_hot 17.3 ns.
  Fix: XRNC 10 kohm in XNC's source, XCC kept at 2 pF (drawn: LVS match, DRC clean,
  rules 0 breaks; 25116 um2 against 24167). Extracted, atten_rel, one corner a run:
  bias_settle_ns 6.64 tt, 11.05 ss_hot, 14.71 ss_cold, 0 ff_hot, 10.93 ff_cold, 14.35
  at the crossing ff_wcs 1.32 V -20 C (benches/crossings.toml); atten_loop pm_deg 67.2
  tt, 79.4 ss_hot, 86.9 ss_cold, 52.8 ff_cold, ff_hot clamped (below). The lower loop
  gain moves the keyer-off series offset 4 to 8 mV lower: series_off_vt_mv -84.1 tt,
  -114.9 ss_hot, -132.6 ss_cold (row -140 to -60: 7.4 mV left at ss_cold), -8.9
  ff_hot, -16.0 ff_cold. Also extracted (`signoff sim signoff/orca_keyer.toml BENCH
  --corner C --samples 0`, one corner a run; tt, ss_hot, ss_cold, ff_hot, ff_cold):
  atten_loop crossing 38.1, 21.6, 13.1, none, 55.6 MHz, DC loop gain 18.4, 17.7,
  13.6, -66.4, 18.5 dB; macro lin 6.00% FS ff_hot, 5.82% ss_hot; amplitude on
  127.2 mV ff_hot, 122.5 mV ss_hot; isolation 38.4 dB ff_hot, 44.3 dB ss_hot; rise
  370.7 ps at ss_cold; S11 -24.4 dB at ss_hot. Not run: the ss_hot mismatch row
  (samples 10) after the change.
- **No unity-gain crossing at ff_hot (atten_loop, extracted).** Symptom: DC loop gain
  -66.4 dB, peak -54.8 dB. Cause: by design the loop holds Ic at zero there (the
  series threshold lies within 0.1 V of VL, cells/atten.spice header): XNC is off and
  XMSR holds LC at 0.08 V. Fix: none needed for stability (nothing can ring); the
  bench prints clamped = 1 and pm_deg = 180 where the gain stays 6 dB or more under
  unity at every frequency, and fails otherwise.

### The shunt gate's own reference and the off-at-trough rule (D1, R2)

Figures below: atten_rel, `signoff sim signoff/orca_keyer.toml atten_rel --corner C
--schematic --samples 0` (one corner a run, scratch copies of the cell; the committed
cell is unchanged), and the whole-macro lin bench where named. The committed cell,
same bench and flags (tt, ss_hot, ss_cold, ff_hot, ff_cold): block lin (transient)
6.56, 8.13, 6.92, 5.32, 3.77% FS; loss 2.25, 2.53, 2.10, 2.70, 2.26 dB; isolation
45.12, 46.09, 53.78, 39.21, 43.88 dB; shunt_on_vt_mv -67.4, -120.2, -197.5, +88.4,
+45.7; off_trough_vgs_mv +48.1, +23.4, +18.8, +102.2, +101.1; macro lin 5.89% ss_hot,
5.41% ff_hot (amplitude fully on 126.24 and 133.28 mV).

- **An exact shunt reference costs linearity (attempt 1 of atten_shunt_reference,
  ideal stand-in).** Symptom: with the shunt gate held at its own threshold less
  50 mV keyer on at every corner (an ideal source in series with XRG3, offset fading
  linearly to zero at VC = VL; a direction, not a result), shunt_on_vt_mv -57.0,
  -58.0, -50.2, -54.1, -52.7, but block lin 6.51, 8.13, 7.10, 6.65, 5.73% FS (worse
  at ss_cold, ff_hot and ff_cold), loss 2.27, 2.63, 2.36, 2.42, 2.09 dB (0.26 dB
  worse at ss_cold, 0.28 dB better at ff_hot), isolation within 0.5 dB; macro lin
  5.96% ss_hot and 5.76% ff_hot (5.89 and 5.41 without), amplitude fully on 124.83 and
  137.07 mV. Cause: with the series gates referenced (D1), the shunt's knee no longer
  helps the window: held just under threshold at the slow corners it conducts into
  the top of the window and lowers the on level; pulled down at the fast corners it
  starts conducting later in the window. The earlier study's 3 points at ss_cold were
  read with Rs = 500 ohm, before the generator was built. Fix: none; the shunt gate
  stays on VS (the better design).
- **An open-loop shunt replica does not track the shunt's threshold (attempt 2,
  transistors).** Symptom: a diode-connected shunt replica (200/0.3 um, 40 fingers,
  fed twice XPB's current) switched onto G3 by an NMOS on VC (2/0.5 um), XRG3 raised
  to 5 kohm: the replica's level minus the shunt's triode-fit threshold -55 tt, -94
  ss_hot, -82 ss_cold, -9 ff_hot, +13 ff_cold mV (scratch DC; 107 mV of spread);
  atten_rel (tt, ss_hot, ss_cold, ff_hot, ff_cold): shunt_on_vt_mv -37.8, -100.3,
  -114.6, +7.4, +38.4; block lin 11.70, 8.16, 8.93, 14.02, 14.29% FS; tau at G3
  (tau_vs_ps) 344 to 512 ps against 225 to 236 with 250 ohm. Cause: (1) the row's
  threshold is a triode fit over the gate's range up to VDD, and a diode at a fixed
  current density sits 60 to 110 mV higher against it at the fast corners than at the
  slow ones (scratch DC of one 5/0.3 um finger: at 0.3 uA/um -56, -84, -75, -26, -1
  mV), against the +-40 mV that D1 allows the offsets; (2) the switch conducts while
  VS is already high, so G3 is pulled 170 to 510 mV under VS in the middle of the
  window at the fast corners. Fix: none.
- **A loop replica would not track it either (attempt 3, scratch study).** A triode
  threshold extractor (two shunt replicas at equal VDS, widths 1:2, gates D apart, a
  loop setting equal currents, so that V1 - D = Vt for a linear triode conductance)
  against the same fit: V1 - D - Vt +26, +15, +5, +61, +63 mV (D = 0.3 V, VDS 20 mV)
  and +43, +19, +23, +74, +92 mV (D = 0.15 V): 58 to 73 mV of spread. A signed offset
  (up at the slow corners, down at the fast ones) also needs a source and a sink on
  G3 and a matched pair on VS, two generators of the series generator's size; with
  attempt 1 showing no row to gain, it was not built.
- **The off series devices conduct at the RF trough at every corner
  (atten_off_rule).** Symptom: extracted (signoff sim ... atten_rel --corner C
  --samples 0), off_trough_vgs_mv +53.1 tt, +30.3 ss_hot, +24.7 ss_cold, +105.95
  ff_hot, +104.8 ff_cold: over the threshold at every corner (the plan's inequality
  asks at most -100 mV). Cause: keyer off, the 1.5 kohm gate resistor leaves each
  series gate floating at 4 GHz between its source and drain: at ff_hot RFIN swings
  -0.255 to +0.323 V and G1 0.122 to 0.379 V, half of it, so VGS at the trough and
  VGD at the crest peak alike at the gate's DC level plus about half the swing (0.12
  to 0.15 V). The rule asks the keyer-off gate at Vt - 0.25 V, while D1's row
  atten_series_gate_off and the linearity study hold it at Vt - 0.1 V +- 40 mV. At the
  fast corners it is not even there: at ff_hot the generator adds nothing (gate on VL,
  series_off_vt_mv -19.8), and at ff_cold its replica, biased in saturation, puts the
  gate at Vt - 21 mV, not Vt - 0.1 V (the same triode-against-saturation spread as in
  attempt 2 above).
  Attempts (stand-ins in scratch copies of the cell, a direction):
  1. Series gates pulled down 105 mV keyer off at the fast corners, fading linearly
     to zero at VC = VDD: off_trough_vgs_mv +34.3 ff_hot, +43.1 ff_cold; block lin
     6.23 and 7.98% FS (5.32 and 3.77 without); isolation 53.8 and 62.9 dB.
  2. The same with 205 mV: -28.3 and -26.3 mV (off at the trough, short of the -100 mV
     margin); block lin 8.15 and 12.55% FS; macro lin at ff_cold 12.58% FS (locked
     limit 10; 4.56 without, same bench and flags).
  3. Vrf about 0.1 V from an rppd divider to VDD (transistor-level cell change):
     the keyer-off trough does not move (largest VG1 - min(VRFIN, VMID) 0.384 V against
     0.386 V at ff_hot, 0.542 against 0.543 V at ss_cold; the bench's figure reads
     +136.7 / +99.5 mV because it subtracts the on-state Vrf). Cause: keyer off, the
     shunt ties MID, and through Rp1 and Rp2 RFIN and RFO, to VSS; Vrf reaches the path
     only when the shunt is off.
  4. Series gates pulled down 160 mV at the keyer-off level only, released linearly
     between VC = 0.207 VDD and 0.235 VDD, under the window's start (0.2 Vm): block lin
     unchanged (6.56, 8.13, 6.93, 5.31, 3.77% FS), off_trough_vgs_mv -39.9, -57.1,
     -48.0, -0.8, +10.7; isolation 55.0 to 67.9 dB; series_off_vt_mv -241 to -257 at
     tt and the slow corners, outside the row atten_series_gate_off (-140 to -60 mV,
     read keyer off); macro lin at ff_cold 4.56% FS, as without; macro amp at ff_hot
     132.31 mV on and 57.94 dB isolation (132.31 mV and 39.93 dB without); rise at
     ss_cold 359.0 ps (380.4 without).
  5. A second shunt at RFIN (30/0.3 um, its gate on VS through its own 250 ohm), so
     that the buffer is loaded keyer off: at ff_hot off_trough_vgs_mv +62.0, block lin
     3.12% FS, isolation 45.7 dB, loss 3.01 dB (block row at most 3 dB: missed), macro
     lin 2.88% FS and amplitude fully on 129.09 mV (133.28 without); at ss_hot
     -27.5 mV, block lin 11.94% FS, loss 2.68 dB.
  6. Attempt 4 as transistors (scratch cell): a PMOS pair (VC against a tap VT of the
     VL-copy divider at 0.215 VDD, tail one XPB unit), its VC side mirrored against
     half the tail into a node whose inverter switches a sink of 6 bias units
     (NB mirror) on each series gate and a 10-unit PMOS source into VC (the sinks'
     current back into VC). atten_rel (tt, ss_hot, ss_cold, ff_hot, ff_cold):
     off_trough_vgs_mv -7.6, -21.3, -22.5, +45.6, +33.7; block lin 6.62, 8.20, 6.94,
     5.35, 3.83% FS; isolation 59.1 to 64.2 dB; series_off_vt_mv -210 to -232 at tt
     and the slow corners; tau at the series gates 529 to 578 ps (330 to 359 without).
     Macro: lin 5.97% ff_hot and 6.18% ss_hot (5.41, 5.89 without); amp at ff_hot
     132.25 mV, 56.22 dB, pulling 1.78% (0.057 without); **rise at ss_cold 697.7 ps
     (locked limit 500 ps; 380.4 without)**. Cause: the comparator runs on 11 to
     22 uA, so its output node slews for 1 to 2 ns after VC passes VT and the sinks
     hold the gates down into the rise; at the fast corners the sinks sit in triode
     (gates near 0.1 V) and pull 130 mV, not 160.
  7. The same with sinks of 9 units and a 15-unit source: off_trough_vgs_mv -25.2,
     -38.5, -40.7 (tt, ss_hot, ss_cold), +18.5 ff_cold; at ff_hot the bench's level
     placement failed (the levels do not cover 0.2 Vm: VC steps up by the
     sink-to-source mismatch when the comparator releases, VL moves -16 to +7 mV over
     the corners in a DC sweep). Faster comparators (tail 4 or 8 units) gave no pull-down at
     the slow corners in a scratch DC sweep (their tails likely short of headroom at
     1.08 V; not analysed further).
  Fix: not made; the committed cell is unchanged. Attempt 4 shows the rule can be met
  without touching the window; built as transistors (6, 7) it costs the locked rise
  row at ss_cold unless the comparator is fast (tens of uA more, with headroom at
  1.08 V), needs the VC source matched to the sinks over the corners, and takes the
  project row atten_series_gate_off (read keyer off, -140 to -60 mV) out of its band
  at tt and the slow corners: there the rule and that row can't both hold (ss_cold:
  -135 mV keyer off already leaves +19 mV at the trough).

## ctl_driver (control driver)

- **Tail mirror short (first cut).** Symptom: VL 333 mV at tt, Itail 12% short.
  Cause: the replica diode at Vds 0.43 V against the tail at 0.14 V, with a strong
  drain-voltage effect in the model. Fix tried: longer L.
- **Tail in triode at every corner (first cut).** Symptom: model Vdsat 0.12 to 0.24 V
  against a tail Vds of 0.09 to 0.14 V; VC + VS moving 9 to 15% of Vm across the
  transition. Cause: no headroom under a VL of at most 0.238 V (0.22 VDD at 1.08 V)
  for both the tail and the pair. Fix (second cut): a 720u/0.3u low-density tail,
  followers at l = 0.25u so the tail node moves less, and a replica loop.
- **Plain diode replica tracks the wrong way.** Symptom: VL at ss_cold 60 mV above
  ss_hot, while ss_hot needs VL >= 0.21 V for tail headroom and ss_cold allows at
  most 0.238 V. Cause: a weak-inversion Vgs reference falls about 1 mV/K. Fix: a
  replica loop with VREF = 0.167 VDD plus an rppd term (now 0.160 VDD + 8 uA x
  6.4 kohm; the cell's header gave VL as 0.206 to 0.209 VDD, run not named; the
  sign-off run of commit 4f8b38d, extracted, reads VL 222.3 mV at ss_cold to 269.2 mV
  at ff_cold over the five corners).
- **Unequal loads on VC and VS.** Symptom: tau_vc 140 to 150 ps against tau_vs 55 to
  75 ps; sum deviation 9 to 15%. Cause: the attenuator loads VC with about 300 fF and
  VS with about 150 fF at mid transition (first-cut attenuator; a later one, .ac at
  200 MHz on the attenuator alone in a scratch run, schematic, tt, ss_cold and
  ff_cold: 110 to 230 fF on VC, the two series gates behind 500 ohm each, rising with
  VC; 15 to 43 fF on VS, the shunt gate; 140 to 180 fF apart over mid transition).
  Fix: a 150 fF balance MIM on VS.
- **The driver squares the Gaussian.** Symptom: normalised VC off the normalised CTLP
  pulse by 17 to 21% (first cut), 10 to 14% (second cut, driver bench), 15 to 21% in
  the whole macro (keying bench). Cause: the pair's linear range is narrower than the
  input swing needed to steer fully at every corner; no headroom is left for
  degeneration. Fix: not found; full steering was kept, the tracking row is pending.
- **VC + VS not constant within 2%.** Symptom: 2.9 to 4.5% of Vm (second cut). Cause:
  the tail node moves 20 to 30 mV across the transition as the on device enters
  triode, and the tail's output conductance turns that into 3 to 5% of Itail; the
  attenuator's gate load is non-linear. Fix: not found yet; pending.
- **Slow start-up of the replica loop.** Symptom: the macro's start-up row read 17.6
  ns at tt, 24.3 ns at ss_hot and 55.4 ns at ss_cold (limit 20 ns; startup bench,
  first full run), while the oscillator alone starts in about 2 to 3 ns. Cause: the
  driver's VL settles in 70 to 170 ns behind a 10 pF compensation cap, and the port
  amplitude follows VL. Fix (third pass): the 10 pF compensation MIM on the tail
  gate removed, a faster OTA (100 uA tail, 16u/0.25u inputs; opened-loop .ac in a
  scratch run: unity gain 132 to 193 MHz, phase margin 71 to 76 degrees; that run
  opened the rest state only and left XMA's gate load off X, see the fourth
  iteration below: 41 to 55 deg), the bias
  mirror doubled: VL within 1% of final 3.9 to 5.1 ns after the ramp (drv_levels),
  macro start-up 4.5 ns at ss_hot and 5.5 ns at ss_cold (startup bench).
- **Faster loop moved VC + VS more.** Symptom: removing the 10 pF alone raised the
  sum deviation from 3.1 to 4.0% at tt. Cause: the tail's Cgd moves its gate when the
  tail node moves, and the cap no longer holds it. Fix: the faster OTA holds the gate
  (3.9% at tt). Pending.
- **Equal MOS gate loads on VC and VS made the sum worse.** Symptom: copies of the two
  series gates on VS and of the shunt gate on VC, in place of the 150 fF balance MIM:
  sum deviation 4.35% at tt (from 3.90), 5.90% at ss_cold (from 4.47), and tau on VC
  133.7 ps at ss_cold (limit 130). Cause: balance needs C_VS(v) = C_VC(Vm - v), and
  an NMOS gate's capacitance steps at Vt, not at Vm / 2, so equal C(V) on both nets
  is the wrong symmetry; and a linear, balanced load in place of the attenuator gives
  the same sum deviation (3.95% at tt), so the attenuator's non-linearity is not the
  cause: the tail node rises about 22 mV during the pulse and the replica loop
  recovers slowly. Fix: not kept (the MIM stays); the next fix belongs in the
  driver's tail. Pending.

- **Split tail with rppd degeneration does not fit (fourth pass).** Symptom: two
  360u/0.3u sources joined by 50 ohm: worst source margin -24 mV at ss_hot, steering
  residue 2.9%, VL 256 mV (over 0.22 VDD); tracking only 12 to 15% (from 14 to 16%).
  Cause: 6.6 mV over Vdsat at ss_hot leaves room for about 6 ohm of degeneration
  against 1/gm of about 97 ohm; and one 122 ps pole on the 0.4 ns Gaussian already
  costs 3.4 to 3.6% of tracking. Variants (20 ohm, a 96u pair, a 0.3 to 0.62 V swing,
  a 1440u single tail) were worse on the sum, tau or residue. Fix: not adopted; the
  tracking and sum rows stay pending; a different topology (input pre-distortion, or
  an output stage with more headroom) was not weighed.

Fourth iteration (ORCA-KEYER design review, D2, D5, D6, D11): drv_levels with the
macro's wire loads, the new loop bench, and ten fixed-seed mismatch samples; every
figure schematic.

- **Tau over its row with the macro's wire loads (D2).** Symptom: tau on VC 132.6 ps
  at ss_cold (drv_levels with CwVC 15 fF, CwVS 10 fF, CwNB 20 fF; limit 130; 128.5 ps
  without them). Cause: 15 fF more on VC behind RL (405 ohm at wcs). Fix: RL 368 ->
  316 ohm (Itail +17%) and 60u followers (below): 122.8 ps at ss_cold (134.2 ps at
  ss_hot and 131.7 at ff_hot, where no row holds tau). Cost: driver supply 3.16 ->
  3.84 mA at tt, macro power 14.43 -> 15.25 mW at tt (power bench; limit 16).
- **Phase margin 41 deg in the mid-transition state (D5).** Symptom: loop bench, loop
  opened at the OTA input: 41.0 deg at ss_cold and 44.2 at ff_cold in the mid state
  (61 to 69 deg at rest and on). Cause: at rest and on, T hangs on VC or VS through
  the on device in triode, and the tail's Cgd is multiplied by gm x RL onto G; at mid
  transition both pair devices are saturated, T is a low-impedance node, G's
  capacitance falls and the unity gain rises (161 -> 244 MHz at tt) into the pole at
  X (RLR against XMA's gate). Leaving XMA's gate load off X, as the third pass's
  scratch run did, reads about 11 deg more (52 deg at ss_cold). Fix: the tail as 24
  units of 72u/0.6u (G about 15 pF; done for the mismatch below), a 1/12 replica
  (RLR 3.8 kohm, X's pole up) and a 200 uA OTA: 50.3 deg (ss_cold) to 62.9 deg.
- **Start-up 14.6 ns with the larger tail.** Symptom: startup_ns 14.6 at ss_hot,
  12.6 at ss_cold (drv_levels; limit 20) with the 15 pF gate and the 100 uA OTA.
  Cause: XMK leaves G about 25 mV short, and the OTA's small-signal settling on 15
  pF is slow. Fix: OTA tail 200 uA: 5.8 to 8.4 ns.
- **Mismatch moves VL out of its window (D6).** Symptom: ten samples at ss_hot
  (drv_levels --samples 10, third pass): VL 218.7 to 237.5 mV (sigma 6.8 mV, bound
  237.6) and tail margin -5.7 to 12.4 mV. Cause (scratch split of the mismatch by
  device group, operating points only, 12 to 40 seeds): the replica's single
  30u/0.3u tail unit against the 720u tail, 7 to 10 mV of sigma(VL) alone (VL =
  VDD - RL Itail, so a 1% current ratio error is 8.5 mV), the OTA's 4u/0.5u mirror
  3 mV, the reference 1.5 to 2 mV, the loads 1.5 mV; and a window of only 12 mV at
  ss_hot between VL's bound and the tail's need. Fix: tail 24 repeated units of
  72u/0.6u, replica two of them (1/12) with twelve series units of RL's own unit,
  OTA 24u/0.35u over 12u/1u, RL as four units, divider 1 um wide; pair 64u and
  followers 60u widen the window to about 24 mV; VREF re-centred. Ten fixed seeds:
  the higher low level at most 231.5 mV at ss_hot, 231.1 at ss_cold (237.6), 254.7 at
  tt (264); tail margin at least 8.6 mV at ss_hot. Left: sigma(VL) 4.1 mV at ss_hot,
  5.5 at ss_cold, 5.0 at tt (30-seed scratch run of the operating points, other seeds
  than the rows'), one of those 30 samples 3.1 mV over the bound at ss_cold; three
  replica units (1/8, +0.13 mA) read no better (5.3 mV at ss_cold), the rest being
  spread over the OTA, the reference and the loads.
- **A replica longer than the tail does not track it.** Symptom: a 90u/0.6u replica
  for a 45u/0.3u tail unit (same W/L, four times the area for the same current) gave
  Itail 0.96 mA in place of 3.0 mA at tt (scratch, drv_levels). Cause: the threshold
  moves strongly with L between 0.3 and 0.6 um. Fix: replica and tail share one unit;
  the unit itself went to 0.6 um.
- **Follower current is not a free lever.** Symptom: followers at 100 uA: tau on VC
  +9 ps at ss_cold; at 200 uA: steering residue 2.5% at ss_hot and VC + VS 9.4%
  (drv_levels). Cause: GP's rise is slewed by the 150 uA source; more current shifts
  both gates up. Fix: 150 uA kept, followers 40u -> 60u: their gate-source
  capacitance carries the input edge onto GP and GN (tau on VC -8 ps at ss_cold, VC +
  VS about 3 points nearer constant at ss_hot and ss_cold); 80u cost tail margin and
  moved VC + VS back up at ss_cold (4.4%).
- **XRB could not be drawn (D11).** Symptom: 1.5u x 0.46u rppd, under the kit's 0.50
  um minimum length. Fix: 1.6u x 0.5u, 125 ohm as before.
- **VC + VS still not constant (one attempt recorded).** Symptom: 2.96 to 5.10% of Vm
  across the Gaussian (drv_levels, all five corners; limit 2%; 5.10% at ff_cold).
  Attempt: the balance MIM re-swept on the fourth-iteration candidate (before the
  tail's final fingering and VREF), 96 / 150 / 216 fF: 4.2 to 7.4% / 3.0 to 5.7% / 4.5
  to 7.0% (tt, ss_hot, ss_cold, ff_cold): 150 fF stays. Cause: at mid transition T
  sits about 20 mV under its level at the ends and the tail current falls with it (Vm
  +20 mV static at ff_cold, 1.3%); and VC rises slower than VS falls by a ratio that
  moves over corners (tau_vs/tau_vc 0.79 at ff_cold, 0.95 at ss_cold), so no one cap
  balances every corner. Not fixed; the row stays missed.

The fourth iteration's cell as its header recorded it (drv_levels and loop, schematic,
the real attenuator and the macro's wire loads on VC, VS and NBIAS, all five corners;
estimated wire loads on X 5 fF, G 20 fF, T 15 fF, GP and GN 3 fF): beyond the notes
above, pair 48u -> 64u and tail 720u/0.3u -> 1728u/0.6u (tail margin at ss_hot 6.6 ->
12.7 mV), OTA 16u/0.25u over 4u/0.5u -> 24u/0.35u over 12u/1u at 200 uA (offset;
start-up), the replica ratio's share of sigma(VL) about 3 mV at ss_hot. VL 226.1 mV
ss_hot, 223.5 ss_cold, 248.6 tt, 272.0 ff_hot, 272.8 ff_cold (window 0.12 V to 0.22
VDD); tail margin 12.7 mV at ss_hot, 23.5 to 66.0 mV elsewhere; steering residue at
most 0.67%; tau on VC 122.8 ps at ss_cold (126.0 tt, 120.2 ff_cold; 134.2 ss_hot and
131.7 ff_hot, where no row holds it); VL within 1% of final 5.8 to 8.4 ns after the
ramp; loop phase margin 50.3 deg (ss_cold) to 62.9 deg (ff_hot), unity gain 90 to
150 MHz, DC gain 34 to 45 dB (mid-transition state, the worst of rest, mid and on);
driver supply 3.84 mA at tt (3.13 to 4.64 mA); macro power 15.25 mW at tt (power
bench). Not met: VC + VS (above); VC against the normalised CTLP 10.8 to 16.2% (the
pair's S-shaped transfer), 18.7% on the whole macro (keying bench, tt); a single
125 ps pole on the 0.4 ns Gaussian alone gives 3.6%.

Drawn and extracted (layout/ctl_driver.py; kit DRC and LVS through the driver's own
configuration, layout/rules.py; figures from drv_levels and loop, extracted unless said):

- **Device probes do not survive extraction.** Symptom: drv_levels read the pair's
  current, the steering residue and the tail's Vdsat from `@n.xd.xc.xm...` probes, and
  loop checked its stand-in against the cell's XMA the same way; the extracted block's
  devices are renumbered and its fingers merged. Fix: currents from the loads' voltages
  (no DC current leaves VC or VS but through RL), Vdsat from a bench copy of one tail
  unit held at the cell's G and T by controlled sources, RL from a bench copy of the
  load; the stand-in check moved to benches/loop_post.py, which reads the run's own
  cells. Same figures on the schematic at tt (scratch run: residue 0.2866 against
  0.2866%, tail margin 55.30 mV both ways).
- **Load units too close (DRC, drawn).** Symptom: pSD.b, EXTB.b, EXTB.c and Sal.b
  breaks between the RL units at a 0.6 um gap, and pSD.b between the OTA's input pieces
  at 0.6 um. Cause: the rppd PCell's SalBlock and EXTBlock reach 0.2 um past the body,
  and SalBlock needs 0.42 um; the PMOS pSD reaches 0.18 um past the Activ. Fix: 0.9 um
  between load units, 0.8 um between PMOS pieces.
- **Gate contacts beside their strap (DRC, drawn).** Symptom: Gat.b at the PMOS gate
  contacts. Cause: a contact under the first source strip sat 0.04 um from the poly
  strap that began at the first gate. Fix: the strap covers every contact.
- **A T column joined one row only (DRC, drawn).** Symptom: M3.d at the lower row's
  TR via. Cause: the T and TR columns started at the upper row's strap. Fix: the
  columns start at the lowest strap; LVS would have found it too.
- **VC and VS coupled by their own tracks (extracted).** Symptom: first extraction,
  VC 32 fF of wiring with 10.4 fF to VS (and 5.9 fF to VDD): VC and VS ran to the right
  edge on Metal4 tracks 0.4 um apart, and in a transition they move opposite, which
  doubles the coupling. Fix: no channel tracks for VC and VS; they leave on the load
  row's top lines 1.6 um apart, the pair's risers 3 um apart, VS's strap 1.2 um under
  VC's: VC 21.7 fF (2.7 fF to VS), VS 26.2 fF. Tau on VC at ss_cold 127.1 ps extracted
  against 122.2 ps on the schematic (row 130), phase margin 50.5 against 50.7 deg.
- **Wiring far over the estimates (extracted).** G 238 fF (estimated 20), T 147 fF (15),
  GP 15 and GN 16 fF (3), X 10 fF (5). Cause: the tail's and pair's drain strips beside
  their source strips and gates (84 fF T-VSS, 43 fF T-G, 7 fF VC-T) are the PCells'
  own fingers, which the schematic carried only as junction areas. Effect on the rows:
  small (tau above; VC + VS 2.84 to 4.93% against 3.04 to 5.04% on the schematic, still
  NOT met; the loop's margin 0.15 to 0.3 deg lower). Extracted against schematic, all
  five corners (fourth iteration's sizes): tau on VC 129.6 / 125.2 ps tt, 137.4 / 133.2
  ss_hot, 134.5 / 130.6 ff_hot, 123.9 / 119.5 ff_cold; phase margin 52.8 to 62.8 deg
  away from ss_cold; start-up 5.8 to 8.8 ns; VL and the tail margin unchanged (DC; no
  wiring resistance extracted). Ten fixed-seed mismatch samples, extracted: the higher
  low level at most 230.1 mV at ss_hot, 228.2 at ss_cold (bound 237.6), 253.1 at tt
  (264), 277.9 at ff_cold (290.4); tail margin at least 8.65 mV at ss_hot.
- **More gate load on VC would break tau; the lever was RL, with its current
  (extracted, scratch).** Symptom: with +76 fF on VC (the threshold-referenced gates,
  then estimated at +20 ps), tau on VC 147.6 ps at ss_cold (limit 130; scratch runs on
  the fourth iteration's extraction). Attempts: the RL unit 4u -> 4.6u wide (all twenty
  units, so RLR stays 12 RL and VL holds) 135.2 ps; 4u -> 5u (RL -20%) 129.0 ps, but
  the tail 4.8 mV into triode at ss_hot; 5u with the tail 24 + 2 -> 36 + 3 units
  (replica still 1/12) 128.3 ps, tail margin 2.7 mV at ss_hot, driver supply +0.67 mA
  (about +0.8 mW at tt, against the power row's 16 mW); a wider pair (x 1.25) +6.5 ps;
  a feed-forward capacitor CTLP -> VC worse. These are the constants RL_W, N_TAIL,
  N_REP, PAIR_W, FOL_W of layout/ctl_driver.py. Not applied: the threshold-referenced
  attenuator's load put tau at 222 ps (Fifth iteration, below), out of RL's reach
  within the power row.
- **A resized variant shorted X to VDD (drawn, variant).** Symptom: with the RL unit
  4.5 um wide (a test of the script's named sizes), LVS reported VDD and X shorted.
  Cause: the X column under the first load unit landed on a VDD riser crossing the X
  track's level. Fix: the column's x is chosen clear of every VDD riser; variants with
  pair 80u and 96u, followers 72u and 84u, RL unit 4.5 and 5 um, and a 36 + 3 unit tail
  then passed DRC, LVS and rules.py with only the constants edited (scratch, not
  committed).

Fifth iteration, with the threshold-referenced attenuator (the project's issue on corners
and the drawn core): drv_levels, loop and crossings, the core extracted unless said;
scratch runs are ngspice runs of drv_levels' own kept deck (its step and Gaussian, the
same extracted netlists) with one element changed, not committed.

- **Tail out of saturation at a crossing (extracted).** Symptom: slow MOS with fast
  passives, 1.08 V, 85 C: tail margin -10.8 mV (drv_levels, benches/crossings.toml,
  ss_bcs); fast and hot at 1.08 V: +0.9 mV. Cause: bcs rppd lowers RL (288 ohm), the
  loop raises Itail to 3.0 mA to hold VL (218 mV), and the on pair device in triode
  then drops 71 mV (T 147 mV) over a tail whose Vdsat sits at 158 mV in moderate
  inversion (PSP's Vdsat there falls little with width). Tried (scratch, ss_bcs 85 C
  1.08 V): tail 24 -> 36 units alone -3.4 mV; pair 96u (replica scaled) +9.9 mV but
  tau on VC +10 ps at ss_cold. Fix: pair 64u -> 80u with the replica device 1/12 of it
  (6.67u), tail 24 + 2 -> 36 + 3 units (replica still 1/12, so supply unchanged):
  least margin over the eight passives crossings 10.8 mV (ss_bcs, 85 C, 1.08 V), 17.0
  mV at ff_hot 1.08 V, 103.5 mV at ss_cold 1.32 V; cost +4 ps of tau on VC at ss_cold
  (222.3 -> 226.7 ps) and VC + VS 6.68 -> 6.85% at ss_cold, 7.70% at ss_hot. Layout:
  the script's constants PAIR_W, REP_W, N_TAIL, N_REP only; DRC, LVS, rules.py 0
  breaks. After the fix (drv_levels and loop, five corners): tail margin 31.0 mV
  ss_hot, 72.5 tt, 74.1 ss_cold, 49.7 ff_hot, 96.0 ff_cold; VL 222.3 (ss_cold) to
  269.2 mV (ff_cold); loop phase margin 55.8 (ss_cold) to 67.6 deg; start-up at most
  9.4 ns; supply 3.14 to 4.65 mA (3.84 at tt); ten fixed-seed mismatch samples: the
  higher low level at most 232.9 mV at ss_cold and ss_hot (bound 237.6), 251.8 at tt
  (264), 275.6 at ff_cold (290.4), tail margin at least 27.8 mV at ss_hot; keying at
  ss_cold 3 bursts, VC tracking 15.3% (row 5%; 13.4 to 14.8% before).
- **Tau on VC 222 ps with the threshold-referenced attenuator (analysis).** Symptom:
  drv_levels tau_vc_ps 222.3 at ss_cold (row 130). VC's 10-50% takes 61 ps (a fast
  pole of about 100 ps), its 50-90% 428 ps: VC reaches 0.80 V (about 67% of the swing)
  200 ps after the step, then creeps. Cause, split in scratch runs (attenuator edited
  for the analysis only): the series gates' resistors cut 160.9 ps; the gate network's
  currents off (its VC sink and the gate sources) 174.5 ps; both 62.7 ps; the driver
  alone with only the network's 20 um sense gate on VC 56.9 ps. So the driver's own RC
  is about 60 ps; the rest is the two 70 um series gates (about 2 x 200 fF) behind
  RG/2 = 825 ohm (wcs), which leave RL / (RL + RG/2) = 29% of the swing to a creep of
  about (RL + RG/2) 2 Cg = 0.4 to 0.5 ns, and the network's sink current (2 Ig, about
  220 uA at rest) fading late at the top of VC. Three attempts in the driver (scratch,
  ss_cold):
  1. PMOS pull-ups VDD -> VC gated by GN and VDD -> VS gated by GP (on only in the high
     state, so VL holds): 20u/0.13u 227.0 ps, 60u/0.13u 243.9 ps. Worse: GN's low
     level (about 0.45 V) leaves them about 0.1 V of overdrive at ss_cold, and their
     drain and gate capacitance slow VC's fast part and the followers.
  2. Feed-forward MIMs GP -> VC and GN -> VS (to overshoot VC's creep): 100 fF 231.4 ps,
     300 fF 273.0 ps. Worse: they load the followers, whose 150 uA sources slew.
  3. Lower RL: 1 kohm across each RL (RL 344 -> 256 ohm at wcs, tail unchanged, so VL
     leaves its window; a sensitivity run): 182.3 ps. Holding VL needs Itail up in
     proportion: 130 ps would need RL about 150 to 190 ohm, Itail about doubled (+2.5
     to 3 mA, +3 to 3.6 mW at tt against the 0.58 mW left under the power row's 16 mW,
     with the driver already over its 3.0 mA budget line). Not adopted.
  Not fixed: the row stays missed (226.7 ps at ss_cold with the tail fix above; 210.1
  to 243.6 ps over the five corners). The lever is in the attenuator's gate feed
  (lower gate resistors, or a faster fade of the network's VC sink), not in the driver
  within its power.
- **VC + VS not constant with the threshold-referenced attenuator.** Symptom: 5.3 to
  6.7% of Vm (drv_levels, five corners); the sum dips 87 mV at the Gaussian's peak
  (2.93 ns, ss_cold): VC reaches only 1.014 V there against VDD 1.079 V while VS is at
  0.24 V, so the dip is VC's creep above, not a timing skew of the two edges. Second
  attempt (the first: the balance MIM re-swept, above): a balance branch on VS that
  copies VC's slow branch, XRB 0.5 um wide, 0.5 / 1.0 / 1.5 um long (about 400 / 660 /
  920 ohm) against XCB 150 / 294 / 433 fF (scratch, ss_cold, pair 80u and tail 36 + 3):
  dip 6.40 / 8.28 / 10.1%, 6.43 / 6.69 / 7.41%, 6.60 / 5.25 / 5.34% of Vm, tau on VS
  165 to 338 ps. Best 5.25% (920 ohm, 294 fF) at one corner, with VS three times
  slower (the rise row's shunt edge). Not adopted. Third attempt: the first two tau
  attempts above (pull-ups, feed-forward MIMs) aimed at the same creep and slowed VC.
  Cause unchanged: a VS load cannot add the charge that VC lacks at the peak; only a
  faster VC (the tau note above) closes it. The row stays missed.

## osc_core and trim_bank

- **Loop gain short with a narrow pair.** Symptom: pair 24 to 48 um: loop gain 2.6 to
  3.0 at tt, amplitude 0.485 V at tt and 0.54 V at ff_cold (limit 0.5 V). Cause: the
  inductor's Rp (371 ohm) with a 2 mA tail gives about 0.5 V per side, and a narrow
  pair has too little gm per mA. Fix: a differential rppd across the tank (lower Rp)
  and a wide pair (gm/Id about 14).
- **Tail of 20 units short at ss.** Symptom: 1.95 mA (target 2.0 to 2.5). Fix: 21 units.
- **Loop gain below 3 at code 15.** Symptom: 2.83 at ss_hot, 2.86 at ff_hot
  (trim_sweep bench) with the real trim bank, where the stand-in capacitors had shown
  3.3. Cause: the bank's on-switch loss and the inductor's lower Rp at the lowest
  carrier. Fix: pair 240 um, fixed MIM re-centred to 8 fF, damping rppd 15 squares:
  3.04 at ss_hot, code 15 (osc bench); the largest amplitude is then 496 mV (code 0,
  ss_cold), so the two targets leave no more room in this structure.
- **Longer pair L lowers the loop gain.** Symptom: 0.15 to 0.25 um pairs: loop gain at
  code 15 2.66 to 2.88. Cause: gm falls faster than gds. Fix: L stays 0.13 um.
- **Trim bank not monotonic after a supply ramp.** Symptom: f7 = 3.9945 GHz,
  f8 = 3.9999 GHz at tt. Cause: the on plates sat about 0.9 V high after a 1 ns supply
  ramp and drained through 40 kohm with tau about 20 ns, so bit 3's switches were
  half off. Fix: pull-down devices on the plates themselves.
- **Non-binary steps.** Symptom: largest step 1.22% at ss_hot (7 to 8), 1.2 times the
  mean step, with the same 40 kohm feed and pull-down on every bit. Cause: a fixed
  per-bit plate capacitance (about 4 fF) in every bit. Fix: the plate feed and the
  pull-down scale with the bit's weight; since the drawn bank, every part on a plate is
  a unit's own (trim_bank, drawn).
- **A 10 um unit switch cost loop gain (first cut).** Symptom: branch Q (1 / (w Cu
  Ron/2)) about 27, and 5% of code 15's loop gain. Cause: the on switches' Ron lies in
  the tank at code 15. Fix: 16 um / 0.13 um: Ron about 58 ohm at ss, 85 C (933 ohm um),
  w Cu Ron/2 about 0.023 a side (Q about 43).

- **The oscillator's rows judged the easy code (ORCA-KEYER design review, D3).**
  Symptom: osc_loop_gain read code 8 (3.34 at ss_hot) while code 15 read 3.04 (3.00
  at ff_hot), and both amplitude rows read code 8 while code 0 reached 496 mV at
  ss_cold (osc bench, schematic). Cause: the rows pointed at the code-8 figures, and
  loop gain was held at ss_hot only. Fix: osc_loop_gain reads loopgain15 at every
  corner, osc_amplitude_min amp15_mv, osc_amplitude_max amp0_mv; codes 15 and 0 run
  with the control on and at rest, and each figure is the worse of the two (the
  attenuator's state moves code 15's loop gain by 0.3 to 0.7%, and which state gives
  the larger code-0 amplitude changes at ff_cold).
- **Block benches loaded the buffer with 100 ohm and the dummy with 1 Gohm (D2).**
  Symptom: osc and trim_sweep held the buffer's output on 100 ohm, trim_sweep gave the
  LN dummy an ideal 1 Gohm, and the driver's mirror was missing from NBIAS. Cause:
  benches written before the attenuator and driver existed. Fix: the real attenuator,
  control driver (from the host's 50 ohm levels), L-match and 50 ohm port, the
  dummy's rppd and the macro's wire loads, in both benches. On the first-cut core it
  moved code 15's loop gain from 3.267 to 3.268 (on) and 3.254 (at rest), tt
  (scratch run, osc bench, schematic).
- **The tank's wiring was a tenth of the drawn core's (D4).** Symptom: with the wire
  loads estimated from a floor plan (then in the osc_core and trim_bank headers: the
  240 um pair 85 fF a side, 28% of it LP-LN coupling counted twice; the bank's switch
  straps and plates 20 fF more at code 8, its buses 9 fF: 2.0 fF a plate, 2.4 fF plate
  to plate, 0.3 fF plate to gate, 4.8 fF a side of top-plate bus, 2.0 fF LP-LN) and
  the fixed MIM removed, code 8's small-signal tank went from 1.075 to 1.142 pF a side
  at tt: about 3.83 GHz in place of 3.95 (.ac of the osc bench, schematic). Cause: the
  first estimate was 10 fF of plain wire per side; the pair's own Metal1 straps
  against the sources and the gates, which the kit's Magic extraction counts, were not
  in it. The junction rule gave each finger its own 0.34 um drain, twice the drawn
  drain of a multi-finger PCell (31 fF a side too much on the pair; the kit model's
  own rule now). Fix: pair 216 um (from 240), the bank's unit 4.55 um (from 4.65),
  fixed MIM 3.1 um (from 2.3) to re-centre code 8 at 3.950 GHz at tt (osc bench,
  -1.24%; the tank then about 1.07 pF a side at code 8, 0.91 pF at code 0, 1.21 pF at
  code 15, .ac of the osc bench's tank, schematic), and the damping moved (next note)
  to pay for the gm lost (about 4%; a pair micron is about 2.7 fF a side with its
  wiring).
- **Flat damping spends code 15's loop gain on code 0's amplitude.** Symptom: with the
  honest wiring and the 216 um pair, the flat 15-square rppd across LP-LN left code
  15's loop gain at 3.21 at tt (scratch run, osc bench, schematic; about 2.98 at
  ss_hot by scaling), while code 0's amplitude was 489 mV at tt. Cause: the inductor's
  loss is largest at code 15 (lowest carrier) and the flat resistor loads every code
  alike, so the amplitude falls 18% from code 0 to code 15 and the loop gain must be
  bought at code 15 with an amplitude that code 0 cannot afford (the first cut: a
  flat 3.9 kohm rppd across LP-LN and 20 kohm x 2^n plate feeds; loop gain 3.00 at
  code 15, ff_hot, against 3, and 496 mV at code 0, ss_cold, against 500). Fix: no flat
  resistor; the trim bank's plate feeds (9 kohm a unit, scaled 1/2^n with the bit)
  damp the tank only through off bits: 0.70 mS a side at code 0 (0.71 at ff_hot;
  the inductor's 2.3 mS), 0.20 mS at code 15 (0.16 at ff_hot) (the bank alone, .ac,
  schematic before drawing). With 10 kohm feeds, code 15's loop gain 3.52 at tt
  (from 3.21), code 0's amplitude 482 mV (from 489; tail 21 units, scratch runs, osc
  bench).
- **Too much feed damping moved the largest amplitude to code 15.** Symptom: 7 kohm
  feeds: at ff_hot code 15's amplitude 452 mV over code 0's 443 mV, and code 15's loop
  gain over code 8's (scratch run, osc bench, schematic). Cause: rppd is 10% low at
  the fast corners, so the loss at code 0 overtook the inductor's slope. Fix: 9 kohm;
  code 0 is the largest at every corner (a scratch run of trim_sweep printing every
  code's amplitude; flat within 3 mV at ff_cold, where code 14 reads 0.06 mV under
  code 15); 433 to 456 mV over the codes at tt (osc bench, schematic).
- **Amplitude margin at code 0 3.4% with 21 tail units.** Symptom: 483 mV at ss_cold
  (code 0, on) against 500, while code 15's loop gain had 8.5% (scratch runs, osc
  bench, schematic, both states). Fix: 20 units (2.01 mA at ss_cold, the architecture's
  target 2.0 to 2.5 mA): 464 mV at ss_cold and 3.19 at ss_hot (osc bench).
- **Largest trim step over 1.2% at ss_cold.** Symptom: 1.21% (code 0 to 1) with the
  4.65 um unit and the wiring above (trim_sweep, schematic). Cause: the code-0 tank is
  the smallest and the MIMs are 10% up at ss, so the LSB is the largest share of it.
  Fix: 4.55 um unit (LSB 20.4 fF at tt), fixed MIM 3.1 um to re-centre: 1.13% at
  ss_cold, 0.91 to 1.12% elsewhere. In that state (schematic, the floor plan's
  wiring): Cx about 18 fF a plate as the tank reads it; the bank alone (.ac, tt) 180 fF
  a side at code 0 and 485 fF at code 15; a 0.93% mean step at tt; code 8 adding about
  0.34 pF a side (8 Cu on, 7 Cu Cx / (Cu + Cx) off) with the buses.
- **The loop gain read a device probe that the extraction takes away.** Symptom: the
  osc bench read the pair's gm from `@n.xo.xm1.nsg13_lv_nmos[gm]`; once osc_core's
  layout key is in the macro's configuration, its extracted netlist has the fingers
  merged into renumbered devices (X0, X4), so the probe names no device (the old bench
  was not run on the extracted core). Fix: gm measured through nodes and source
  currents (osc bench header): 0 V sources between the tank and the core's LP/LN, the
  TAIL net labelled in the layout, two .ac runs at 1 kHz at the .op (1 V on the LP
  side; 1 uA on IREF) solved for gm - gds and gm + gds. On the schematic it equals
  the probe: tt, codes 8, 15 and 0 in both control states, gm 15.7661 mS and gds
  1.28517 mS by both, loop gain old/new 3.53104/3.53104 (code 8), 3.47198/3.47198
  and 3.45531/3.45531 (code 15, on and at rest), 3.61746/3.61746 and 3.59783/3.59783
  (code 0); ss_hot the same to six digits (3.18754 at code 15 at rest); osc bench,
  schematic, a scratch copy printing both.
- **Code 8 a little lower on the drawn core.** Symptom: 3.9474 GHz at tt (-1.31%)
  where the schematic read 3.9504 GHz (-1.24%) (osc bench, extracted, fixed MIM
  3.1 um). Cause: the drawn core's wiring came out 78.5 fF on LP and 78.3 fF on LN
  against the floor plan's 76.9 fF, mostly to VSS (20.1 and 19.3 fF against 17.7):
  the spines' stacks up to TopMetal1 and the straps over the MIMs, which the scratch
  drawing of the estimate did not have. Elsewhere as estimated: to TAIL 37.7 fF (LP)
  and 38.2 fF (LN) against 38.0; LP to LN 10.4 fF against 10.6; TAIL to VSS 11.3 fF
  and to NBIAS 3.0 fF (3 fF in all estimated); NBIAS to VSS 11.5 fF (the tail's gate
  bar). Fix: the fixed MIM from 3.1 to 2.95 um (14.9 to 13.5 fF a side): 3.9496 GHz at
  tt (-1.26%), osc bench, extracted. That state (core extracted, trim bank schematic
  with its estimated wiring; osc bench, every corner, worse of the two control
  states): loop gain at code 15 3.187 (ss_hot) to 3.754; amplitude at code 0 at most
  463.6 mV (ss_cold), at code 15 at least 407.3 mV (ss_hot); gm 15.8 mS at tt and
  14.7 mS at ss_hot, gds 1.29 and 1.19 mS; code 8 3.9412 (ff_cold) to 3.9501 GHz
  (ss_cold); the schematic read the same within 0.003 in loop gain and 0.4 mV.

## trim_bank, drawn

- **Code 8 lower again with the drawn bank (extracted).** Symptom: 3.9433 GHz at tt
  (-1.42%, osc bench, core and bank extracted, fixed MIM 2.95 um). Cause: the drawn
  bank (unit by unit, its own wiring) added about 3.6 fF a side at code 8 against the
  floor plan's estimate. Fix: fixed MIM 2.5 um square (9.8 fF): 3.9493 GHz (-1.27%; osc
  bench, tt, core and bank extracted); with the 4.45 um unit (next note) it is 3.66 um.
- **Largest trim step 1.212% at ss_cold on the drawn bank (extracted).** Symptom:
  trim_step 1.212% (code 0 -> 1, trim_sweep, ss_cold, core and bank extracted) against
  1.2%, with the 4.55 um unit (31.8 fF); 1.134% on the schematic with the floor plan's
  wiring. Cause: the drawn plates carry less wiring than estimated, so the LSB grew
  (20.7 fF a side, bank bench, tt, extracted), and the step is largest where the tank
  is smallest (code 0). Attempt 1, fix: unit MIM 4.45 um (from 4.55): LSB 19.6 fF a
  side (bank bench, tt, extracted), code 8 down 12.1 fF a side; fixed MIM 3.77 um read
  code 8 at 3.9474 GHz at tt (-1.31%, osc bench, extracted) and the step 1.136% at
  ss_cold; fixed MIM 3.66 um: code 8 3.9493 GHz at tt (-1.27%, osc bench and make
  trim-table), step 1.137% at ss_cold (trim_sweep, extracted), monotonic. Trim rows
  (trim bench, extracted, 27 C): 0.384% tt, 0.243% ss_hot, 0.176% ff_hot; mismatch (10
  samples) at most 0.439% (tt); osc at ss_hot: loop gain at code 15 3.207, amplitude
  409.7 mV (code 15) to 445.5 mV (code 0). Not run on this change: trim_sweep at tt,
  ss_hot, ff_cold, ff_hot; osc at ss_cold and ff_cold; drift, startup, keying.

- **Shared plate nets made the drawn bank non-binary.** Symptom: the first drawing
  (one column, the bit's plates joined by a Metal3 bus a bit down to the pull-downs
  and feeds below the column) extracted 28.5 fF on bit 0's plate and 70 fF on bit 3's
  (8 units): 28.5 against 8.7 fF a unit, and a 12.9 fF bus-to-bus coupling between
  PP0 and PP1 (signoff extract, trim_bank). Cause: a bit's bus runs from the channel
  below the column to its highest unit, whatever the number of units, so bit 0's one
  unit carried the longest bus a unit; neighbouring buses coupled over the column's
  height. Narrower buses at a wider pitch, each cut at its bit's top row, brought it
  to 15.3 against 7.6 fF a unit, still about 1.5 x the 7 -> 8 step by hand. Fix: every
  unit gets its own plates, feeds and pull-downs (the schematic changed with it, same
  devices a unit), so each plate's wiring stays inside its row: 6.2 fF on every plate,
  bank DNL 0.03 LSB (bank bench, tt, extracted) against 0.27 LSB with the buses.
- **A 308 um feed drawn in 6 or 8 stripes, or 38.5 um in 2.** Symptom: Sal.b, Sal.d,
  Rppd.a, Gat.b and CntB.b at the resistor's second contact (DRC). Cause: the kit's
  rppd PCell places that contact wrongly for these stripe counts and lengths. Fix:
  four stripes (b = 3) for every bent resistor, 308 um as two 154 um halves in series
  (LVS merges them); the later unit-by-unit bank no longer needs 308 um.
- **A stale extraction in the way of the next.** Symptom: `signoff extract
  signoff/trim_bank.toml` refused to run ("there is no file build/pex/trim_bank.spice",
  or "not an extraction of this cell" against the old one). Cause: the configuration's
  `extracted` key names the merged netlist that the extraction itself feeds. Fix: make
  pex extracts through layout/extract.toml, a configuration with no `extracted` key.
- **Unit plates lost their names.** Symptom: the trim_sweep bench's probes of
  xt.pp1_0 and the like found no vector on the extracted bank. Cause: the extraction
  names a net after the schematic only where the match is unique; the units of a bit
  are interchangeable. Fix: each plate's strap carries its schematic name as a text
  label (draw.label).
- **Per-unit devices slow the transients.** Symptom: trim_sweep at tt took 209 s
  (schematic) against 98 s with one plate net a bit. Cause: 30 plate nodes with their
  own pull-downs and feeds against 8. Weighed, not fixed: a per-bit pull-down on VMn in
  place of the plates' own ran 163 s; the binary bank was kept.

## Macro

- **Operating point failed.** Symptom: 'singular matrix: check node xdut.lndum', then
  a pseudo-transient operating point running for minutes. Cause: the LN dummy's
  middle node (two MIMs in series) had no DC path. Fix: a 21 kohm rppd to VSS, as
  the buffer's own gate feed.
- **S11 over the limit at the band edge.** Symptom: -8.8 dB at 4.0 GHz with a match
  sized for 100 ohm (4.0 nH, 0.8 pF). Cause: the macro's output impedance at RFO is
  61 - j23 ohm at 4 GHz (rest point, tt), not the 100 ohm assumed. Fix: the L-match
  recalculated for that impedance: 3.0 nH shunt, 1.2 pF series (rest-point S11
  -20.9 dB, tt).
- **S11 figure read the carrier's leakage.** Symptom: the probe tone 50 MHz from the
  carrier read -9.8 dB at ff_cold while its neighbours read -17 to -20 dB. Cause: the
  fitted carrier subtracted from a 40 ns record leaves skirts (its amplitude and
  frequency move slightly), which a rectangular window spreads over the near tones.
  Fix: Hann window over the record, tones kept three bins clear of the carrier, probe
  tones raised from 2 to 5 mV.

- **The supply rang past the stress limit on a fast ramp (ORCA-KEYER design review,
  S4).** Symptom: with VDD ramped from 0 in 1 ns under uic, the macro's VDD peaked at
  1.763 V at ff_hot (stress bench, extracted core, 1.32 V) and all three stress rows
  missed (VGS 1.659, VGD 1.716, VDS 1.666 V against 1.65); the supply's impedance seen
  by the macro peaked at 33 to 37 ohm near 580 to 640 MHz (benches/supply_z.sp, every
  corner). Cause: 44 pF of lossless MIM straight on VDD against the package's 1.5 nH
  and 0.2 ohm, Q about 29 (620 MHz; the review's 196 MHz is off by the square root of
  10: 1/(2 pi sqrt(1.5 nH x 44 pF)) = 620 MHz), and a stress bench that read only the
  settled keying train. Fix: the decoupling split into 3.75 pF straight on VDD and
  40.6 pF through 7.2 ohm of rppd (six arms, parallel Rd-Cd damping; the same MIM
  area): peak 7.6 to 8.4 ohm (row supply_z_peak, 10 ohm); the stress bench reads one
  record from 0 V through the host's stated 20 ns ramp, start-up and a keying train:
  at most 1346 / 1340 / 1430 mV (ff_hot); with the damping, the 1 ns ramp peaks at
  1.505 V. |Z| at 4 GHz rose from 0.8 to 1.0 ohm to 4.5 to 4.7 ohm (C1 is small on
  purpose): the carrier's ripple on VDD grew from 12 to 40 mV peak to peak at ss_cold,
  and VC's tracking of the control pulse (already open) read 13.1 to 15.4% of the swing
  against 12.7 to 15.1% (amp, startup and keying benches at the seven corners, scratch
  runs of the supply branch). A decoupling of 58.9 pF with 7.36 pF straight on VDD gave
  15.28% at ss_cold: no gain.
- **Start-up slower at the slow corners with the damped supply.** Symptom: startup.t_ns
  3.62 to 5.23 ns at ss_cold, 3.33 to 5.03 ns at ss_bcs (limit 20). Cause: undamped, VDD
  rang between 0.70 and 1.55 V after the 1 ns ramp and pushed the carrier to 168 mV
  against its settled 145 mV, so its 90% point came early; damped, VDD peaks at 1.22 V
  and settles in about 2 ns, and the carrier rises without overshoot (a 15 ns scratch
  run at ss_cold saving VDD). Nothing to fix: the new time is the honest one.

## Sign-off time and the benches (ORCA-KEYER design review, S7)

- **Sign-off took 45 minutes on 8 cores.** Symptom: `.ci/run` 2429 to 2691 s on 8
  cores, about 130 minutes of simulation on 2 (the last release's CI runs). Cause:
  seven full corners for every row that lists none (the lock's five and the two
  crossings kept as corners), long settled windows (trim_sweep 13.5 ns a code, osc
  20 ns a run, startup 150 ns, lin 96 ns), and ngspice's default Sparse 1.3 solver.
  Fix: the main configuration at the five corners, the rows worst at a crossing in
  signoff/crossings.toml; the windows cut where the figure holds; KLU. Before and
  after, and the seconds: doc/ci_time.md.
- **The attenuator's loop bench read its phase margin by the solver.** Symptom: at tt,
  atten_loop read 61.0 deg (keyer off) and 71.3 deg (on) under Sparse 1.3, 68.9 and
  68.3 deg under KLU, with the same circuit and operating point (DC loop gain 18.408 dB
  both). Cause: the loop break's 1 kH and 1 F: Sparse's reading moved with their size
  (68.86 / 68.34 deg with 100 H and 1 mF, 68.87 / 68.34 with 1 MH and 1 kF), KLU's did
  not (scratch runs of the bench's deck at tt). The driver's loop bench, with the same
  1 kH and 1 F, read the same under both. Fix: the break 1 MH and 1 kF. The phase
  margins that the last release quoted from Sparse (52.5 deg worst, ff_wcs) are
  replaced by the CI run's under KLU.

## Measurement (orca/measure.py)

- **Envelope edge read 50 to 90 ps long.** Symptom: a known 150 ps edge read as 200
  to 240 ps. Cause: the I/Q image at 2 fc needs a low-pass of at least T/2 = 125 ps,
  and a one-period baseband average subtracted before the mixer leaks a ramping
  carrier into the envelope. Fix: the T/2 average taken three times after the mixer
  (image nulls of third order), the baseband taken out by a one-period average taken
  four times, and rise_corrected, which takes the detector's known share out in
  quadrature (exact for Gaussian-like edges). One test case (150 ps edge at phase
  1.9 rad) still reads 6.1 ps long against the 5 ps bound: listed in
  tests/known_misses.txt. The rise row is judged on the raw (longer) reading.

### S11 at every band tone and the off state at its own frequency (ORCA-KEYER design review, S2 and S5)

From the s11 and amp benches at the seven corners (extracted core, schematic buffer,
`signoff sim ... --samples 0`, scratch runs of the branch that built them) and from
synthetic records in tests/test_measure.py.

- **Three band tones never read.** Symptom: 8 of 11 tones read at every corner; the
  three within 75 MHz of the code-8 carrier (3.90 to 4.00 GHz at most corners) were
  dropped silently. Cause: at its own frequency the carrier can't be told from the
  probe. Fix: two runs with the carrier moved by the trim code (code 15 below the
  band, code 0 above it), every band tone read in one at least, or the bench fails.
- **Readings biased by images.** Symptom: S11 read about 1 dB high at tt and ff_cold
  (-17.42 and -13.80 dB; refitting the old ff_cold record with image terms read
  -14.85 dB at the worst tone). Cause: a pumped port converts each tone to 2 fc - f;
  with tones on both sides of the carrier the images fell 1.2 MHz (tt) to 19 MHz
  (ff_cold) from other tones. Fix: each run's tones on one side of its carrier, and
  the images in the fit.
- **A code changed within one transient chirped the carrier.** Symptom: the second
  part of the record read -9.5 to -31.9 dB, its carrier 12 MHz under the settled one.
  Cause: the trim bank's plate bias settles over tens of ns after a code change. Fix:
  one transient per code, each from its own operating point.
- **Code 8 can't be one of the runs.** Symptom: at ss_bcs the code-8 carrier is at
  4.063 GHz, inside the band, and its near tones read garbage. Fix: codes 15 and 0,
  at or beyond the band's edges at every corner.
- **Readings drifted with the fitted carrier; small probes spread.** Symptom: synthetic
  readings 0.3 to 2 dB off, a tone at exactly 100 MHz dropped; with 2 mV tones the
  readings spread 0.2 to 0.6 dB with where the record starts. Cause: a plain sine fit
  of the carrier is pulled about 0.1 MHz by strong tones; a few uV of additive error
  from the transient itself. Fix: drift terms in the fit and the carrier's frequency
  corrected from it; 10 mV tones (the same readings as 5 mV, half the spread).
- **Off state read at the on state's frequency.** Symptom: isolation 0.40 dB high at
  ff_cold (43.39 against 42.99 dB; tt 43.75 against 43.60). Cause: the carrier moves
  0.5 to 0.9% between the states (pulling); a fixed-frequency fit over 24 cycles loses
  part of a carrier that slips. Fix: each state fitted at its own frequency, from the
  strongest line within 4.00 GHz +-10% (orca.measure.carrier_fit, shared with the burst
  finder); a test moves the carrier by 1% between two segments and reads both within
  0.1 dB.

### The rise figure's path (ORCA-KEYER design review, D8)

All from scratch Python runs on synthetic records (erf envelope edges of 150, 230 and
300 ps on a 3.95 GHz, 140 mV carrier at 8 phases) and on the port records of the rise
bench at tt and ss_cold (extracted core, schematic buffer).

- **The bench's path read the carrier's rise long, by the phase.** Symptom: the rise
  bench printed t_ps 445.4 ps at tt and 410.2 ps at ss_cold (raw reading; the row's
  figure), t_corrected_ps 414.8 / 376.8 ps. Cause: the one-period baseband average
  subtracted before the mixer carries part of a fast carrier edge with it (the same
  leak as the note above, now with a sign set by the carrier's phase); the T/2 low-pass
  has no null at fc, where the mixer puts the carrier's 2nd harmonic (7.1% of the
  fundamental at tt, 4.7% for the 3rd); the quadrature correction assumes a Gaussian
  edge and a Gaussian detector. Fix: orca.measure.rise_figure: no baseband removal, a
  low-pass of moving averages over T, T and T/2 (a null on every multiple of fc, where
  the mixer puts the baseband, the image and the harmonics), and the detector taken
  out by its own reading of a reference: the erf edge, carried by the record's own
  settled carrier (its phase and harmonics, fitted) and centred where the record's
  envelope crosses half its on level, whose reading equals the record's (bisection).
  The bench prints that as t_ps: 389.9 ps at ss_cold and 387.3 ps at tt (rise bench,
  extracted core, schematic buffer; the detector's reading 482.6 and 481.0 ps). Without
  a baseband step, all 24 known-edge cases read within 0.3 ps.
- **First version of that fix: a table of erf edges on a clean carrier** (mean of 4
  phases). Without a step the cases read within 3.3 ps, but the bench's harmonics
  (taken as 8% and 5%) with a 3 mV step put 15 of 24 cases 5.6 to 16.3 ps off. Cause:
  harmonics whose envelopes move leak past the kernel's nulls, by the phase. Fix: the
  reference carries the record's own settled waveform (above); 8 of 24 cases still
  miss, by the step alone.
- **Attempt: a global least-squares fit of the record.** Envelope as a 25 ps cubic
  spline times the settled carrier waveform, baseband as a 62.5 to 250 ps spline.
  Synthetic records read within 2 ps (3 mV step); the bench's records read 121 to 467 ps
  at tt depending on the baseband spline's spacing, and 331 or 227 ps at ss_cold for a
  0.1% change of the carrier frequency. Cause: a baseband spline with knots every 125 ps
  or closer can follow the 3.95 GHz carrier (it beat against the knot rate), and the
  real record's departures from the model (the off state's leakage carrier at another
  frequency and phase, harmonics whose share changes along the edge) were amplified.
  Not used.
- **Attempt: a sliding-window least-squares fit** (baseband and envelope as
  polynomials over a window of 1 to 2 periods, harmonics 2 and 3). Known edges read
  -250 to +330 ps wrong; the bench 47 to 810 ps. Cause: over one or two periods a
  polynomial baseband and a polynomial-times-carrier are nearly the same functions:
  the fit is ill-conditioned. Not used.
- **Attempt: iterative deconvolution of the kernel** (van Cittert, 5 to 40 passes).
  The phase spread of the reading grew from about 2 ps to 15 to 30 ps as the passes
  amplified the residue near the kernel's nulls. Not used.
- **Still missed (listed in tests/known_misses.txt, xfail):** with a 3 mV baseband
  step (100 ps edges, 0.1 ns after the control step; the bench showed at most 2.2 mV of
  baseband at tt and 1.8 mV at ss_cold in scratch runs with the tank stopped by
  0.5 ohm across LP-LN) 8 of 24 cases read 5.7 to
  7.6 ps off, and with the bench's harmonics added 8 of 24 read 5.4 to 7.5 ps off; a
  first-order edge (100 ps ramp through a lag of 60 or 100 ps, own rise 155.7 and
  235.1 ps) reads 5.0 to 15.9 ps long at 10 of 16 cases. Cause: what passes the mixer
  near fc from a 100 ps baseband edge is indistinguishable from carrier by a low-pass;
  the reference assumes an erf edge's shape, and a first-order edge's corner leaks
  into the kernel's image by the phase. Not fixed.

## model (real-number model, its bench and its planted fault)

- **Frequency fit refused at codes 0 and 15.** Symptom: the model bench stopped with
  'record holds 19.0 cycles, fewer than 20' (window 5 to 10 ns), then '20.0 cycles,
  fewer than 20' (5 to 10.5 ns), model bench, tt, core extracted, buffer schematic.
  Cause: fit_sine counts the cycles at its starting frequency, the strongest FFT bin,
  which sits up to one bin (1/span, 180 MHz) under the carrier, so a window of just
  over 20 periods at code 15's 3.73 GHz reads under 20. Fix: the window 5 to 11.5 ns
  (6.5 ns, 24 periods at code 15), runs of 11.5 ns.
- **A schematic-only slip in the drawn trim bank could not be simulated.** Symptom:
  with bit 2 built from two units in cells/trim_bank.spice only, the extraction
  (build/pex) still holds four, so no simulated row moves; with the patched schematic
  copied over the extracted netlist (a scratch copy of the project), signoff refused
  the run: 'build/pex/trim_bank.spice is not an extraction of this cell: it holds 0 fF
  of wiring, under half of the 467.4 fF that Magic finds' (trim_sweep, tt). Cause:
  signoff simulates a drawn block's extraction, which must match its schematic and
  hold Magic's wiring; a slip in the schematic alone is seen only by LVS. Fix: the
  planted fault (tests/faults/trim_bit2_units.patch) carries the same slip into the
  layout script's row sequence, and its build redraws and re-extracts the bank.
- **The train's -10 dB bandwidth depended on the smoothing.** Symptom: on the model's
  1024-pulse TH-PPM train at tt (make model-train), the -10 dB bandwidth of the
  train's PSD read 0.020 GHz smoothed over 20 MHz, and 0.80, 1.30, 1.40 and 1.45 GHz
  smoothed over 100, 200, 300 and 400 MHz. Cause: the train's PSD is lines (the
  carrier runs on between bursts, so the envelope train's mean puts a line at the
  carrier; the frames repeat every 5 ns and the hopping code every 40 ns), and a
  boxcar over lines follows the strongest one. Fix: the bandwidth is read from the
  bursts' mean energy spectrum (the mean |FFT|^2 of 3.6 ns about each burst whose
  neighbours lie at least 3.6 ns away), the envelope under the lines: 1.383 GHz at
  tt against 1.209 GHz for the control Gaussian itself (1.21 GHz by hand for sigma
  0.4 ns).
