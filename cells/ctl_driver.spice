* ctl_driver: control driver of the T-type attenuator. ORCA-KEYER architecture, Blocks
* (ctl_driver); ORCA-KEYER design review, R1, R7, D2, D5, D6, D11 and D12.
*
* CTLP, CTLN  complementary control pulses from the host, each from 50 ohm
* VC, VS      to the attenuator's series gates (VC) and shunt gate (VS)
* NBIAS       the macro's bias line (100 uA in a 4u/0.5u unit)
* X, XI       the replica node and the OTA's input (XMA's gate): joined outside the
*             block by the macro (net DRVX) and every bench, but opened by the loop
*             bench (D5)
* VDD, VSS    supply
*
* NMOS pair M1/M2 with rppd loads RL to VDD; VC = M1's drain, gated by CTLN, VS = M2's,
* gated by CTLP, each through a PMOS source follower (150 uA, bulk to source). On (CTLP
* high): VC = VDD, VS = VL = VDD - RL Itail, VC + VS = Vm = 2 VDD - RL Itail. A replica
* loop sets Itail: a 1/12 replica half circuit (RLR = 12 RL, XMR = M1/12, 3 tail units)
* makes X = VDD - RL Itail, and a PMOS-input OTA drives the tail gate G until X = VREF =
* 0.160 VDD (rppd divider) + 8 uA x 6.4 kohm (rppd): the rppd term lifts VL at the slow
* corners (tail headroom at ss_hot) and lowers it at the fast ones; G's own capacitance
* is the loop's dominant pole (OTA, below).
*
* Input levels (host, fixed over corners): rest CTLP = 0.00 V, CTLN = 0.62 V; peak
* CTLP = 0.62 V, CTLN = 0.00 V (0.62 V swing, common mode 0.31 V). From lo/hi sweeps on
* drv_levels (second cut, schematic): a higher low level leaves over 2% in the off
* device at ss_hot; a higher common mode lifts T at mid transition (Itail and VC + VS
* with it); a lower high level starves the on device (T under Vdsat at ss_hot). Full
* steering was chosen over tracking.
*
* Sizes. RL 316 ohm (348 at wcs): tau = RL C on VC, traded against Itail for VL. Pair
* 80u and tail 36 units of 72u/0.6u: the tail saturated at the crossing slow MOS, fast
* passives, 1.08 V, 85 C (10.79 mV; sign-off run, commit 4f8b38d, extracted). Replica,
* tail and loads built from shared units for VL's mismatch rows; XCB on VS makes up the
* attenuator's larger gate load on VC. Open there (signoff/pending): tau on VC 247.6 ps
* at ss_cold (row 130), VC + VS 5.6 to 8.1% of Vm (2%), VC tracking 12.7 to 15.1% (5%).
*
* Junction rule for every MOS: 0.34 um diffusion length, as = ad = W*0.34u,
* ps = pd = 2*(W + ng*0.34u), W = total width.
* rppd: R = 260 ohm/sq * l/w + 2 * 35 ohm.um / w (typical; -10% / +10% at fast / slow).
* Drawn: layout/ctl_driver.py (the sizes are its constants); simulated extracted.
* History: doc/failures.md (ctl_driver).
.subckt ctl_driver CTLP CTLN VC VS NBIAS VDD VSS X XI
* --- bias: 100 uA from NBIAS into a PMOS diode (PB: the gates of every PMOS source)
XMB1 PB NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 x the 4u/0.5u NBIAS unit: 100 uA, so that PB (about 0.5 pF of mirror gates) settles about 3 ns after the ramp
XMPB PB PB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; PMOS diode, 100 uA (10 uA/um, the density of every PB mirror)
* --- reference: VREF = VDD * R5/(R1+..+R5) + I(MRI) * (R1+..+R4)||R5
XRD1 VDD R1 VSS rppd w=1u l=38.27u b=0 ; unit 10.0 kohm; 1 um wide, so a width error weighs half what it does at 0.5 um
XRD2 R1 R2 VSS rppd w=1u l=38.27u b=0 ; unit
XRD3 R2 R3 VSS rppd w=1u l=38.27u b=0 ; unit
XRD4 R3 VREF VSS rppd w=1u l=38.27u b=0 ; unit
XRD5 VREF VSS VSS rppd w=1u l=29.15u b=0 ; 7.65 kohm: ratio 0.160 of VDD (centres VL at ss_hot between its bound and the tail's need)
XMRI VREF PB VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 0.8u at 10 uA/um: 8 uA x 6.4 kohm = +51 mV, scales with rppd
* --- replica half circuit: 1/12 of the driver's on side, built from the same units
XRLR1 VDD XR1 VSS rppd w=4u l=4.6u b=0 ; 12 series units of RL's unit (4u/4.6u, 316 ohm): 12 x RL = 3.80 kohm, contacts included
XRLR2 XR1 XR2 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR3 XR2 XR3 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR4 XR3 XR4 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR5 XR4 XR5 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR6 XR5 XR6 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR7 XR6 XR7 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR8 XR7 XR8 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR9 XR8 XR9 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR10 XR9 XR10 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR11 XR10 XR11 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR12 XR11 X VSS rppd w=4u l=4.6u b=0 ; unit
XMR X VDD TR VSS sg13_lv_nmos w=6.67u l=0.13u ng=1 as=2.268p ad=2.268p ps=14.02u pd=14.02u ; 1/12 of M1/M2, fully on: replica T near the main T
XMTR1 TR G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; three units of the tail (as XMT1) against 36: replica current Itail/12
XMTR2 TR G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMTR3 TR G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit (three of the 36 + 3: the ratio stays 1/12)
* --- OTA: X on the mirror's diode side, VREF on the output side: X > VREF raises G.
* No compensation MIM: the dominant pole is G's own capacitance (39 tail units, about
* 22 pF) against the OTA's output resistance.
XMOT S PB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u ; 4 x unit: 200 uA OTA tail (100 uA: start-up 14.6 ns at ss_hot against the 20 ns row)
XMA DA XI S S sg13_lv_pmos w=24u l=0.35u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u ; PMOS input (inputs near 0.23 V); 8.4 um2 for about 1 mV of offset; a larger one loads X, whose pole sets the phase margin
XMB G VREF S S sg13_lv_pmos w=24u l=0.35u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u ; as XMA
XMLA DA DA VSS VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; mirror load, 12 um2 for its share of the offset (a 4u/0.5u one gave about 3 mV of sigma(VL))
XMLB G DA VSS VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as XMLA
XMK VDD X G VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; start-up: pulls G up while X is near VDD (replica off); off once X < G + Vt (X 0.20 to 0.26 V, G 0.22 to 0.36 V in operation)
* --- tail: 36 repeated units of 72u/0.6u (each its own mismatch draw), 2592u/0.6u in all
* (36 for its saturation at the crossing slow MOS, fast passives, 1.08 V, 85 C):
* low density for Vdsat 0.11 to 0.16 V; 0.6u (not 0.3u) for four times the unit area at
* about the same W/L, which the replica's matching needs, and a lower Vdsat at ss_hot
XMT1 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; Itail 2.5 to 3.7 mA over corners
XMT2 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT3 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT4 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT5 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT6 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT7 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT8 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT9 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT10 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT11 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT12 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT13 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT14 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT15 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT16 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT17 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT18 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT19 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT20 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT21 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT22 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT23 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT24 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT25 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT26 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT27 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT28 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT29 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT30 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT31 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT32 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT33 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT34 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT35 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT36 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
* --- level-shifting followers (bulk to source, no body effect)
XMSP GP PB VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u ; 3 x unit: 150 uA follower bias (100 uA: tau on VC +9 ps at ss_cold)
XMFP VSS CTLP GP GP sg13_lv_pmos w=60u l=0.25u ng=12 as=20.4p ad=20.4p ps=128.2u pd=128.2u ; |Vgs| 0.40 to 0.45 V; 60u (not 40u): its gate-source capacitance carries CTLP's edge onto GP: tau on VC -8 ps at ss_cold, VC + VS about 3 points nearer constant at ss_hot and ss_cold
XMSN GN PB VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u ; 3 x unit: 150 uA follower bias
XMFN VSS CTLN GN GN sg13_lv_pmos w=60u l=0.25u ng=12 as=20.4p ad=20.4p ps=128.2u pd=128.2u ; as XMFP
* --- pair and loads
XM2 VS GP T VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u ; wide: on device in triode at full Itail; 80u (from 64u) for the tail's margin at the crossings (slow MOS, fast passives, 1.08 V, 85 C: on device Vds 71 mV at 3.0 mA with 64u); tau on VC +4 ps at ss_cold
XM1 VC GN T VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u ; as XM2
* RL: two by two units of 4u/4.6u (316 ohm each, typical): RL 316 ohm (348 at wcs), tau = RL C
XRLC1 VDD RMC VSS rppd w=4u l=4.6u b=0 ; four units: a quarter of one unit's mismatch variance
XRLC2 VDD RMC VSS rppd w=4u l=4.6u b=0 ; unit
XRLC3 RMC VC VSS rppd w=4u l=4.6u b=0 ; unit
XRLC4 RMC VC VSS rppd w=4u l=4.6u b=0 ; unit
XRLS1 VDD RMS VSS rppd w=4u l=4.6u b=0 ; RL on VS, equal to RL on VC so that VC + VS = 2 VDD - RL Itail
XRLS2 VDD RMS VSS rppd w=4u l=4.6u b=0 ; unit
XRLS3 RMS VS VSS rppd w=4u l=4.6u b=0 ; unit
XRLS4 RMS VS VSS rppd w=4u l=4.6u b=0 ; unit
XRB VS VB VSS rppd w=1.6u l=0.5u b=0 ; 125 ohm at 0.5 um long, the kit's shortest: the balance cap lags like the attenuator's gates behind their gate resistors
XCB VB VSS cap_cmim w=10u l=10u ; 150 fF: makes up the attenuator's VC-VS load difference (96 and 216 fF gave a worse VC + VS)
.ends ctl_driver
