* ctl_driver: control driver of the T-type attenuator (ORCA-KEYER).
* FIRST CUT, schematic only, misses stated below (drv_levels bench, all five corners).
*
* NMOS differential pair M1/M2 with rppd loads RL (about 400 ohm) to VDD.
* VC (series gates) = drain of M1, gated by CTLN; VS (shunt gate) = drain of M2,
* gated by CTLP. On state (CTLP high): VC = VDD, VS = VL = VDD - RL*Itail;
* VC + VS = Vm = 2 VDD - RL*Itail.
* Tail bias (replica, open loop): rppd RR (about 12 x RL) from VDD into diode MD,
* plus a fixed injection (MPI, about 80 uA from the IREF mirror) into the same diode;
* tail MT = 12 x MD, so RL*Itail = k (VDD - Vgs(MD)) + 12 RL I_inj with k = 12 RL/RR
* about 1: VL = Vgs(MD) - 12 RL I_inj. The injection term grows with rppd (slow
* corners), where Vgs(MD) grows too.
* Level shift: PMOS source followers MFP/MFN (bulk to source) with PMOS current
* sources MSP/MSN (150 uA each) from the NBIAS->PB mirror.
*
* Input levels (host, fixed over corners, each from 50 ohm): rest CTLP = 0.00 V,
* CTLN = 0.90 V; peak CTLP = 0.90 V, CTLN = 0.00 V (common mode 0.45 V, 0.45 V each).
*
* Junction rule for every MOS: 0.34 um diffusion length, as = ad = W*0.34u,
* ps = pd = 2*(W + ng*0.34u), W = total width.
*
* Known misses of this first cut (drv_levels, schematic): VL above 0.22 VDD at
* ss_hot/ss_cold; VC + VS moves 4 to 8% of Vm across the transition, because the
* tail node moves 0.04 to 0.06 V and the tail sits below its Vdsat (triode) at
* the steered ends; see the bench's printed figures.
.subckt ctl_driver CTLP CTLN VC VS NBIAS VDD VSS
* --- bias: 50 uA from NBIAS (half the 4u/0.5u unit at 100 uA) into a PMOS diode
XMB1 PB NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.5 x unit: 50 uA
XMPB PB PB VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; PMOS unit, 50 uA, |Vgs| about 0.5 V
* --- replica: RL*Itail = k (VDD - Vgs(MD)) + 12 RL I_inj
XMPI G PB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1.6 x unit: 80 uA injection, sets the VL offset 12*RL*80u = 0.38 V
XRR VDD G VSS rppd w=1u l=18u b=0 ; about 4.7 kohm = 12 x RL: k = 12 RL/RR about 1, same rppd and VDD as RL
XMD G G VSS VSS sg13_lv_nmos w=100u l=0.5u ng=5 as=34p ad=34p ps=203.4u pd=203.4u ; 1/12 of MT, same density (about 2 uA/um, near weak inversion)
Cw1 G VSS 10f ; estimated wire load, removed when drawn (100 um at 0.1 fF/um)
* --- tail: 12 x MD, low density so that Vdsat stays near 0.13 to 0.16 V
XMT T G VSS VSS sg13_lv_nmos w=1200u l=0.5u ng=60 as=408p ad=408p ps=2440.8u pd=2440.8u ; 12 x MD: Itail 2.4 to 2.7 mA
Cw2 T VSS 5f ; estimated wire load, removed when drawn (50 um at 0.1 fF/um)
* --- level-shifting followers (bulk to source, no body effect)
XMSP GP PB VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u ; 3 x unit: 150 uA follower bias
XMFP VSS CTLP GP GP sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u ; wide: |Vgs| about 0.5 V at 150 uA, 1/gm about 200 ohm
XMSN GN PB VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u ; 3 x unit: 150 uA follower bias
XMFN VSS CTLN GN GN sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u ; as XMFP
Cw3 GP VSS 3f ; estimated wire load, removed when drawn (30 um at 0.1 fF/um)
Cw4 GN VSS 3f ; estimated wire load, removed when drawn (30 um at 0.1 fF/um)
* --- pair and loads
XM2 VS GP T VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; Vov about 0.2 V at Itail/2: linear range about +-0.3 V at the gates
XM1 VC GN T VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; as XM2
XRLC VDD VC VSS rppd w=4u l=5.9u b=0 ; RL about 400 ohm (1.47 sq + contacts): tau = RL C
XRLS VDD VS VSS rppd w=4u l=5.9u b=0 ; RL, equal to XRLC so that VC + VS = 2 VDD - RL Itail
.ends ctl_driver
