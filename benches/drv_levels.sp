drv_levels: ctl_driver levels, sum, tail margin, tau, tracking, loop step and start-up
* ORCA-KEYER design review, R1 and R7; ORCA-KEYER architecture, Blocks (ctl_driver).
* Host: CTLP/CTLN from ideal sources behind 50 ohm each (complementary Gaussian,
* sigma 0.4 ns, levels 0 / 0.62 V fixed over corners), then a step with 100 ps edges.
* NBIAS: ideal 100 uA from {vdd} into the bench's own 4u/0.5u diode (bias convention).
* Load as in the macro (top/orca_keyer.spice): the attenuator (cells/atten.spice), its
* RFIN through 75 ohm and 10 pF to ground, RFO 100 ohm to VRF; the macro's wire loads
* on the driver's ports, CwVC 15 fF, CwVS 10 fF, CwNB 20 fF (ORCA-KEYER design review, D2).
* Replica loop (inside ctl_driver): its step response comes from a +10% IREF step with
* a 100 ps edge at 14 ns, which steps the loop's set point VREF by about +5 mV (the
* 8 uA injection into the divider): overshoot of the replica node X, which the loop
* holds at VREF, and its settling to within 10% of the step (the step also moves the
* OTA's and followers' bias by 10%, so it is a set-point step with a disturbance); its
* start-up from a second transient in which VDD and IREF ramp from 0 in 1 ns with the
* control held at rest (Gaussian gated off by VGAU, steps zeroed): time from the end of
* the ramp until VC = VL stays within 1% of its final value (mean over 390 to 400 ns).
* The loop's phase margin comes from the loop bench (opened at the OTA input, .ac); the
* step response here is a check of it in the time domain.
* Static points (.op at rest, on and mid transition): VL is VS's low level in the on
* state (vl_mv, the driver_vl_* rows) and VC's at rest (vl_c_mv); vl_hi_mv and vl_lo_mv
* are the higher and lower of the two (the mismatch rows: the two sides differ by the
* loads' and the pair's mismatch).
* Measured through nodes and source currents only, so that the same deck runs on the
* schematic and on the extracted block (extraction renumbers and merges the devices:
* no @device probe of the cell survives it):
*  - the pair's currents from the loads: no DC current leaves VC or VS but through RL,
*    so I(M1) = (VDD - VC)/RL and I(M2) = (VDD - VS)/RL; the steering residue (the off
*    device's share of Itail) is (VDD - V(off side))/(2 VDD - VC - VS), with no RL in it;
*  - Itail = (2 VDD - VC - VS)/RL in the on state, RL read on a bench copy of the
*    cell's load (XRLB1..4: four units of 4u/4.6u, two by two, at the same corner;
*    printed only, rl_ohm);
*  - the tail margin V(T) - Vdsat: Vdsat of a bench copy of one tail unit (XTP, 72u/0.6u
*    ng=4, as XMT1 of the cell) whose gate, drain and source are held by ideal
*    controlled sources at the cell's G, T and VSS (no current flows back into the
*    cell); the least over the three states. The 24 units share G, T and VSS, so one
*    copy stands for all (under mismatch each unit's own Vdsat differs from the copy's
*    by about its own threshold's spread, estimated at a millivolt or less for a 43 um2
*    unit; not simulated; the extraction merges the 24 units into one device anyway).
* The macro joins the block's replica node X and its OTA input XI (net DRVX): so does
* this bench.
.param lo=0 hi=0.62 sig=0.4n t0=3n
.csparam swing={hi-lo}
.csparam vddv={vdd}
VDD vdd 0 PWL(0 {vdd} 1 {vdd})
VDDD vddd vdd 0 ; driver supply current probe
IREF vdd nb PWL(0 100u 14n 100u 14.1n 110u 1 110u)
XMR nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CTLP: Gaussian + step (7 ns up, 10 ns down) + DC offset used for the static points
VGAU gau 0 DC 1
BP p1 0 V = {lo} + ({hi}-{lo})*exp(-0.5*((time-{t0})/{sig})^2)*v(gau)
VPS p2 p1 PULSE(0 {hi-lo} 7n 100p 100p 2.9n 2000n)
VPDC p3 p2 DC 0
RP p3 ctlp 50
BN n1 0 V = {hi} - ({hi}-{lo})*exp(-0.5*((time-{t0})/{sig})^2)*v(gau)
VNS n2 n1 PULSE(0 {lo-hi} 7n 100p 100p 2.9n 2000n)
VNDC n3 n2 DC 0
RN n3 ctln 50
XD ctlp ctln vc vs nb vddd 0 drvx drvx ctl_driver
* bench copy of one tail unit for its Vdsat (see above): gate at G, drain at T
ETG tpg 0 xd.g 0 1
ETD tpd 0 xd.t 0 1
XTP tpd tpg 0 0 sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u
* bench copy of RL (four units of the cell's 4u/4.6u, two by two) for Itail, its low
* end held at 0.22 VDD (about VL): RL = 0.78 VDD / I(VRLB)
XRLB1 vdd rlb1 0 rppd w=4u l=4.6u b=0
XRLB2 vdd rlb1 0 rppd w=4u l=4.6u b=0
XRLB3 rlb1 rlb2 0 rppd w=4u l=4.6u b=0
XRLB4 rlb1 rlb2 0 rppd w=4u l=4.6u b=0
VRLB rlb2 0 dc {0.22*vdd}
* load: the attenuator
XA rfin rfo vc vs vrf vdd 0 attlc attlc atten
RS rfsrc rfin 75
CS rfsrc 0 10p
RO rfo vrf 100
* the macro's wire loads on the driver's ports
CwVC vc 0 15f
CwVS vs 0 10f
CwNB nb 0 20f
.control
* ---- rest (CTLP low): Vm, VC's low level, steering residue of M2, tail margin
op
let vdv = v(vddd)
let vm_rest = v(vc)+v(vs)
let vlc = v(vc)
let res_rest = 100*(vdv - v(vs))/(2*vdv - v(vc) - v(vs))
let mg_rest = v(xd.t) - @n.xtp.nsg13_lv_nmos[vdss]
set s_vm = "$&vm_rest"
set s_vlc = "$&vlc"
set s_res_rest = "$&res_rest"
set s_mg_rest = "$&mg_rest"
* ---- on (CTLP high, static): VL (VS's low level), VH, Itail, supply, residue of M1
let swp = swing
let swn = -swing
alter VPDC dc = $&swp
alter VNDC dc = $&swn
op
let vdv = v(vddd)
let vl = v(vs)
let vh = v(vc)
let rl = (0.78*vdv)/i(VRLB)
let it_on = (2*vdv - v(vc) - v(vs))/rl
let res_on = 100*(vdv - v(vc))/(2*vdv - v(vc) - v(vs))
let mg_on = v(xd.t) - @n.xtp.nsg13_lv_nmos[vdss]
let isup = -i(VDDD)
set s_vl = "$&vl"
set s_vh = "$&vh"
set s_it = "$&it_on"
set s_rl = "$&rl"
set s_res_on = "$&res_on"
set s_mg_on = "$&mg_on"
set s_isup = "$&isup"
* ---- mid transition (static): tail margin
let swp = swing/2
let swn = -swing/2
alter VPDC dc = $&swp
alter VNDC dc = $&swn
op
let mg_mid = v(xd.t) - @n.xtp.nsg13_lv_nmos[vdss]
set s_mg_mid = "$&mg_mid"
alter VPDC dc = 0
alter VNDC dc = 0
* ---- transient: Gaussian (0..6 ns), step up at 7 ns, down at 10 ns, IREF step at 14 ns
save vc vs ctlp drvx
tran 2p 40n 0 5p
let vsum = v(vc)+v(vs)
let vm_rest = $s_vm
let vl = $s_vl
let vh = $s_vh
let it_on = $s_it
let rl = $s_rl
let res_on = $s_res_on
let res_rest = $s_res_rest
let mg_on = $s_mg_on
let mg_rest = $s_mg_rest
let mg_mid = $s_mg_mid
let isup = $s_isup
let vlc = $s_vlc
meas tran smax max vsum from=0.5n to=6n
meas tran smin min vsum from=0.5n to=6n
let dev_hi = abs(smax - vm_rest)
let dev_lo = abs(smin - vm_rest)
let dev = dev_hi
if dev_lo > dev_hi
  let dev = dev_lo
end
let vsum_dev_pct = 100*dev/vm_rest
* 10-90% on VC rising (7 ns step) and VS rising (10 ns step); tau = t(10-90)/2.2
let sw = vh - vl
let l10 = vl + 0.1*sw
let l90 = vl + 0.9*sw
meas tran tvc10 when v(vc)=l10 rise=1 from=6.5n
meas tran tvc90 when v(vc)=l90 rise=1 from=6.5n
meas tran tvs10 when v(vs)=l10 rise=1 from=9.5n
meas tran tvs90 when v(vs)=l90 rise=1 from=9.5n
let tau_vc_ps = (tvc90-tvc10)/2.2*1e12
let tau_vs_ps = (tvs90-tvs10)/2.2*1e12
* the step-up meas must land after 7 ns, the step-down one after 10 ns
if tvc10 < 7n
  let tau_vc_ps = -1
end
if tvs10 < 10n
  let tau_vs_ps = -1
end
let mg = mg_on
if mg_rest < mg
  let mg = mg_rest
end
if mg_mid < mg
  let mg = mg_mid
end
* ---- replica loop step response (IREF +10% at 14 ns: set point VREF steps up)
meas tran g0 find v(drvx) at=13.9n
meas tran gfin avg v(drvx) from=38n to=40n
meas tran gmax max v(drvx) from=14n to=40n
meas tran gmin min v(drvx) from=14n to=40n
let dg = gfin - g0
let loop_overshoot_pct = 100*(gmax - gfin)/dg
if dg < 0
  let loop_overshoot_pct = 100*(gmin - gfin)/dg
end
let gerr = abs(v(drvx) - gfin) - 0.1*abs(dg)
meas tran tset when gerr=0 cross=last from=14n
let loop_settle_ns = (tset - 14n)*1e9
if tset < 14n
  let loop_settle_ns = -1
end
let loop_dg_mv = 1000*dg
* ---- prints (units in the names)
let vl_mv = 1000*vl
let vl_c_mv = 1000*vlc
let vl_hi_mv = vl_mv
if vl_c_mv > vl_hi_mv
  let vl_hi_mv = vl_c_mv
end
let vl_lo_mv = vl_mv
if vl_c_mv < vl_lo_mv
  let vl_lo_mv = vl_c_mv
end
let vh_mv = 1000*vh
let vm_mv = 1000*vm_rest
let tail_vds_margin_mv = 1000*mg
let tail_margin_on_mv = 1000*mg_on
let tail_margin_mid_mv = 1000*mg_mid
let itail_ma = 1000*it_on
let supply_ma = 1000*isup
echo "vl_mv = $&vl_mv"
echo "vl_c_mv = $&vl_c_mv"
echo "vl_hi_mv = $&vl_hi_mv"
echo "vl_lo_mv = $&vl_lo_mv"
echo "vh_mv = $&vh_mv"
echo "vm_mv = $&vm_mv"
echo "vsum_dev_pct = $&vsum_dev_pct"
echo "tail_vds_margin_mv = $&tail_vds_margin_mv"
echo "tail_margin_on_mv = $&tail_margin_on_mv"
echo "tail_margin_mid_mv = $&tail_margin_mid_mv"
echo "tau_vc_ps = $&tau_vc_ps"
echo "tau_vs_ps = $&tau_vs_ps"
echo "itail_ma = $&itail_ma"
let rl_ohm = rl
echo "rl_ohm = $&rl_ohm"
echo "supply_ma = $&supply_ma"
echo "steer_residue_peak_pct = $&res_on"
echo "steer_residue_rest_pct = $&res_rest"
echo "loop_dg_mv = $&loop_dg_mv"
echo "loop_overshoot_pct = $&loop_overshoot_pct"
echo "loop_settle_ns = $&loop_settle_ns"
* Gaussian record for the tracking figure (benches/drv_levels_post.py)
linearize v(ctlp) v(vc)
wrdata drv_levels_track.txt v(ctlp) v(vc)
* ---- start-up: VDD and IREF ramp from 0 in 1 ns, control at rest throughout
let vv = vddv
alter @VDD[pwl] = [ 0 0 1e-9 $&vv ]
alter @IREF[pwl] = [ 0 0 1e-9 100e-6 ]
alter VGAU dc = 0
alter @VPS[pulse] = [ 0 0 7n 100p 100p 2.9n 2000n ]
alter @VNS[pulse] = [ 0 0 7n 100p 100p 2.9n 2000n ]
tran 0.05n 400n 0 0.1n
meas tran vcfin avg v(vc) from=390n to=400n
let serr = abs(v(vc) - vcfin) - 0.01*vcfin
meas tran tsu when serr=0 cross=last from=1.05n
let startup_ns = (tsu - 1n)*1e9
if tsu < 1.05n
  let startup_ns = -1
end
let startup_vl_mv = 1000*vcfin
echo "startup_ns = $&startup_ns"
echo "startup_vl_mv = $&startup_vl_mv"
.endc
.end
