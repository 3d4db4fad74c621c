atten_rel: T-type attenuator block bench, driven by the control driver, derived relation against simulation
* What it does, at the run's corner (schematic: cells/ctl_driver.spice driving
* cells/atten.spice):
*  - control: the real ctl_driver, its inputs CTLP = x and CTLN = ctl_lo + ctl_hi - x
*    from static host levels through 50 ohm each (ctl_lo / ctl_hi from
*    benches/host.inc, fixed over corners). VC, VS and Vm = V(VC) + V(VS) are read
*    from the driver's outputs, never assumed. The attenuator sees the driver's own
*    output impedance on VC and VS, so the RF its gates couple onto the VC net
*    is carried as in the macro (ORCA-KEYER design review, R6).
*  - levels: a .dc sweep of x from ctl_lo to ctl_hi in 1 mV steps reads VC(x),
*    VS(x); 13 levels are placed at VC = 0.20, 0.25, .. 0.80 Vm by inverting that
*    sweep (so they are dense in x where the driver's transfer is steep), with Vm
*    the mean of V(VC) + V(VS) over all 15 levels (as the lin bench defines it),
*    plus full on (x = ctl_hi) and off (x = ctl_lo). If the driver's VC does not
*    reach 0.2 Vm or 0.8 Vm, the deck writes why and the post script fails (the
*    window is never narrowed).
*  - at each level: DC op (gds of M1, M2, M3, the rppds' resistance, V(VRF), and
*    the VC, VS actually reached), .ac at 4.00 GHz (small-signal H = V(RFO)/Vs),
*    and a 3 ns transient with the full RF swing (0.45 V peak open circuit, the top
*    of the buffer's range);
*  - the match's input impedance ZL at 4.00 GHz from .ac on a separate copy of
*    lmatch (1 A into RFO, VRF at AC ground), for the loss and the relation;
*  - time constants: the same circuit, RF silent, CTLP stepped ctl_lo -> ctl_hi and
*    CTLN ctl_hi -> ctl_lo with 100 ps edges at 0.5 ns; the post script takes the
*    Elmore delay at each gate (G1, G2 rising, G3 falling) from the input edge's
*    midpoint, and the 10-90% time;
*  - benches/atten_rel_post.py turns the files into the printed figures.
* Host side (ideal sources behind stated resistances, as a bench may):
*  - NBIAS: ideal 100 uA from {vdd} into the bench's own diode-connected
*    sg13_lv_nmos 4u/0.5u (the project's bias convention);
*  - CTLP/CTLN: ideal static levels (and the step) behind 50 ohm each;
*  - RF: Thevenin 75 ohm (the buffer's rppd load) through an ideal 2 pF (the buffer's
*    cap_cmim coupling cap), 4.00 GHz;
*  - load: the off-core high-pass L-match (top/offcore.spice, lmatch with its
*    defaults, lsh = 3.0 nH, Q 10, to VRF; cse = 1.2 pF, Q 50) into a 50 ohm port.
.include benches/host.inc
.include top/offcore.spice
.param vsrf=0.45
.csparam vddc={vdd}
.csparam vsrfc={vsrf}
.csparam xlo={ctl_lo}
.csparam xhi={ctl_hi}

VDDS VDD 0 {vdd}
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
* RF source: 75 ohm Thevenin, AC-coupled through 2 pF
VRFS src 0 dc 0 ac 1 sin(0 {vsrf} 4e9)
RS src s1 75
CC s1 RFIN 2p
XDUT RFIN RFO VC VS VRF VDD 0 atten
XMT RFO VRF PORT lmatch
RPORT PORT 0 50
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
echo "vdd $&vddv vm_est $&vmest vsrf $&vsrfc" > atten_rel_levels.txt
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
    let g1 = @n.xdut.xm1.nsg13_lv_nmos[gds]
    let g2 = @n.xdut.xm2.nsg13_lv_nmos[gds]
    let g3 = @n.xdut.xm3.nsg13_lv_nmos[gds]
    let r1 = @n.xdut.xrp1.nr1[r_ac]
    let r2 = @n.xdut.xrp2.nr1[r_ac]
    let rh = @n.xdut.xrh.nr1[r_ac]
    let vrfn = v(VRF)
    let vcn = v(VC)
    let vsn = v(VS)
    let vg1 = v(xdut.g1)
    let vg3 = v(xdut.g3)
    echo "op $&k $&vcn $&vsn $&vrfn $&g1 $&g2 $&g3 $&r1 $&r2 $&rh $&vg1 $&vg3 $&xc" >> atten_rel_levels.txt
    ac lin 1 4e9 4e9
    let hr = real(v(RFO))
    let hi = imag(v(RFO))
    let zr = real(v(zin))
    let zi = imag(v(zin))
    echo "ac $&k $&hr $&hi" >> atten_rel_levels.txt
    if k eq 0
      echo "zl $&zr $&zi" >> atten_rel_levels.txt
    end
    tran 2p 3n 0 2p
    wrdata atten_rel_tr$&k v(RFIN) v(xdut.mid) v(RFO) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(PORT) v(VC) v(VS)
    let k = k + 1
  end
* ---- time constants: RF silent, driver inputs stepped off -> on, 100 ps edges
  let sw = xhi - xlo
  alter VCPA dc = $&xa
  alter @vrfs[sin] = [ 0 0 4e9 ]
  alter @vcps[pulse] = [ 0 $&sw 0.5n 100p 100p 10n 20n ]
  tran 1p 3n 0 1p
  wrdata atten_rel_step v(VC) v(xdut.g1) v(xdut.g2) v(VS) v(xdut.g3) v(ctlp)
end
echo "done 1" >> atten_rel_levels.txt
.endc
.end
