atten_rel: T-type attenuator block bench, derived relation against simulation
* What it does, at the run's corner (schematic):
*  - control held at 13 static levels VC = 0.2 Vm .. 0.8 Vm (step 0.05 Vm), plus
*    full on (VC = VDD, VS = VL) and off (VC = VL, VS = VDD); VS = Vm - VC;
*  - at each level: DC op (gds of M1, M2, M3, the rppds' resistance, V(VRF)),
*    .ac at 4.00 GHz (small-signal H = V(RFO)/Vs), and a 3 ns transient with the
*    full RF swing (0.45 V peak open circuit, the top of the buffer's range);
*  - C(VC) on state and C(VS) off state from .ac at 200 MHz;
*  - benches/atten_rel_post.py turns the files into the printed figures.
* Host side (ideal sources behind stated resistances, as a bench may):
*  - control: the ctl_driver block was still a stub when this bench was written, so
*    VC and VS are ideal levels behind 400 ohm rppd (the driver's RL), with
*    VL = 0.20 V (inside the architecture's 0.12 V to 0.22 VDD at every corner) and
*    Vm = VDD + VL. When ctl_driver lands, replace the two sources by the driver fed
*    with static CTLP/CTLN levels through 50 ohm and read VC, VS, Vm from its outputs.
*  - RF: Thevenin 75 ohm (the buffer's rppd load) through an ideal 2 pF (the buffer's
*    cap_cmim coupling cap), 4.00 GHz.
*  - load: the off-core high-pass L-match (top/offcore.spice, lmatch, 4.0 nH to VRF,
*    0.8 pF series) into a 50 ohm port.
.include top/offcore.spice
.param vl=0.2
.param vsrf=0.45
.csparam vddc={vdd}
.csparam vlc={vl}
.csparam vsrfc={vsrf}

VDDS VDD 0 {vdd}
* control stand-in: ideal levels behind 400 ohm rppd (l = (400-70)/260 um, w = 1 um)
VCX vcx 0 dc {vdd} ac 0
VSX vsx 0 dc {vl} ac 0
XRC vcx VC 0 rppd w=1u l=1.27u b=0
XRS vsx VS 0 rppd w=1u l=1.27u b=0
* RF source: 75 ohm Thevenin, AC-coupled through 2 pF
VRFS src 0 dc 0 ac 1 sin(0 {vsrf} 4e9)
RS src s1 75
CC s1 RFIN 2p
XDUT RFIN RFO VC VS VRF VDD 0 atten
XMT RFO VRF PORT lmatch
RPORT PORT 0 50
* second copy, RF silent, for the control time constants: VC steps VL -> VDD and
* VS steps VDD -> VL (10 ps edges at 0.5 ns) through the same 400 ohm; the post
* script takes the Elmore delay at each gate (area above the normalised step)
VCT vct 0 pulse({vl} {vdd} 0.5n 10p 10p 10n 20n)
VST vst 0 pulse({vdd} {vl} 0.5n 10p 10p 10n 20n)
XRC2 vct VC2 0 rppd w=1u l=1.27u b=0
XRS2 vst VS2 0 rppd w=1u l=1.27u b=0
CC2 s2 RFI2 2p
RS2 s2 0 75
XSTP RFI2 RFO2 VC2 VS2 VRF2 VDD 0 atten
XMT2 RFO2 VRF2 PORT2 lmatch
RPORT2 PORT2 0 50

.control
set wr_singlescale
set wr_vecnames
let vdd = vddc
let vl = vlc
let vm = vdd + vl
echo "vdd $&vdd vl $&vl vm $&vm vsrf $&vsrfc" > atten_rel_levels.txt
let nlev = 15
let lev = vector(15)
let k = 0
while k < 13
  let lev[k] = (0.2 + 0.05*k)*vm
  let k = k + 1
end
let lev[13] = vdd
let lev[14] = vl
let k = 0
while k < nlev
  let xc = lev[k]
  let xs = vm - xc
  alter VCX dc = $&xc
  alter VSX dc = $&xs
  op
  let g1 = @n.xdut.xm1.nsg13_lv_nmos[gds]
  let g2 = @n.xdut.xm2.nsg13_lv_nmos[gds]
  let g3 = @n.xdut.xm3.nsg13_lv_nmos[gds]
  let r1 = @n.xdut.xrp1.nr1[r_ac]
  let r2 = @n.xdut.xrp2.nr1[r_ac]
  let rh = @n.xdut.xrh.nr1[r_ac]
  let vrf = v(VRF)
  let vcn = v(VC)
  let vsn = v(VS)
  let vg1 = v(xdut.g1)
  let vg3 = v(xdut.g3)
  echo "op $&k $&vcn $&vsn $&vrf $&g1 $&g2 $&g3 $&r1 $&r2 $&rh $&vg1 $&vg3" >> atten_rel_levels.txt
  ac lin 1 4e9 4e9
  let hr = real(v(RFO))
  let hi = imag(v(RFO))
  echo "ac $&k $&hr $&hi" >> atten_rel_levels.txt
  tran 2p 3n 0 2p
  wrdata atten_rel_tr$&k v(RFIN) v(xdut.mid) v(RFO) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(PORT)
  let k = k + 1
end
tran 1p 2n 0 1p
wrdata atten_rel_step v(VC2) v(xstp.g1) v(xstp.g2) v(VS2) v(xstp.g3)
echo "done 1" >> atten_rel_levels.txt
.endc
.end
