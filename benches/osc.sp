* osc bench: osc_core free-running in its tank with the real blocks on LP/LN,
* schematic. ORCA-KEYER architecture, Blocks, osc_core; figures printed as
* osc.<name>: freq_ghz, amp_mv, itail_ma, startup_ns, loopgain (trim code 8),
* loopgain15, amp15_mv (code 15: all bits on, lowest carrier, most bank loss),
* amp0_mv (code 0: highest carrier, largest amplitude), vgs_max_mv, vgd_max_mv.
*
* Loads, as in the macro netlist (top/orca_keyer.spice):
* - trim_bank on LP/LN, TRIM0..3 from ideal 0 / {vdd} levels (params b0..b3) through
*   1 kohm (the host's source resistance), static for each run;
* - buffer with IN on LP and its OUT into 100 ohm (the buffer has its own coupling MIM);
* - the LN dummy of the buffer's input: XCD1 9u x 9u, XCD2 13u x 13u, XRDUM rppd;
* - the macro's estimated wire loads of LP and LN (10 fF each), so that the tank here
*   is the macro's tank.
* Host: VDD at {vdd}; the tank's centre tap from its own {vdd} source Vtank, whose
* mean current is the tail current (no other block draws DC from LP/LN); IREF an
* ideal 100 uA from {vdd}. Inductor: top/offcore.spice, ltank (2 x 1.5 nH, Q = 10).
* Start: each transient starts from the .op (no supply ramp), since the trim bank's
* off-plate bias needs about 0.1 us to settle after a supply ramp; a trimmed part
* runs with it settled. Start-up kick: a 10 uA differential current pulse into LP
* out of LN, 50 ps wide (5 ps edges) at 1.1 ns, 0.5 fC: about 1 mV differential.
* The same source carries the AC drive of the loop-gain check.
*
* For each code (8, 15, 0): reset, 20 ns transient from the .op; settled window
* 10 to 20 ns (about 37 to 43 carrier cycles).
* - freq_ghz: 30 cycles between rising zero crossings of V(LP) - V(LN) from 10 ns.
* - amp_mv, amp15_mv, amp0_mv: peak per side, half the peak-to-peak of V(LP) and of
*   V(LN) over the window, the larger.
* - itail_ma: mean current of Vtank over the 30 whole cycles (code 8).
* - startup_ns: from the kick (1.1 ns) to the first time |V(LP) - V(LN)| reaches
*   90% of its settled peak (code 8).
* - loopgain, loopgain15: gm1 / (gm1 + 2 Re Ydiff(f0)), Ydiff the small-signal
*   admittance into LP-LN of the whole bench at the .op, at that code's carrier f0
*   from its transient, gm1 the .op gm of one pair device: Re Ydiff = (Gloss - gm1)/2,
*   so this is gm1 over all losses of the half circuit (inductor, damping rppd, gds,
*   trim bank, buffer input or dummy, MIMs), i.e. gm x Rp.
* - vgs_max_mv, vgd_max_mv: largest |VGS|, |VGD| over the settled window on every
*   MOS of osc_core (XM1, XM2, XMT, XMD), the largest over the three codes run
*   (code 0 has the largest swing).
.include top/offcore.spice

.param b0=0 b1=0 b2=0 b3=1
Vdd VDD 0 dc {vdd}
Vtank VDDT 0 dc {vdd}
Iref VDD IREF dc 100u
Vs0 S0 0 dc {b0*vdd}
Vs1 S1 0 dc {b1*vdd}
Vs2 S2 0 dc {b2*vdd}
Vs3 S3 0 dc {b3*vdd}
Rs0 S0 T0 1k
Rs1 S1 T1 1k
Rs2 S2 T2 1k
Rs3 S3 T3 1k
XL LP LN VDDT ltank
XO LP LN IREF NBIAS 0 osc_core
XT LP LN T0 T1 T2 T3 VDD 0 trim_bank
XB LP OUT NBIAS VDD 0 buffer
Rout OUT 0 100
XCD1 LN LNDUM cap_cmim w=9u l=9u
XCD2 LNDUM 0 cap_cmim w=13u l=13u
XRDUM LNDUM 0 0 rppd w=0.5u l=40u b=0
CwLP LP 0 10f
CwLN LN 0 10f
Ikick LN LP dc 0 ac 1 PULSE(0 10u 1.1n 5p 5p 50p 1)

.control
set errs = 0
let codes = vector(3)
let codes[0] = 8
let codes[1] = 15
let codes[2] = 0
let fv = vector(3)
let av = vector(3)
let lgv = vector(3)
let gmv = vector(3)
let vgsw = 0
let vgdw = 0
let itl = 0
let tsun = 0
let k = 0
while k < 3
  let code = codes[k]
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  reset
  save v(lp) v(ln) v(nbias) v(xo.tail) i(vtank)
  op
  let gmv[k] = @n.xo.xm1.nsg13_lv_nmos[gm]
  tran 2p 20n 0 2p
  let vd = v(lp) - v(ln)
  let vdabs = abs(vd)
  let ta = -1
  let tb = -1
  let vdpk = -1
  meas tran ta when vd=0 rise=1 td=10n > /dev/null
  meas tran tb when vd=0 rise=31 td=10n > /dev/null
  meas tran lpmax max v(lp) from=10n to=20n > /dev/null
  meas tran lpmin min v(lp) from=10n to=20n > /dev/null
  meas tran lnmax max v(ln) from=10n to=20n > /dev/null
  meas tran lnmin min v(ln) from=10n to=20n > /dev/null
  meas tran vdpk max vdabs from=10n to=20n > /dev/null
  let vgs12 = abs(v(ln) - v(xo.tail))
  let vgs21 = abs(v(lp) - v(xo.tail))
  let vgd12 = abs(v(ln) - v(lp))
  let vgdt = abs(v(nbias) - v(xo.tail))
  let vgst = abs(v(nbias))
  meas tran m1 max vgs12 from=10n to=20n > /dev/null
  meas tran m2 max vgs21 from=10n to=20n > /dev/null
  meas tran m3 max vgst from=10n to=20n > /dev/null
  meas tran m4 max vgd12 from=10n to=20n > /dev/null
  meas tran m5 max vgdt from=10n to=20n > /dev/null
  if ta > 0 and tb > ta and vdpk > 0
    let fv[k] = 30/(tb - ta)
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
    let fk = fv[k]
    ac lin 1 $&fk $&fk
    let ydr = real(1/(v(lp) - v(ln)))
    let lgv[k] = gmv[k]/(gmv[k] + 2*ydr)
  else
    echo "osc: ERROR: no carrier in the settled window at code $&code"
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
  let loopgain15 = lgv[1]
  let amp15_mv = av[1]*1e3
  let amp0_mv = av[2]*1e3
  let vgs_max_mv = vgsw*1e3
  let vgd_max_mv = vgdw*1e3
  echo "freq_ghz = $&freq_ghz"
  echo "amp_mv = $&amp_mv"
  echo "itail_ma = $&itail_ma"
  echo "startup_ns = $&startup_ns"
  echo "loopgain = $&loopgain"
  echo "loopgain15 = $&loopgain15"
  echo "amp15_mv = $&amp15_mv"
  echo "amp0_mv = $&amp0_mv"
  echo "vgs_max_mv = $&vgs_max_mv"
  echo "vgd_max_mv = $&vgd_max_mv"
end
.endc
.end
