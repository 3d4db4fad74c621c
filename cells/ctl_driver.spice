* ctl_driver: control driver of the T-type attenuator (ORCA-KEYER).
* THIRD ITERATION, schematic only. ORCA-KEYER architecture, Blocks (ctl_driver);
* ORCA-KEYER design review, R1 and R7. Figures: bench drv_levels, all five corners.
*
* NMOS differential pair M1/M2 with rppd loads RL (about 370 ohm) to VDD.
* VC (series gates) = drain of M1, gated by CTLN; VS (shunt gate) = drain of M2,
* gated by CTLP. On state (CTLP high): VC = VDD, VS = VL = VDD - RL*Itail;
* VC + VS = Vm = 2 VDD - RL*Itail.
* Tail bias: replica loop. A 1/24 replica half circuit (RLR = 24 RL, MR = on pair
* device / 24, MTR = tail / 24, same G) makes X = VDD - RL*Itail; a one-stage PMOS-input
* OTA drives the tail gate G until X = VREF. VREF = 0.167 VDD (rppd divider: four
* equal units over a shorter one) + 8 uA (IREF mirror) x 6.7 kohm (rppd), so that
* VL = 0.206 to 0.215 VDD, the rppd term lifting VL at the slow corners (tail
* headroom at ss_hot) and lowering it at the fast ones (0.22 VDD limit at ff).
* Loop (third iteration, for the macro's 20 ns start-up row): no compensation MIM on G
* (the second cut's 10 pF made a 6 MHz loop, slew-limited at 2 mV/ns, start-up 70 to
* 230 ns); the OTA runs at 100 uA with short, wide inputs, and G's own capacitance
* (about 4 pF) is the dominant pole. Opened-loop .ac (loop cut at XMA's gate, DC closed
* through 1 GH, schematic, a scratch run outside the committed benches): unity gain
* 132 to 193 MHz, phase margin 71 to 76 deg, DC gain 37 to 43 dB over the five corners.
* The drv_levels bench prints the closed-loop step (loop_overshoot_pct, loop_settle_ns)
* and the start-up after a 1 ns VDD and IREF ramp (startup_ns: VL within 1% of its
* final value): about 4 to 5 ns. XMK charges G at power-up while the replica is off;
* the PB bias diode carries 100 uA so that VREF's PB term settles with it.
* Cost: without the 10 pF, the tail's Cgd moves G when T moves during the transition,
* and VC + VS moves about 1% more (see NOT met below).
* Level shift: PMOS source followers MFP/MFN (bulk to source) with 150 uA PMOS
* sources from the NBIAS->PB mirror.
* Balance: MIM XCB on VS (150 fF, behind XRB, about 125 ohm) makes up the attenuator's
* larger gate load on VC (two series gates against one shunt gate, about 300 fF against
* 150 fF at mid transition), so that VC and VS move with equal RC and VC + VS holds
* dynamically.
*
* Input levels (host, fixed over corners, each from 50 ohm): rest CTLP = 0.00 V,
* CTLN = 0.62 V; peak CTLP = 0.62 V, CTLN = 0.00 V (0.62 V swing, common mode 0.31 V).
* Levels from lo/hi sweeps (0 to 0.3 V / 0.4 to 0.8 V) on the drv_levels bench (second
* iteration): a higher low level leaves more than 2% in the off device at ss_hot; a
* higher common mode lifts T at mid transition above T at the ends (Itail moves,
* VC + VS with it); a lower high level starves the on device and drops T below Vdsat
* at ss_hot. Full steering was chosen over tracking.
*
* Met (drv_levels, schematic, real attenuator load, all five corners): VL within
* 0.12 V to 0.22 VDD (225 to 281 mV), tail saturated (margin 6.6 mV at ss_hot), steering
* residue <= 2% (1.3% at ss_hot), tau <= 130 ps at ss_cold (VC 128, VS 123 ps; VC 137 ps
* at ss_hot), start-up about 5 ns or less; driver supply 3.16 mA at tt (2.6 to 3.8 mA).
* (Figures with the attenuator's 54 um series devices.)
* NOT met: VC + VS constant within 2% (3.7 to 4.8% across the Gaussian). A scratch
* run with an ideal tail current (tt, 10 pF on G) still gave 3.2%: most of it is the
* attenuator's non-linear gate capacitance against a linear balance cap, with the
* tail's output conductance and its Cgd onto G adding the rest. Tracking of normalised
* VC against normalised CTLP: 11 to 16% (the pair's S-shaped transfer); whole macro
* (keying bench, tt) 17.7%.
* Split tail weighed and rejected (fourth pass, drv_levels, schematic): two sources of I0
* joined by an rppd Rdeg would make the transfer linear, but the off side's source sits
* I0*Rdeg below the on side's, and the on side's already has only 6.6 mV over Vdsat at
* ss_hot (VL 232 of at most 238 mV, on device Vds 70 mV, tail Vdsat 156 mV), so Rdeg
* fits at about 6 ohm (1/gm is about 100 ohm). With Rdeg 50 ohm (two 360u sources):
* source margin -24 mV, residue 2.9%, VL 256 mV at ss_hot (311 mV at ff_hot); tracking
* 9.5 to 14.5%, sum 3.8 to 5.4%, tau VC 130 to 144 ps. A 96u pair and two 720u sources
* buy the headroom but give tau VC 168 to 180 ps and a sum of 9 to 11% (tt, ss_hot). A
* small swing (0.3 to 0.62 V) leaves 19 to 23% in the off device: 98% steering needs
* about 0.5 V at CTLP (2% at 0.075 V, 98% at 0.56 V, tt, CTLN complementary).
* Tau alone sets a floor: a single pole of 125 ps on the 0.4 ns Gaussian gives 3.6%.
*
* Junction rule for every MOS: 0.34 um diffusion length, as = ad = W*0.34u,
* ps = pd = 2*(W + ng*0.34u), W = total width.
* rppd: R = 260 ohm/sq * l/w + 2 * 35 ohm.um / w (typical; -10% / +10% at fast / slow).
.subckt ctl_driver_core CTLP CTLN VC VS NBIAS VDD VSS X XI
* --- bias: 50 uA from NBIAS (half the 4u/0.5u unit at 100 uA) into a PMOS diode
XMB1 PB NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 x unit: 100 uA, so that PB (about 0.4 pF of mirror gates) settles about 3 ns after the ramp
XMPB PB PB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; PMOS diode, 100 uA (10 uA/um, the density of every PB mirror)
* --- reference: VREF = VDD * R5/(R1+..+R5) + I(MRI) * (R1+..+R4)||R5
XRD1 VDD R1 VSS rppd w=0.5u l=19u b=0 ; unit 10.0 kohm: divider current about 24 uA
XRD2 R1 R2 VSS rppd w=0.5u l=19u b=0 ; unit
XRD3 R2 R3 VSS rppd w=0.5u l=19u b=0 ; unit
XRD4 R3 VREF VSS rppd w=0.5u l=19u b=0 ; unit
XRD5 VREF VSS VSS rppd w=0.5u l=15.15u b=0 ; 8.0 kohm: ratio 0.167 of VDD
XMRI VREF PB VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 0.8u at 10 uA/um: 8 uA x 6.7 kohm = +53 mV, scales with rppd
* --- replica half circuit, 1/24 of the driver's on side
XRLR VDD X VSS rppd w=1u l=33.75u b=0 ; 24 x RL = 8.84 kohm
XMR X VDD TR VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1/24 of M1/M2, fully on: replica T near the main T
XMTR TR G VSS VSS sg13_lv_nmos w=30u l=0.3u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u ; 1/24 of MT (one of its 30 um fingers)
Cw5 X VSS 5f ; estimated wire load, removed when drawn (50 um at 0.1 fF/um)
* --- OTA: X on the mirror's diode side, VREF on the output side: X > VREF raises G.
* No compensation MIM: the dominant pole is G's own capacitance (tail and replica gates,
* about 4 pF) against the OTA's output resistance; unity gain 130 to 190 MHz.
XMOT S PB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; 100 uA OTA tail: slews G (about 4 pF) at 25 mV/ns
XMA DA XI S S sg13_lv_pmos w=16u l=0.25u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; PMOS input (inputs near 0.25 V); 50 uA, gm about 0.55 mS at tt; wider (32u) put X's pole in the loop: PM 65 deg
XMB G VREF S S sg13_lv_pmos w=16u l=0.25u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; as XMA
XMLA DA DA VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load; 0.5u (not 1u) keeps the DA pole well above the unity gain
XMLB G DA VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMLA
Cw1 G VSS 10f ; estimated wire load, removed when drawn (100 um at 0.1 fF/um)
XMK VDD X G VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; start-up: pulls G up while X is near VDD (replica off); off once X < G + Vt (X about 0.25 V, G about 0.34 V in operation); 8u/16u overshot G
* --- tail: low density (about 4 uA/um) for Vdsat 0.11 to 0.16 V; l=0.3u keeps the drain junction (T's capacitance) small
XMT T G VSS VSS sg13_lv_nmos w=720u l=0.3u ng=24 as=244.8p ad=244.8p ps=1456.32u pd=1456.32u ; Itail 2.1 to 3.1 mA over corners
Cw2 T VSS 5f ; estimated wire load, removed when drawn (50 um at 0.1 fF/um)
* --- level-shifting followers (bulk to source, no body effect)
XMSP GP PB VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u ; 3 x unit: 150 uA follower bias
XMFP VSS CTLP GP GP sg13_lv_pmos w=40u l=0.25u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u ; |Vgs| about 0.5 V; l=0.25u (swept against 0.13u and 0.5u): T at mid stays closest to T at the ends over corners
XMSN GN PB VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u ; 3 x unit: 150 uA follower bias
XMFN VSS CTLN GN GN sg13_lv_pmos w=40u l=0.25u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u ; as XMFP
Cw3 GP VSS 3f ; estimated wire load, removed when drawn (30 um at 0.1 fF/um)
Cw4 GN VSS 3f ; estimated wire load, removed when drawn (30 um at 0.1 fF/um)
* --- pair and loads
XM2 VS GP T VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=16.32p ad=16.32p ps=101.44u pd=101.44u ; wide: on device in triode with Vds 60 to 100 mV at full Itail (48u beat 40u on tail margin, 56u/64u on tau)
XM1 VC GN T VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=16.32p ad=16.32p ps=101.44u pd=101.44u ; as XM2
XRLC VDD VC VSS rppd w=4u l=5.4u b=0 ; RL about 370 ohm (1.35 sq + contacts): tau = RL C <= 130 ps
XRLS VDD VS VSS rppd w=4u l=5.4u b=0 ; RL, equal to XRLC so that VC + VS = 2 VDD - RL Itail
XRB VS VB VSS rppd w=1.5u l=0.46u b=0 ; about 125 ohm: the balance cap lags like the attenuator's gates behind their 250 to 500 ohm gate resistors (250 ohm cost tau_vs 130.5 ps at ss_cold)
XCB VB VSS cap_cmim w=10u l=10u ; 150 fF: makes up the attenuator's VC-VS load difference at mid transition
.ends ctl_driver_core

.subckt ctl_driver CTLP CTLN VC VS NBIAS VDD VSS
XC CTLP CTLN VC VS NBIAS VDD VSS X X ctl_driver_core
.ends ctl_driver
