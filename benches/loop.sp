loop: ctl_driver replica-bias loop opened at the OTA input, .ac of the loop gain
* ORCA-KEYER figures, loop.pm_deg; ORCA-KEYER design review, D5.
* The loop: replica node X -> OTA input XMA -> tail gate G -> replica tail MTR -> X.
* The block has X and XMA's gate XI as two ports, which the macro joins (net DRVX in
* top/orca_keyer.spice). Here they are apart:
*  - LBRK 1 kH from X to XI closes the loop at DC, so the operating point is the
*    closed loop's (the .op and every .ac below run on it);
*  - CINJ 1 F from the 1 V AC source to XI injects the test signal (above about
*    1 Hz, XI follows the source and X is free);
*  - loop gain LG = -V(X)/V(XI); negative feedback gives LG > 0 at DC.
* X's own load: breaking the wire takes XMA's gate off X. A copy of XMA (XMAD,
* 24u/0.35u ng=4, as in the cell; benches/loop_post.py fails the run if the cell's
* device on XI, schematic or extracted, differs from it) hangs on X in
* its place, its source, drain and bulk held at XMA's own DC source and drain
* voltages from the operating point (ideal sources, set after the .op; no DC current
* flows through a gate, so the point does not move). Its source at AC ground counts
* all of XMA's gate-source capacitance, where in the closed loop S moves with X: the
* stand-in errs towards a lower margin (without it, X's pole moves up and the margin
* reads about 10 deg higher: a scratch run at ss_cold on the third pass, 52 against
* 41 deg).
* Load of the driver as in the macro (top/orca_keyer.spice): the real attenuator
* (cells/atten.spice, included here for the drawn driver's own configuration; the
* macro's configuration supplies it as a cell), RFIN through 75 ohm and 10 pF to
* ground, RFO 100 ohm to VRF, as drv_levels,
* CwVC 15 fF, CwVS 10 fF, CwNB 20 fF. NBIAS: ideal 100 uA from {vdd} into the
* bench's own 4u/0.5u diode (bias convention). CTLP/CTLN: static host levels
* (0 / 0.62 V) behind 50 ohm each.
* Operating point kept: a second, closed driver (XR, the same cell with X and XI joined
* as the macro joins them, with its own copy of the same loads and inputs) runs
* beside the opened one; the bench
* prints the largest difference of X between the two over the three states
* (x_shift_mv), and fails the run over 1 mV.
* The loop is opened in three control states, rest (CTLP low), mid transition and
* on (CTLP high): the tail's gate load and T move with the state. Each prints its own
* figures; pm_deg, ugf_mhz and dc_gain_db are those of the state with the least
* phase margin.
* Failure: no falling 0 dB crossing in a state (the meas fails and its figures are
* used below: the run is void), a DC loop gain under 0 dB or of the wrong sign, or
* the gain rising back over 0 dB above the crossing: the deck quits with an error,
* printing no figure.
.include cells/atten.spice
.param lo=0 hi=0.62
.csparam swing={hi-lo}
VDD vdd 0 {vdd}
IREF vdd nb 100u
XMR nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VP cp 0 DC {lo}
RP cp ctlp 50
VN cn 0 DC {hi}
RN cn ctln 50
XL ctlp ctln vc vs nb vdd 0 x xi ctl_driver
* loop break: DC closed through LBRK, AC injected through CINJ
LBRK x xi 1k
CINJ inj xi 1
VINJ inj 0 DC 0 AC 1
* XMA's gate load on X in its place (see above)
XMAD dd x ds ds sg13_lv_pmos w=24u l=0.35u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
VDS ds 0 DC 0.8
VDD2 dd 0 DC 0.4
* the macro's loads on the driver's ports
XA rfin rfo vc vs vrf vdd 0 attlc attlc atten
RS rfsrc rfin 75
CS rfsrc 0 10p
RO rfo vrf 100
CwVC vc 0 15f
CwVS vs 0 10f
CwNB nb 0 20f
* the closed reference: the cell as the macro has it, same loads and inputs
RP2 cp ctlp2 50
RN2 cn ctln2 50
XR ctlp2 ctln2 vc2 vs2 nb2 vdd 0 x2 x2 ctl_driver
IREF2 vdd nb2 100u
XMR2 nb2 nb2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2 rfin2 rfo2 vc2 vs2 vrf2 vdd 0 attlc2 attlc2 atten
RS2 rfsrc2 rfin2 75
CS2 rfsrc2 0 10p
RO2 rfo2 vrf2 100
CwVC2 vc2 0 15f
CwVS2 vs2 0 10f
CwNB2 nb2 0 20f
.control
let pm_all = vector(3)
let fu_all = vector(3)
let a0_all = vector(3)
let st = 0
let bad = 0
let sw = swing
let vp = 0
let vn = 0
let vsrc = 0
let vdrn = 0
let pm = 0
let xsh = 0
let xsh_max = 0
let k = 0
while st < 3
  if st = 0
    let vp = 0
  end
  if st = 1
    let vp = sw/2
  end
  if st = 2
    let vp = sw
  end
  let vn = sw - vp
  alter VP dc = $&vp
  alter VN dc = $&vn
  op
  let vsrc = v(xl.s)
  let vdrn = v(xl.da)
  alter VDS dc = $&vsrc
  alter VDD2 dc = $&vdrn
  let xsh = 1000*abs(v(x) - v(x2))
  if xsh > xsh_max
    let xsh_max = xsh
  end
  ac dec 40 1k 20g
  let lg = -v(x)/v(xi)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  let lgre = real(lg)
  meas ac a0 find lgdb at=1k
  meas ac re0 find lgre at=1k
  meas ac fu when lgdb=0 fall=1
  meas ac phu find lgph at=fu
  let fu2 = 1.1*fu
  meas ac lgpk max lgdb from=fu2 to=20g
  let pm = 180 + phu
  if a0 <= 0
    echo "error: loop: DC loop gain $&a0 dB, not above 0 dB"
    let bad = 1
  end
  if re0 <= 0
    echo "error: loop: DC loop gain of the wrong sign (positive feedback)"
    let bad = 1
  end
  if lgpk > 0.01
    echo "error: loop: the gain rises back over 0 dB above the crossing ($&lgpk dB)"
    let bad = 1
  end
  let pm_all[st] = pm
  let fu_all[st] = fu/1e6
  let a0_all[st] = a0
  let st = st + 1
end
if xsh_max > 1
  echo "error: loop: the opened loop's X is $&xsh_max mV off the closed cell's"
  let bad = 1
end
if bad > 0
  quit 1
end
let x_shift_mv = xsh_max
if pm_all[1] < pm_all[k]
  let k = 1
end
if pm_all[2] < pm_all[k]
  let k = 2
end
let pm_deg = pm_all[k]
let ugf_mhz = fu_all[k]
let dc_gain_db = a0_all[k]
let pm_rest_deg = pm_all[0]
let pm_mid_deg = pm_all[1]
let pm_on_deg = pm_all[2]
let ugf_rest_mhz = fu_all[0]
let ugf_mid_mhz = fu_all[1]
let ugf_on_mhz = fu_all[2]
let dc_gain_rest_db = a0_all[0]
let dc_gain_mid_db = a0_all[1]
let dc_gain_on_db = a0_all[2]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "x_shift_mv = $&x_shift_mv"
echo "pm_rest_deg = $&pm_rest_deg"
echo "pm_mid_deg = $&pm_mid_deg"
echo "pm_on_deg = $&pm_on_deg"
echo "ugf_rest_mhz = $&ugf_rest_mhz"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
echo "ugf_on_mhz = $&ugf_on_mhz"
echo "dc_gain_rest_db = $&dc_gain_rest_db"
echo "dc_gain_mid_db = $&dc_gain_mid_db"
echo "dc_gain_on_db = $&dc_gain_on_db"
.endc
.end
