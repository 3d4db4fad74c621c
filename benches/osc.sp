* osc bench: osc_core free-running in its tank with the real blocks on LP/LN
* (osc_core extracted from its layout in the macro's configuration, the other blocks
* as that configuration gives them). ORCA-KEYER architecture, Blocks, osc_core; ORCA-KEYER design review
* (landing), D2 (the macro's loads) and D3 (the worst code). Figures printed as
* osc.<name>: freq_ghz, amp_mv, itail_ma, startup_ns, loopgain, gm_ms, gds_ms (trim
* code 8);
* loopgain15, amp15_mv (code 15: all bits on, lowest carrier, most bank loss: the
* lowest loop gain and amplitude); amp0_mv, loopgain0 (code 0: highest carrier, the
* largest amplitude); vgs_max_mv, vgd_max_mv.
*
* Loads, as in the macro netlist (top/orca_keyer.spice), every port of the blocks:
* - trim_bank on LP/LN, TRIM0..3 from ideal 0 / {vdd} levels (params b0..b3) through
*   1 kohm (the host's source resistance), static for each run;
* - buffer with IN on LP; its OUT into RFIN of the real attenuator (cells/atten.spice),
*   whose RFO drives the L-match and 50 ohm port (top/offcore.spice, lmatch) and whose
*   VC/VS come from the real control driver (cells/ctl_driver.spice), its CTLP/CTLN from
*   the host's fixed levels through 50 ohm (benches/host.inc); NBIAS feeds the buffer's
*   and the driver's mirrors, as in the macro;
* - the LN dummy of the buffer's input: XCD1 9u x 9u, XCD2 13u x 13u, XRDUM rppd;
* - the macro's estimated wire loads: LP and LN (8.5 fF each), RFIN, RFO, VC, VS, NBIAS.
* Control state. The attenuator's state changes the buffer's load and, through its
* Miller capacitance, the tank: at rest (keyer off) the tank is loaded a little
* more (code 15's loop gain 0.3 to 0.7% and amplitude 0.1 to 0.9% lower than on),
* and code 0's amplitude is higher in the on state at four corners but not at
* ff_cold (0.03% lower: all five corners, schematic, a scratch run of this bench in
* each state). So codes 15 and 0
* run in both states and each figure is the worse of the two; code 8 runs on (the
* production trim measures the carrier in the on state).
* Host: VDD at {vdd}; the tank's centre tap from its own {vdd} source Vtank, whose
* mean current is the tail current (no other block draws DC from LP/LN); IREF an
* ideal 100 uA from {vdd}. Inductor: top/offcore.spice, ltank (2 x 1.5 nH, Q = 10).
* Start: each transient starts from the .op (no supply ramp), since the trim bank's
* off-plate bias needs tens of ns to settle after a supply ramp; a trimmed part
* runs with it settled. Start-up kick: a 10 uA differential current pulse into LP
* out of LN, 50 ps wide (5 ps edges) at 1.1 ns, 0.5 fC: about 1 mV differential.
* The same source carries the AC drive of the loop-gain check. The core's LP and LN
* reach the tank through two 0 V sources (VMP, VMN: ammeters, and the AC drive of the
* gm measurement below), which change nothing else.
*
* For each run (code 8 on; codes 15 and 0 on and at rest): reset, 10.5 ns transient
* from the .op; settled window 5 to 10.5 ns (about 20 to 23 carrier cycles): the tank's
* amplitude is within 0.3 mV of its value at 20 ns from 5 ns on (code 0, ss_cold and
* ff_hot, a 24 ns scratch run of this bench; doc/ci_time.md gives the rows before and
* after the cut from 20 ns).
* - freq_ghz: 18 cycles between rising zero crossings of V(LP) - V(LN) from 5 ns.
* - amp_mv, amp15_mv, amp0_mv: peak per side, half the peak-to-peak of V(LP) and of
*   V(LN) over the window, the larger; amp15_mv the smaller of code 15's two states,
*   amp0_mv the larger of code 0's.
* - itail_ma: mean current of Vtank over the 18 whole cycles (code 8).
* - startup_ns: from the kick (1.1 ns) to the first time |V(LP) - V(LN)| reaches
*   90% of its settled peak (code 8).
* - loopgain, loopgain15, loopgain0: gm1 / (gm1 + 2 Re Ydiff(f0)), Ydiff the
*   small-signal admittance into LP-LN of the whole bench at the .op, at that code's
*   carrier f0 from its transient, gm1 the .op gm of one pair device (loopgain15 and
*   loopgain0 the smaller of the code's two states):
*   Re Ydiff = (Gloss - gm1)/2, so this is gm1 over all losses of the half circuit
*   (inductor, gds, trim bank switches and plate feeds, buffer input or dummy, MIMs),
*   i.e. gm x Rp.
*   gm1 is measured through nodes and source currents, as the extracted core's devices
*   carry no names to probe: two .ac runs at 1 kHz (the capacitances out of it) at the
*   same .op, (a) 1 V on VMP, (b) 1 uA on IREF, each reading the core's terminal
*   voltages v1 = V(LP side), v2 = V(LN side), vt = V(TAIL) (a labelled net of the
*   layout) and its terminal currents i1 = I(VMP), i2 = I(VMN). Each pair device
*   obeys i = gm vgs + gds vds + gmb vbs with its source on TAIL and bulk on VSS:
*     i1 = gm (v2 - vt) + gds (v1 - vt) - gmb vt,  i2 = the same with v1, v2 swapped,
*   so i2 - i1 = (gm - gds)(v1 - v2) (run a gives gm - gds), and
*   i1 + i2 = (gm + gds)(v1 + v2) - 2 (gm + gds + gmb) vt, which runs a and b (the
*   tail current moved by IREF) solve for gm + gds; gm1 = the half sum. The loop gain
*   is then computed as before. On the schematic this gm1 equals the device's .op gm
*   (osc bench, tt, schematic, a scratch copy printing both: see Design failures,
*   osc_core). Also printed: gm_ms and gds_ms (code 8).
* - vgs_max_mv, vgd_max_mv: largest |VGS|, |VGD| over the settled window on every
*   MOS of osc_core (XM1, XM2, XMT, XMD), the largest over the five runs (code 0 has
*   the largest swing).
.include benches/host.inc
.include top/offcore.spice

.param ctl_on=1
Vdd VDD 0 dc {vdd}
Vtank VDDT 0 dc {vdd}
Iref VDD IREF dc 100u ac 0
Vs0 S0 0 dc {b0*vdd}
Vs1 S1 0 dc {b1*vdd}
Vs2 S2 0 dc {b2*vdd}
Vs3 S3 0 dc {b3*vdd}
Rs0 S0 T0 1k
Rs1 S1 T1 1k
Rs2 S2 T2 1k
Rs3 S3 T3 1k
XL LP LN VDDT ltank
XO LPC LNC IREF NBIAS 0 osc_core
VMP LP LPC dc 0 ac 0
VMN LN LNC dc 0 ac 0
XT LP LN T0 T1 T2 T3 VDD 0 trim_bank
XB LP RFIN NBIAS VDD 0 buffer
XA RFIN RFO VC VS VRF VDD 0 ATTLC ATTLC atten
XDRV CTLP CTLN VC VS NBIAS VDD 0 DRVX DRVX ctl_driver
VCP CP 0 dc {ctl_on*ctl_hi + (1-ctl_on)*ctl_lo}
RCP CP CTLP 50
VCN CN 0 dc {ctl_on*ctl_lo + (1-ctl_on)*ctl_hi}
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
Ikick LN LP dc 0 ac 1 PULSE(0 10u 1.1n 5p 5p 50p 1)

.control
set errs = 0
let codes = vector(5)
let ons = vector(5)
* runs: code 8 on; code 15 on and at rest; code 0 on and at rest (header)
let codes[0] = 8
let ons[0] = 1
let codes[1] = 15
let ons[1] = 1
let codes[2] = 15
let ons[2] = 0
let codes[3] = 0
let ons[3] = 1
let codes[4] = 0
let ons[4] = 0
let fv = vector(5)
let av = vector(5)
let lgv = vector(5)
let gmv = vector(5)
let gdv = vector(5)
let gq = vector(10)
let vgsw = 0
let vgdw = 0
let itl = 0
let tsun = 0
let k = 0
while k < 5
  let code = codes[k]
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  let con = ons[k]
  alterparam ctl_on = $&con
  reset
  save v(lp) v(ln) v(lpc) v(lnc) v(nbias) v(xo.tail) i(vtank) i(vmp) i(vmn)
  tran 2p 10.5n 0 2p
  let vd = v(lp) - v(ln)
  let vdabs = abs(vd)
  let ta = -1
  let tb = -1
  let vdpk = -1
  meas tran ta when vd=0 rise=1 td=5n > /dev/null
  meas tran tb when vd=0 rise=19 td=5n > /dev/null
  meas tran lpmax max v(lp) from=5n to=10.5n > /dev/null
  meas tran lpmin min v(lp) from=5n to=10.5n > /dev/null
  meas tran lnmax max v(ln) from=5n to=10.5n > /dev/null
  meas tran lnmin min v(ln) from=5n to=10.5n > /dev/null
  meas tran vdpk max vdabs from=5n to=10.5n > /dev/null
  let vgs12 = abs(v(ln) - v(xo.tail))
  let vgs21 = abs(v(lp) - v(xo.tail))
  let vgd12 = abs(v(ln) - v(lp))
  let vgdt = abs(v(nbias) - v(xo.tail))
  let vgst = abs(v(nbias))
  meas tran m1 max vgs12 from=5n to=10.5n > /dev/null
  meas tran m2 max vgs21 from=5n to=10.5n > /dev/null
  meas tran m3 max vgst from=5n to=10.5n > /dev/null
  meas tran m4 max vgd12 from=5n to=10.5n > /dev/null
  meas tran m5 max vgdt from=5n to=10.5n > /dev/null
  if ta > 0 and tb > ta and vdpk > 0
    let fv[k] = 18/(tb - ta)
    let av[k] = max(lpmax - lpmin, lnmax - lnmin)/2
    let vgsw = max(vgsw, max(max(m1, m2), m3))
    let vgdw = max(vgdw, max(m4, m5))
    if k = 0
      let tsu = -1
      meas tran itank avg i(vtank) from=$&ta to=$&tb > /dev/null
      let itl = -itank
      let v90 = 0.9*vdpk
      meas tran tsu when vdabs=$&v90 rise=1 > /dev/null
      if tsu > 1.1e-9
        let tsun = (tsu - 1.1e-9)*1e9
      else
        echo "osc: ERROR: start-up time not found"
        set errs = 1
      end
    end
    * the pair's gm through nodes and source currents (header), at the .op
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
    let gmv[k] = (gsum + gneg)/2
    let gdv[k] = (gsum - gneg)/2
    let fk = fv[k]
    ac lin 1 $&fk $&fk
    let ydr = real(1/(v(lp) - v(ln)))
    let lgv[k] = gmv[k]/(gmv[k] + 2*ydr)
  else
    echo "osc: ERROR: no carrier in the settled window at code $&code (control state $&con)"
    set errs = 1
  end
  destroy all
  let k = k + 1
end
if $errs = 0
  let freq_ghz = fv[0]/1e9
  let amp_mv = av[0]*1e3
  let itail_ma = itl*1e3
  let startup_ns = tsun
  let loopgain = lgv[0]
  let loopgain15 = min(lgv[1], lgv[2])
  let loopgain0 = min(lgv[3], lgv[4])
  let amp15_mv = min(av[1], av[2])*1e3
  let amp0_mv = max(av[3], av[4])*1e3
  let vgs_max_mv = vgsw*1e3
  let vgd_max_mv = vgdw*1e3
  let gm_ms = gmv[0]*1e3
  let gds_ms = gdv[0]*1e3
  echo "freq_ghz = $&freq_ghz"
  echo "amp_mv = $&amp_mv"
  echo "itail_ma = $&itail_ma"
  echo "startup_ns = $&startup_ns"
  echo "loopgain = $&loopgain"
  echo "loopgain15 = $&loopgain15"
  echo "loopgain0 = $&loopgain0"
  echo "amp15_mv = $&amp15_mv"
  echo "amp0_mv = $&amp0_mv"
  echo "vgs_max_mv = $&vgs_max_mv"
  echo "vgd_max_mv = $&vgd_max_mv"
  echo "gm_ms = $&gm_ms"
  echo "gds_ms = $&gds_ms"
end
.endc
.end
