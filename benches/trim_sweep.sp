* trim_sweep bench: the trim bank in the tank as it sits in the macro, all 16 codes
* (each block as the configuration gives it: osc_core extracted in the macro's).
* ORCA-KEYER architecture, Blocks, trim_bank; design review R5 and R12; ORCA-KEYER
* design review (landing), D2 (the macro's loads).
*
* Tank and loads as in the macro (top/orca_keyer.spice), every port of the blocks:
* osc_core + trim_bank + ltank (top/offcore.spice) + buffer on LP, its OUT into RFIN of
* the real attenuator (cells/atten.spice), whose RFO drives the L-match and 50 ohm port
* (top/offcore.spice, lmatch) and whose VC/VS come from the real control driver
* (cells/ctl_driver.spice) held on, CTLP/CTLN at the host's fixed levels through
* 50 ohm (benches/host.inc): the state in which the production trim measures the
* carrier, so these frequencies are the ones the trim table describes. The buffer's
* equal dummy on LN as in the macro: LN -> XCD1 9u x 9u -> LNDUM -> XCD2 13u x 13u ->
* VSS, with its rppd XRDUM (about 21 kohm) to VSS. The macro's wire loads: LP and LN
* (8.5 fF each), RFIN, RFO, VC, VS, NBIAS.
* Host:
* - VDD at {vdd}; IREF an ideal 100 uA from VDD into the IREF pin. No supply ramp:
*   each transient starts from the .op, so the bank's static plate bias (VDD/2 off,
*   VSS on; it settles in tens of ns after a fast supply step) is in place, as in a
*   trimmed part. Start-up time is not a figure here (the osc bench has it).
* - TRIM0..3 from ideal 0 / {vdd} levels (params b0..b3 = 0 or 1) through 1 kohm
*   (the host's source resistance); static for each run.
* Start-up kick: a 3 mA differential current pulse into LP out of LN, 50 ps wide
*   (5 ps edges) at 0.5 ns, 150 fC: about 0.27 V differential on the tank, a third of
*   its settled swing, so that each code's carrier has settled by 3 ns. It carries
*   the AC drive of the loop-gain check.
*
* For each code 0..15 (alterparam b0..b3, reset, 6.2 ns transient from the .op;
* settled from 3 ns with the kick above; this window reads the rows as the earlier
* 13.5 ns one with a 1 mV kick did, doc/ci_time.md):
* - f_codeN_ghz: 10 cycles between rising zero crossings of V(LP) - V(LN) from 3 ns
*   (crossings interpolated on the 2 ps grid, far under 0.01% of a period).
* - amplitude: peak per side, half the peak-to-peak of V(LP) and of V(LN) over 3 to
*   6.2 ns, the larger; amp8_mv at code 8, amp_min_mv and amp_max_mv over all codes
*   (they fall on codes 15 and 0, where the osc bench reads its amplitude rows).
* - stress: |VGS|, |VGD|, |VDS| of every trim_bank MOS (unit switches XSn_k between
*   PPn_k and PNn_k, gate TRIMn; plate pull-downs XMPn_k, XMNn_k to VSS), 3 to 6.2
*   ns; the largest over all codes: vgs_max_mv, vgd_max_mv, vds_max_mv (limit 1650
*   mV). Unit 0 of each bit stands for the bit's units (they share the tank, the gate
*   and VMn, and have the same devices; mismatch is not simulated here). The odd
*   units are mirrored (inner strips on PNn_k), which swaps their VGS and VGD; both
*   plates are measured, so the largest of each holds for every switch.
* Then: step_max_pct (largest |f(c+1) - f(c)|/f(c) x 100), monotonic (1 if f falls
* at every step), f8_err_pct ((f8 - 4.00 GHz)/4.00 GHz x 100, the untrimmed error),
* range_up_pct (f0/f8 - 1), range_down_pct (f15/f8 - 1), covers_4ghz (1 if
* f15 <= 4.00 GHz <= f0: this corner's untrimmed error can be trimmed).
* Loop gain at codes 8 and 15 (loopgain8, loopgain15), as in the osc bench but in the
* on state: gm1/(gm1 + 2 Re Ydiff(f)) with Ydiff the small-signal admittance into
* LP-LN of the whole bench at the .op, at that code's carrier f, gm1 the .op gm of one
* pair device: gm over all losses of the half circuit, bank included. gm1 is measured
* through nodes and source currents as in the osc bench (its header gives the
* equations), since the extracted osc_core has no device to probe: 0 V sources VMP,
* VMN between the tank and the core, two .ac runs at 1 kHz (1 V on VMP; 1 uA on
* IREF) reading V(LPC), V(LNC), V(XO.TAIL), I(VMP), I(VMN).
.include benches/host.inc
.include top/offcore.spice

Vdd VDD 0 dc {vdd}
Iref VDD IREF dc 100u ac 0
Vs0 S0 0 dc {b0*vdd}
Vs1 S1 0 dc {b1*vdd}
Vs2 S2 0 dc {b2*vdd}
Vs3 S3 0 dc {b3*vdd}
Rs0 S0 T0 1k
Rs1 S1 T1 1k
Rs2 S2 T2 1k
Rs3 S3 T3 1k
XL LP LN VDD ltank
XO LPC LNC IREF NBIAS 0 osc_core
VMP LP LPC dc 0 ac 0
VMN LN LNC dc 0 ac 0
XT LP LN T0 T1 T2 T3 VDD 0 trim_bank
XB LP RFIN NBIAS VDD 0 buffer
XA RFIN RFO VC VS VRF VDD 0 ATTLC ATTLC atten
XDRV CTLP CTLN VC VS NBIAS VDD 0 DRVX DRVX ctl_driver
VCP CP 0 dc {ctl_hi}
RCP CP CTLP 50
VCN CN 0 dc {ctl_lo}
RCN CN CTLN 50
XMATCH RFO VRF PORT lmatch
RPORT PORT 0 50
XCD1 LN LNDUM cap_cmim w=9u l=9u
XCD2 LNDUM 0 cap_cmim w=13u l=13u
XRDUM LNDUM 0 0 rppd w=0.5u l=40u b=0
CwLP LP 0 8.5f
CwLN LN 0 8.5f
CwRFIN RFIN 0 8f
CwRFO RFO 0 10f
CwVC VC 0 15f
CwVS VS 0 10f
CwNB NBIAS 0 20f
Ikick LN LP dc 0 ac 1 PULSE(0 3m 0.5n 5p 5p 50p 1)

.control
set errs = 0
let fv = vector(16)
let av = vector(16)
let gmv = vector(2)
let gq = vector(8)
let vgsw = 0
let vgdw = 0
let vdsw = 0
let code = 0
while code < 16
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  reset
  save v(lp) v(ln) v(t0) v(t1) v(t2) v(t3) v(xt.pp0_0) v(xt.pn0_0) v(xt.pp1_0) v(xt.pn1_0) v(xt.pp2_0) v(xt.pn2_0) v(xt.pp3_0) v(xt.pn3_0)
  tran 2p 6.2n 0 2p
  let vd = v(lp) - v(ln)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=3n > /dev/null
  meas tran tb when vd=0 rise=11 td=3n > /dev/null
  if ta > 0 and tb > ta
    let fv[code] = 10/(tb - ta)
  else
    echo "trim_sweep: ERROR: no carrier at code $&code (zero crossings not found)"
    set errs = 1
    let fv[code] = 0
  end
  meas tran lpmax max v(lp) from=3n to=6.2n > /dev/null
  meas tran lpmin min v(lp) from=3n to=6.2n > /dev/null
  meas tran lnmax max v(ln) from=3n to=6.2n > /dev/null
  meas tran lnmin min v(ln) from=3n to=6.2n > /dev/null
  let av[code] = max(lpmax - lpmin, lnmax - lnmin)/2
  let bit = 0
  while bit < 4
    let sw_gs = abs(v(t$&bit) - v(xt.pn{$&bit}_0))
    let sw_gd = abs(v(t$&bit) - v(xt.pp{$&bit}_0))
    let sw_ds = abs(v(xt.pp{$&bit}_0) - v(xt.pn{$&bit}_0))
    let mb_gs = abs(v(t$&bit))
    let mb_gd = max(abs(v(t$&bit) - v(xt.pp{$&bit}_0)), abs(v(t$&bit) - v(xt.pn{$&bit}_0)))
    let mb_ds = max(abs(v(xt.pp{$&bit}_0)), abs(v(xt.pn{$&bit}_0)))
    meas tran m1 max sw_gs from=3n to=6.2n > /dev/null
    meas tran m2 max sw_gd from=3n to=6.2n > /dev/null
    meas tran m3 max sw_ds from=3n to=6.2n > /dev/null
    meas tran m4 max mb_gs from=3n to=6.2n > /dev/null
    meas tran m5 max mb_gd from=3n to=6.2n > /dev/null
    meas tran m6 max mb_ds from=3n to=6.2n > /dev/null
    let vgsw = max(vgsw, max(m1, m4))
    let vgdw = max(vgdw, max(m2, m5))
    let vdsw = max(vdsw, max(m3, m6))
    let bit = bit + 1
  end
  let fg = fv[code]/1e9
  echo "f_code{$&code}_ghz = $&fg"
  destroy all
  let code = code + 1
end

if $errs = 0
  * steps, monotonicity, range, centring
  let stepmax = 0
  let mono = 1
  let k = 0
  while k < 15
    let s = abs(fv[k+1] - fv[k])/fv[k]*100
    let stepmax = max(stepmax, s)
    if fv[k+1] >= fv[k]
      let mono = 0
    end
    let k = k + 1
  end
  let f8e = (fv[8]/4e9 - 1)*100
  let rup = (fv[0]/fv[8] - 1)*100
  let rdn = (fv[15]/fv[8] - 1)*100
  let cov = 0
  if fv[15] <= 4e9 and fv[0] >= 4e9
    let cov = 1
  end
  let a8 = av[8]*1e3
  let amin = 1e3*av[0]
  let amax = 1e3*av[0]
  let k = 1
  while k < 16
    let amin = min(amin, 1e3*av[k])
    let amax = max(amax, 1e3*av[k])
    let k = k + 1
  end
  let vgsmv = vgsw*1e3
  let vgdmv = vgdw*1e3
  let vdsmv = vdsw*1e3
  echo "step_max_pct = $&stepmax"
  echo "monotonic = $&mono"
  echo "f8_err_pct = $&f8e"
  echo "range_up_pct = $&rup"
  echo "range_down_pct = $&rdn"
  echo "covers_4ghz = $&cov"
  echo "amp8_mv = $&a8"
  echo "amp_min_mv = $&amin"
  echo "amp_max_mv = $&amax"
  echo "vgs_max_mv = $&vgsmv"
  echo "vgd_max_mv = $&vgdmv"
  echo "vds_max_mv = $&vdsmv"

  * loop gain at code 8 and at code 15 (lowest carrier, most on-bit loss)
  foreach lc 8 15
    let c0 = $lc - 2*floor($lc/2)
    let c1 = floor($lc/2) - 2*floor($lc/4)
    let c2 = floor($lc/4) - 2*floor($lc/8)
    let c3 = floor($lc/8)
    alterparam b0 = $&c0
    alterparam b1 = $&c1
    alterparam b2 = $&c2
    alterparam b3 = $&c3
    reset
    save v(lp) v(ln) v(lpc) v(lnc) v(xo.tail) i(vmp) i(vmn)
    * the pair's gm through nodes and source currents (osc bench header)
    alter @ikick[acmag] = 0
    alter @vmp[acmag] = 1
    ac lin 1 1k 1k
    let gq[0] = real(v(lpc))
    let gq[1] = real(v(lnc))
    let gq[2] = real(v(xo.tail))
    let gq[3] = real(i(vmp))
    let gq[4] = real(i(vmn))
    alter @vmp[acmag] = 0
    alter @iref[acmag] = 1u
    ac lin 1 1k 1k
    let gq[5] = real(v(lpc)) + real(v(lnc))
    let gq[6] = real(v(xo.tail))
    let gq[7] = real(i(vmp)) + real(i(vmn))
    alter @iref[acmag] = 0
    alter @ikick[acmag] = 1
    let gneg = (gq[4] - gq[3])/(gq[0] - gq[1])
    let sa = gq[3] + gq[4]
    let ca = gq[0] + gq[1]
    let gsum = (sa*gq[6] - gq[7]*gq[2])/(ca*gq[6] - gq[5]*gq[2])
    let gmv[0] = (gsum + gneg)/2
    let flc = fv[$lc]
    ac lin 1 $&flc $&flc
    let ydr = real(1/(v(lp) - v(ln)))
    let lg = gmv[0]/(gmv[0] + 2*ydr)
    echo "loopgain$lc = $&lg"
    destroy all
  end
end
.endc
.end
