* osc bench: osc_core in its tank, free-running, schematic.
* ORCA-KEYER architecture, Blocks, osc_core; figures: freq_ghz, amp_mv, itail_ma,
* startup_ns, loopgain, vgs_max_mv, vgd_max_mv (printed as osc.<name>).
*
* Host and tank:
* - VDD (tank centre tap) and IREF's supply are two equal sources at {vdd}, ramped
*   from 0 in 1 ns; the tank's own source reads the tail current apart from IREF.
* - IREF: ideal 100 uA source from {vdd}, ramped with the supply (the host).
* - Inductor: top/offcore.spice, ltank (2 x 1.5 nH, Q = 10 at 4 GHz).
* - Stand-in for the trim bank at code 8: 0.24 pF per side to VSS (cap_cmim of
*   160 um2, so it follows the MIM corner like the real bank's unit caps).
* - Stand-in for the buffer's MIM gate divider on LP, and its equal dummy on LN:
*   0.06 pF per side to VSS (cap_cmim of 39 um2).
* - LP/LN wiring between blocks belongs to the macro netlist and is not added here.
* Start-up kick: a 10 uA differential current pulse into LP out of LN, 50 ps wide
* (5 ps edges) at 1.1 ns, 0.5 fC: about 1 mV differential on the tank.
*
* Figures (settled window 10 to 20 ns, 39 to 40 carrier cycles):
* - freq_ghz: 30 cycles between rising zero crossings of V(LP) - V(LN) from 10 ns.
* - amp_mv: peak per side, half the peak-to-peak of V(LP) and of V(LN), the larger.
* - itail_ma: mean current of the tank's supply over those 30 whole cycles
*   (= the tail's mean current: the tank's capacitors carry no mean current).
* - startup_ns: from the end of the ramp (1 ns) to the first time |V(LP) - V(LN)|
*   reaches 90% of its settled peak.
* - loopgain: gm1 / (gm1 + 2 Re Ydiff(f0)), where Ydiff is the small-signal
*   admittance into LP-LN of the whole bench at the .op (the kick source carries
*   the AC drive), at the carrier from the transient, and gm1 the .op gm of one
*   pair device: Re Ydiff = (Gloss - gm1)/2, so this is gm1 over all losses of
*   the half circuit (inductor, damping rppd, gds, MIM), i.e. gm x Rp.
* - vgs_max_mv, vgd_max_mv: largest |VGS|, |VGD| over the settled window on every
*   MOS of the block (XM1, XM2, XMT, XMD).
.include top/offcore.spice

Vdd VDD 0 dc {vdd} PWL(0 0 1n {vdd})
Vtank VDDT 0 dc {vdd} PWL(0 0 1n {vdd})
Iref VDD IREF dc 100u PWL(0 0 1n 100u)
XL LP LN VDDT ltank
XTP LP 0 cap_cmim w=12.6u l=12.6u
XTN LN 0 cap_cmim w=12.6u l=12.6u
XBP LP 0 cap_cmim w=6.25u l=6.25u
XBN LN 0 cap_cmim w=6.25u l=6.25u
Ikick LN LP dc 0 ac 1 PULSE(0 10u 1.1n 5p 5p 50p 1)
XO LP LN IREF NBIAS 0 osc_core

.control
set errs = 0
save v(lp) v(ln) v(nbias) v(xo.tail) i(vtank)
op
let gm1 = @n.xo.xm1.nsg13_lv_nmos[gm]
tran 2p 20n 0 2p
let vd = v(lp) - v(ln)
let vdabs = abs(vd)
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
if length(ta) = 1 and length(tb) = 1 and length(vdpk) = 1
  let f0 = 30/(tb - ta)
  meas tran itank avg i(vtank) from=$&ta to=$&tb > /dev/null
  let v90 = 0.9*vdpk
  meas tran tsu when vdabs=$&v90 rise=1 > /dev/null
  if length(tsu) = 1
  else
    echo "osc: ERROR: start-up time not found"
    set errs = 1
  end
else
  echo "osc: ERROR: no carrier in the settled window (zero crossings not found)"
  set errs = 1
end
let amp = max(lpmax - lpmin, lnmax - lnmin)/2
let vgsmax = max(max(m1, m2), m3)
let vgdmax = max(m4, m5)
if $errs = 0
  let freq_ghz = f0/1e9
  let amp_mv = amp*1e3
  let itail_ma = -itank*1e3
  let startup_ns = (tsu - 1e-9)*1e9
  let vgs_max_mv = vgsmax*1e3
  let vgd_max_mv = vgdmax*1e3
  ac lin 1 $&tran1.f0 $&tran1.f0
  let ydr = real(1/(v(lp) - v(ln)))
  let loopgain = op1.gm1/(op1.gm1 + 2*ydr)
  echo "freq_ghz = $&tran1.freq_ghz"
  echo "amp_mv = $&tran1.amp_mv"
  echo "itail_ma = $&tran1.itail_ma"
  echo "startup_ns = $&tran1.startup_ns"
  echo "loopgain = $&loopgain"
  echo "vgs_max_mv = $&tran1.vgs_max_mv"
  echo "vgd_max_mv = $&tran1.vgd_max_mv"
end
.endc
.end
