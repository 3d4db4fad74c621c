# Design failures

One note a failure met while designing: symptom, cause, fix. Every figure is from a
schematic simulation (ngspice, IHP SG13G2 models) of the named bench or of a scratch
run of the same circuit; none is from a layout.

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
  replica loop with VREF = 0.167 VDD plus an rppd term.
- **Unequal loads on VC and VS.** Symptom: tau_vc 140 to 150 ps against tau_vs 55 to
  75 ps; sum deviation 9 to 15%. Cause: the attenuator loads VC with about 300 fF
  and VS with about 150 fF at mid transition. Fix: a 150 fF balance MIM on VS.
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
  scratch run: unity gain 132 to 193 MHz, phase margin 71 to 76 degrees), the bias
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
- **Non-binary steps.** Symptom: largest step 1.22% at ss_hot (7 to 8). Cause: a fixed
  per-bit plate capacitance (about 4 fF) in every bit. Fix: the plate feed and the
  pull-down scale with the bit's weight.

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
