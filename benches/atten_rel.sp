atten_rel: T-type attenuator block bench, driven by the control driver, derived relation against simulation
* What it does, at the run's corner (cells/ctl_driver.spice driving cells/atten.spice,
* fed by cells/buffer.spice; the drawn blocks as extracted unless run with --schematic):
*  - loads (ORCA-KEYER design review, D2): every port of the attenuator sees what the
*    macro gives it (top/orca_keyer.spice): VC and VS the real control driver and the
*    macro's wire loads (CwVC 15 fF, CwVS 10 fF); RFIN the real buffer (its output and
*    coupling MIM) and CwRFIN 8 fF; RFO the off-core high-pass L-match into a 50 ohm port
*    and CwRFO 10 fF; VRF the match's shunt inductor.
*  - control: CTLP = x and CTLN = ctl_lo + ctl_hi - x from static host levels through
*    50 ohm each (ctl_lo / ctl_hi from benches/host.inc, fixed over corners). VC, VS and
*    Vm = V(VC) + V(VS) are read from the driver's outputs, never assumed.
*  - levels: a .dc sweep of x from ctl_lo to ctl_hi in 1 mV steps reads VC(x), VS(x);
*    13 levels are placed at VC = 0.20, 0.25, .. 0.80 Vm by inverting that sweep, with Vm
*    the mean of V(VC) + V(VS) over all 15 levels (as the lin bench defines it), plus
*    full on (x = ctl_hi) and off (x = ctl_lo). If the driver's VC does not reach 0.2 Vm
*    or 0.8 Vm, the deck writes why and the post script fails (never narrowed).
*  - at each level: DC op (gds of M1, M2, M3, the rppds' resistance, V(VRF), the VC and VS
*    reached, the three gate voltages and the replica gate), .ac at 4.00 GHz and a 3 ns
*    transient with the buffer driven by the tank's swing;
*  - the relation's device inputs (gds of M1, M2, M3; the operating resistance of Rp1,
*    Rp2, XRH) come from bench copies of those devices, outside the attenuator, whose
*    terminals follow the attenuator's own nodes through ideal unity controlled sources
*    (ECx, bench only: they read the nodes and load nothing): the drawn block's
*    extraction renumbers and merges its devices, so no device probe of it survives,
*    while its nets RFIN, RFO, VRF (ports) and MID, G1, G2, G3, Y (labelled in the
*    layout) keep their names. The copies have the schematic's sizes
*    (cells/atten.spice) at the same node voltages, so the same run serves the
*    schematic (--schematic) and the extracted block; under mismatch samples a copy
*    has its own draw, not the attenuator's device's (series devices 70 um x 0.16 um:
*    sigma of Vt about 1.5 mV);
*  - the source's Thevenin equivalent, for the loss and the relation: open-circuit voltage
*    from a second buffer (XBO) with only CwRFIN on its output (its 4 GHz amplitude in the
*    transient, its voltage in the .ac), impedance from a third (XBZ) at its rest point,
*    1 A AC into its output; the match's input impedance ZL from a separate lmatch;
*  - time constants: RF silent, CTLP stepped ctl_lo -> ctl_hi and CTLN ctl_hi -> ctl_lo
*    with 100 ps edges at 0.5 ns: Elmore delay and 10-90% time at each gate;
*  - the replica loop of the gate offset (a feedback loop inside the attenuator): keyer
*    off, RF silent, VDD stepped +20 mV with a 100 ps edge at 2 ns; the offset
*    V(G1) - V(VC) is recorded for 60 ns (its overshoot and settling show the loop's
*    stability);
*  - benches/atten_rel_post.py turns the files into the printed figures.
* Host side (ideal sources behind stated resistances, as a bench may):
*  - NBIAS: ideal 100 uA from {vdd} into the bench's own diode-connected
*    sg13_lv_nmos 4u/0.5u (the project's bias convention), shared by driver and buffers;
*  - CTLP/CTLN: ideal static levels (and the step) behind 50 ohm each;
*  - LP (the buffer's input, a tank node): ideal VDD + 0.43 V peak at 4.00 GHz, the tank's
*    swing per side (osc bench: 419 to 443 mV over the corners); the buffers' own input
*    divider loads it, as the tank is loaded in the macro;
*  - DC paths of the two Thevenin copies' floating outputs: 1 Gohm to ground (bench only).
.include benches/host.inc
.include top/offcore.spice
.param alp=0.43
.csparam vddc={vdd}
.csparam alpc={alp}
.csparam xlo={ctl_lo}
.csparam xhi={ctl_hi}

VDDS VDD 0 PWL(0 {vdd} 1 {vdd})
* NBIAS: 100 uA into a diode-connected 4u/0.5u (bias convention)
INB VDD NB 100u
XMNB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* control: CTLP = x (static, VCPA) + step (VCPS, zero except in the step run);
* CTLN = ctl_lo + ctl_hi - CTLP's source voltage (complementary); 50 ohm each
VCPA cpa 0 dc {ctl_lo}
VCPS cp cpa dc 0 pulse(0 0 0.5n 100p 100p 10n 20n)
BCN cn 0 V = {ctl_lo + ctl_hi} - v(cp)
RCP cp ctlp 50
RCN cn ctln 50
XDRV ctlp ctln VC VS NB VDD 0 DRVX DRVX ctl_driver
* RF source: the real buffer, its input LP driven at the tank's swing
VLP lps 0 dc {vdd} ac 1 sin({vdd} {alp} 4e9)
XBUF lps RFIN NB VDD 0 buffer
CWRFIN RFIN 0 8f
XDUT RFIN RFO VC VS VRF VDD 0 ATTLC ATTLC atten
* bench copies of M1, M2, M3, Rp1, Rp2 and XRH at the attenuator's node voltages (header)
ECRI cri 0 RFIN 0 1
ECMD cmd 0 xdut.mid 0 1
ECRO cro 0 RFO 0 1
ECVR cvr 0 VRF 0 1
ECG1 cg1 0 xdut.g1 0 1
ECG2 cg2 0 xdut.g2 0 1
ECG3 cg3 0 xdut.g3 0 1
XCM1 cri cg1 cmd 0 sg13_lv_nmos w=70u l=0.16u ng=13 as=23.8p ad=23.8p ps=148.8u pd=148.8u
XCM2 cmd cg2 cro 0 sg13_lv_nmos w=70u l=0.16u ng=13 as=23.8p ad=23.8p ps=148.8u pd=148.8u
XCM3 cmd cg3 0 0 sg13_lv_nmos w=30u l=0.3u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
XCP1 cri cmd 0 rppd w=1u l=10.12u b=0
XCP2 cmd cro 0 rppd w=1u l=10.12u b=0
XCRH cmd cvr 0 rppd w=0.5u l=38.2u b=0
CWRFO RFO 0 10f
CWVC VC 0 15f
CWVS VS 0 10f
XMT RFO VRF PORT lmatch
RPORT PORT 0 50
* source's Thevenin equivalent: open-circuit copy (XBO) and impedance copy (XBZ)
XBO lps roc NB VDD 0 buffer
CWOC roc 0 8f
RDCO roc 0 1e9
VLPZ lpz 0 {vdd}
XBZ lpz zsn NB VDD 0 buffer
RDCZ zsn 0 1e9
IZS 0 zsn dc 0 ac 1
* ZL probe: a separate lmatch, 1 A AC into its RFO, VRF at AC ground
IZL 0 zin dc 0 ac 1
XMZ zin 0 zport lmatch
RZP zport 0 50

.control
set wr_singlescale
set wr_vecnames
* every control vector is made here, in the const plot, before any analysis, so
* that the analyses' own vectors (nodes such as vdd, vc, vs) never shadow them
let vddv = vddc
let vq = vddc
let vq2 = vddc + 0.02
let nwin = 13
let nlev = 15
let xl = vector(15)
let ok = 1
let k = 0
let pass = 0
let vsum = 0
let tv = 0
let i = 0
let fr = 0
let xc = 0
let vmest = 0
let npt = 0
* ---- the driver's static transfer, read: VC(x), VS(x)
let xa = xlo
let xb = xhi
dc VCPA $&xa $&xb 0.001
let xsw = v(cpa)
let vcw = v(VC)
let vmw = v(VC) + v(VS)
let npt = length(xsw)
* ---- levels: Vm = mean of VC + VS over the 15 levels (fixed point, 4 passes)
let vmest = mean(vmw)
let pass = 0
while pass < 4
  let vsum = vmw[0] + vmw[npt-1]
  let k = 0
  while k < nwin
    let tv = (0.2 + 0.05*k)*vmest
    let i = floor(mean(vcw lt tv)*npt + 0.5)
    if i < 1
      let i = 1
    end
    if i > npt - 1
      let i = npt - 1
    end
    let fr = (tv - vcw[i-1])/(vcw[i] - vcw[i-1])
    let xl[k] = xsw[i-1] + fr*(xsw[i] - xsw[i-1])
    let vsum = vsum + vmw[i-1] + fr*(vmw[i] - vmw[i-1])
    let k = k + 1
  end
  let vmest = vsum/nlev
  let pass = pass + 1
end
let xl[13] = xhi
let xl[14] = xlo
let wlo = 0.2*vmest
let whi = 0.8*vmest
let vcmin = vcw[0]
let vcmax = vcw[npt-1]
echo "vdd $&vddv vm_est $&vmest alp $&alpc" > atten_rel_levels.txt
if vcmin > wlo
  echo "window_fail_lo $&vcmin $&wlo" >> atten_rel_levels.txt
  let ok = 0
end
if vcmax < whi
  echo "window_fail_hi $&vcmax $&whi" >> atten_rel_levels.txt
  let ok = 0
end
* ---- each level: op, .ac at 4 GHz, 3 ns transient at the full swing
if ok > 0
  let k = 0
  while k < nlev
    let xc = xl[k]
    alter VCPA dc = $&xc
    op
    let g1 = @n.xcm1.nsg13_lv_nmos[gds]
    let g2 = @n.xcm2.nsg13_lv_nmos[gds]
    let g3 = @n.xcm3.nsg13_lv_nmos[gds]
    let r1 = @n.xcp1.nr1[r_ac]
    let r2 = @n.xcp2.nr1[r_ac]
    let rh = @n.xcrh.nr1[r_ac]
    let vrfn = v(VRF)
    let vcn = v(VC)
    let vsn = v(VS)
    let vg1 = v(xdut.g1)
    let vg3 = v(xdut.g3)
    let vg2 = v(xdut.g2)
    let vy = v(xdut.y)
    echo "op $&k $&vcn $&vsn $&vrfn $&g1 $&g2 $&g3 $&r1 $&r2 $&rh $&vg1 $&vg3 $&xc $&vg2 $&vy" >> atten_rel_levels.txt
    ac lin 1 4e9 4e9
    let hr = real(v(RFO)/v(roc))
    let hi = imag(v(RFO)/v(roc))
    let zr = real(v(zin))
    let zi = imag(v(zin))
    let zsr = real(v(zsn))
    let zsi = imag(v(zsn))
    echo "ac $&k $&hr $&hi" >> atten_rel_levels.txt
    if k eq 0
      echo "zl $&zr $&zi" >> atten_rel_levels.txt
      echo "zs $&zsr $&zsi" >> atten_rel_levels.txt
    end
    tran 2p 3n 0 2p
    wrdata atten_rel_tr$&k v(RFIN) v(xdut.mid) v(RFO) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(PORT) v(VC) v(VS) v(roc)
    let k = k + 1
  end
* ---- time constants: RF silent, driver inputs stepped off -> on, 100 ps edges
  let sw = xhi - xlo
  alter VCPA dc = $&xa
  alter @vlp[sin] = [ $&vq 0 4e9 ]
  alter @vcps[pulse] = [ 0 $&sw 0.5n 100p 100p 10n 20n ]
  tran 1p 3n 0 1p
  wrdata atten_rel_step v(VC) v(xdut.g1) v(xdut.g2) v(VS) v(xdut.g3) v(ctlp)
* ---- replica loop: keyer off, RF silent, VDD +20 mV at 2 ns (100 ps edge)
  alter @vcps[pulse] = [ 0 0 0.5n 100p 100p 10n 20n ]
  alter @vdds[pwl] = [ 0 $&vq 2n $&vq 2.1n $&vq2 1 $&vq2 ]
  tran 20p 62n 0 20p
  wrdata atten_rel_loop v(xdut.g1) v(VC) v(xdut.y)
end
echo "done 1" >> atten_rel_levels.txt
.endc
.end
