atten_block: the drawn attenuator alone, its isolation at 4 GHz and its gate offset
* The row of the drawn block's own configuration (signoff/atten.toml): the extracted
* attenuator, with the wiring it carries, keeps the off-state carrier at least 30 dB
* under the on state (ORCA-KEYER specification, Binding rows: off-state carrier).
* Loads as the macro (top/orca_keyer.spice) gives them:
*  - RFIN: the real buffer (cells/buffer.spice, schematic), its gate divider driven by
*    an ideal VDD + 0.43 V peak at 4.00 GHz standing for the tank's swing per side (osc
*    bench: 419 to 443 mV over the corners), NBIAS from an ideal 100 uA into the bench's
*    own 4u/0.5u diode (the project's bias convention); CwRFIN 8 fF;
*  - RFO: the off-core L-match (top/offcore.spice, lmatch) into the 50 ohm port,
*    CwRFO 10 fF; VRF: the match's shunt inductor returns to it;
*  - VC and VS: the control driver's two outputs stood for by ideal levels behind
*    370 ohm each (the driver's output resistance: RL 316 ohm typical, 348 at the
*    slow passives; cells/ctl_driver.spice), with the macro's CwVC 15 fF and CwVS
*    10 fF. Levels as the driver makes them: VC + VS = VDD + VL, VL = 0.211 VDD (the
*    driver's VL is 0.208 to 0.215 VDD at every corner, doc/atten.md): keyer off
*    VC = VL, VS = VDD; on VC = VDD, VS = VL.
* Runs (at the run's corner): the operating point and a 3 ns transient keyer on, then
* keyer off (the port voltage's 4.00 GHz component over the 6 settled carrier periods
* from 1.5 ns, the least-squares sine fit over whole periods); and an .ac at 4.00 GHz
* in each state.
* Printed:
*  iso_db       20 log10(A_on / A_off) at the port, transient at the full swing
*  iso_ac_db    the same from the small-signal .ac
*  on_mv, off_mv   the port's 4 GHz amplitude keyer on / off (transient)
*  gofs_off_mv  the series gates' offset keyer off, V(G1) - V(VC), the mean of G1 and
*               G2 (the labelled nets of the layout); gofs_on_mv keyer on
*  g3_on_mv     the shunt gate keyer on, V(G3)
*  ivc_off_ua   the DC current the attenuator draws from VC keyer off (the driver's
*               load), negative when it returns current into VC: the generator's sink
*               XNVC takes back what the gates' offset current puts into VC
.include benches/host.inc
.include top/offcore.spice
.include cells/buffer.spice
.param alp=0.43
.param rdrv=370
.param vl={0.211*vdd}
.csparam vddc={vdd}
.csparam vlc={0.211*vdd}

VDDS VDD 0 {vdd}
INB VDD NB 100u
XMNB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VLP lps 0 dc {vdd} ac 1 sin({vdd} {alp} 4e9)
XBUF lps RFIN NB VDD 0 buffer
CWRFIN RFIN 0 8f
* the driver's outputs: ideal levels behind 370 ohm (VIC measures the VC current)
VCS vcs 0 dc {vdd}
VIC vcs vci dc 0
RDC vci VC {rdrv}
VSS_ vss_s 0 dc {vl}
RDS vss_s VS {rdrv}
CWVC VC 0 15f
CWVS VS 0 10f
XDUT RFIN RFO VC VS VRF VDD 0 ATTLC ATTLC atten
CWRFO RFO 0 10f
XMT RFO VRF PORT lmatch
RPORT PORT 0 50

.control
set wr_singlescale
let vq = vddc
let vlq = vlc
* ---- keyer on
op
let ofs_on = 1000*(v(xdut.g1) + v(xdut.g2))/2 - 1000*v(VC)
let g3_on = 1000*v(xdut.g3)
set s_ofs_on = "$&ofs_on"
set s_g3_on = "$&g3_on"
ac lin 1 4e9 4e9
let aon_ac = abs(v(PORT))
set s_aon_ac = "$&aon_ac"
tran 2p 3n 0 2p
linearize v(PORT)
let tt = time
let vp = v(PORT)
let w0 = 2*pi*4e9
let m = tt ge 1.5e-9
let cs = mean(m*vp*cos(w0*tt))/mean(m)
let sn = mean(m*vp*sin(w0*tt))/mean(m)
let a_on = 2*sqrt(cs^2 + sn^2)
set s_a_on = "$&a_on"
* ---- keyer off
alter VCS dc = $&vlq
alter VSS_ dc = $&vq
op
let ofs_off = 1000*(v(xdut.g1) + v(xdut.g2))/2 - 1000*v(VC)
let ivc = 1e6*i(VIC)
set s_ofs_off = "$&ofs_off"
set s_ivc = "$&ivc"
ac lin 1 4e9 4e9
let aoff_ac = abs(v(PORT))
set s_aoff_ac = "$&aoff_ac"
tran 2p 3n 0 2p
linearize v(PORT)
let tt = time
let vp = v(PORT)
let w0 = 2*pi*4e9
let m = tt ge 1.5e-9
let cs = mean(m*vp*cos(w0*tt))/mean(m)
let sn = mean(m*vp*sin(w0*tt))/mean(m)
let a_off = 2*sqrt(cs^2 + sn^2)
let a_on = $s_a_on
let aon_ac = $s_aon_ac
let aoff_ac = $s_aoff_ac
let iso_ac_db = 20*log10(aon_ac/aoff_ac)
let iso_db = 20*log10(a_on/a_off)
let on_mv = 1000*a_on
let off_mv = 1000*a_off
let gofs_off_mv = $s_ofs_off
let gofs_on_mv = $s_ofs_on
let g3_on_mv = $s_g3_on
let ivc_off_ua = $s_ivc
print iso_db iso_ac_db on_mv off_mv gofs_off_mv gofs_on_mv g3_on_mv ivc_off_ua
.endc
.end
