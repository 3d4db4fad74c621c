* atten: T-type MOS attenuator of ORCA-KEYER (the technique that defines the design),
* with threshold-referenced series gates (ORCA-KEYER design review, D1).
* Series M1 (RFIN-MID) || Rp1, shunt M3 (MID to RF ground), series M2 (MID-RFO) || Rp2,
* bulks at VSS. VC (series control) and VS = Vm - VC (shunt control) come from ctl_driver
* (about 370 ohm each). Every gate has its own rppd, so that no RF rides on the shared
* control nets (ORCA-KEYER design review, R6).
*
* Gate referencing. With the series gates on VC directly, the series threshold (0.28 V at
* ff_hot to 0.52 V at ss_cold, L = 0.16 um) sits a third of the way into the linearity
* window at ss_cold while at ff_hot the driver's low level VL already reaches it. Each
* series gate therefore sits above VC by a corner-dependent offset
*     G = VC + Rs * Ig(VC),   Ig = k * max(0, Ic - It(VC))
* set so that, keyer off (VC = VL), G is about 0.1 V under the series threshold; the
* offset falls linearly as VC rises (It grows with VC) and is zero from about 1.0 V up,
* so the on-state drive is VDD as before. Where the threshold is already within 0.1 V of
* VL (the fast corners) Ic is zero and G = VC. Ic comes from a replica loop: a copy of
* the gate network at VC = VL (VL copied as 0.211 VDD, the driver's VL/VDD within
* 4 mV at every corner) whose gate node drives a replica of the series device; the loop
* sets Ic until that replica carries the reference current, i.e. until the replica
* gate is at the series threshold minus about 0.1 V.
* The current Ig that enters each gate returns into VC through Rs; a matched sink on VC
* (XNVC) takes it out again, so the driver sees (nearly) no DC current from the network
* and its levels stay where its replica puts them.
* The shunt gate stays on VS (ORCA-KEYER design review, D1, asks it about 0.05 V under
* the shunt's own threshold keyer on). On this cell an exact ideal stand-in of that
* offset made linearity worse: block 5.32 -> 6.65% FS at ff_hot, 6.92 -> 7.10 at
* ss_cold; macro lin 5.41 -> 5.76 at ff_hot, 5.89 -> 5.96 at ss_hot (atten_rel and
* lin, schematic, --samples 0); and no open-loop shunt replica tracks the bench's
* triode-fit threshold within the +-40 mV allowed (the diode replica tried: 107 mV
* of spread over the corners). Printed, extracted (atten_rel --corner C --samples 0;
* tt, ss_hot, ss_cold, ff_hot, ff_cold): shunt on minus Vt -67.4, -120.2, -197.4,
* +88.4, +45.7 mV; off series devices' VGS at the RF trough minus Vt +53.1, +30.3,
* +24.7, +105.95, +104.8 mV (over the threshold at every corner; the plan's
* inequality asks at most -100 mV).
* Attempts and their figures: doc/atten.md, doc/failures.md (atten).
*
* RF DC level: Vrf = 0 V (doc/atten.md). The VRF port is the RF return of the off-core
* L-match's shunt inductor, held at 0 V DC by XRV and decoupled to VSS by XCV.
* Sizes, the attempts and every figure: doc/atten.md and doc/failures.md (atten_rel,
* lin, amp, rise, stress benches, schematic).
*
* Junction areas (rough rule, for ng fingers of total width W): as = ad = W*0.34u,
* ps = pd = 2*(W + ng*0.34u). Ratioed devices share one finger width.
* rppd: R = 260 ohm/sq * l/w + 2 * 35 ohm.um / w (typical; about -10% / +10% at the
* fast / slow corners).
*
* Drawn: layout/atten.py (the kit's PCells, one for each device, at the sizes below;
* floor plan in its docstring). Kit DRC clean, LVS match (signoff run
* signoff/atten.toml --only drc,lvs,pex: 24167 um2, 308 fF of extracted wiring);
* layout/rules.py: no LU.b or wide-metal break. The estimated wire loads are removed:
* the extraction (build/pex/atten.spice) carries the wiring. Extracted against
* schematic, signoff sim ... --samples 0, one corner a run (tt, ss_hot, ss_cold,
* ff_hot, ff_cold; "extracted / schematic"):
*  atten_block (signoff/atten.toml) isolation dB: 40.2 / 40.4 tt, 40.7 / 41.3 ss_hot,
*    39.6 / 39.6 ff_cold;
*  atten_rel isolation dB: 42.5 / 43.4, 42.7 / 44.3, 48.4 / 51.4, 37.6 / 37.7,
*    41.9 / 42.4; loss dB: 2.21 / 2.25, 2.47 / 2.52, 2.05 / 2.10, 2.68 / 2.72,
*    2.22 / 2.26; series gate off minus Vt mV: -79 / -81, -109 / -111, -125 / -127,
*    -9 / -9, -13 / -15; replica loop settling ns: 11.0 / 6.1, 8.1 / 3.4, 6.5 / 5.6,
*    0 / 0.1, 19.6 / 9.6 (row at most 20: the loop's inner nodes' wiring, see
*    doc/failures.md); tau at the series gates ps: 372 / 341, 373 / 343, 345 / 316,
*    372 / 345, 365 / 333;
*  macro (every block extracted but the buffer, against all schematic): amp on mV
*    122.3 / 125.6 at ss_hot; isolation dB 39.9 / 40.7, 42.3 / 43.6, 48.7 / 51.5,
*    38.4 / 38.2, 36.9 / 37.8; lin % FS 5.83 / 5.64, 5.22 / 5.03, 5.86 / 5.61,
*    5.98 / 6.02, 4.29 / 4.26; rise ps at ss_cold 368.8 / 338.4; s11 dB -16.7 / -17.7,
*    -24.5 / -18.9, -19.9 / -16.8, -16.0 / -15.9, -14.7 / -14.7; stress (largest
*    |VGS|, |VGD|, |VDS|) mV at most 1443 / 1515, at ff_hot.
*  Replica loop after XRNC (10 kohm in XNC's source, XCC 2 pF to VDD), extracted,
*  signoff sim signoff/orca_keyer.toml BENCH --corner C --samples 0, one corner a run
*  (tt, ss_hot, ss_cold, ff_hot, ff_cold): atten_loop pm deg 67.2, 79.4, 86.9, clamped
*  (no crossing, gain under -54 dB), 52.8; crossing MHz 38.1, 21.6, 13.1, -, 55.6;
*  DC loop gain dB 18.4, 17.7, 13.6, -66.4, 18.5; atten_rel settling ns 6.64, 11.05,
*  14.71, 0, 10.93, and 14.35 at the crossing ff_wcs 1.32 V -20 C (benches/
*  crossings.toml); series gate off minus Vt mV -84.1, -114.9, -132.6, -8.9, -16.0;
*  macro lin % FS 6.00 ff_hot, 5.82 ss_hot; amp on mV 127.2 ff_hot, 122.5 ss_hot;
*  isolation dB 38.4 ff_hot, 44.3 ss_hot; rise ps 370.7 ss_cold; s11 dB -24.4 ss_hot.
*  The figures below them are older (before XRNC):
*  These were run with the loop capacitor XCC to VSS, as the drawing then had it;
*  the cell and the drawing now put it on VDD (the schematic's last tuning): the
*  figures of that final state are the sign-off run's (README, results).
* Ports: RFIN RFO VC VS VRF VDD VSS as the macro wires them; LC (the replica loop's
* node: XMSR's drain, XPREF's drain, XCC) and LCI (XNC's gate) are the two ends of the
* replica loop's break, which the macro joins (net ATTLC in top/orca_keyer.spice); the
* loop bench (benches/atten_loop.sp) opens the loop between them.
.subckt atten RFIN RFO VC VS VRF VDD VSS LC LCI
* ---------------------------------------------------------------- RF path
* series devices: L = 0.16 um (Vt from the triode fit 0.28 V ff_hot to 0.52 V ss_cold);
* 13 fingers of 5.38 um = 70 um for the on-state loss at ss_hot (Ron 14 ohm there, 8 to
* 11 ohm elsewhere, gate at VDD; triode fit in atten_rel). Gate capacitance (.ac at 100 MHz, VDS = 0, tt): 69 fF at VGS = 0 to
* 140 fF at VGS = 1.2 V (137 to 145 fF on, over ss_cold to ff_hot).
XM1 RFIN G1 MID VSS sg13_lv_nmos w=70u l=0.16u ng=13 as=23.8p ad=23.8p ps=148.8u pd=148.8u
XM2 MID G2 RFO VSS sg13_lv_nmos w=70u l=0.16u ng=13 as=23.8p ad=23.8p ps=148.8u pd=148.8u
* shunt: 30/0.3 um, Ron 26 to 51 ohm at VS = VDD: it carries the off-state
* isolation with the two series paths at Rp; its threshold (0.17 to 0.42 V) sets the
* top knee of the envelope near 0.8 Vm.
XM3 MID G3 VSS VSS sg13_lv_nmos w=30u l=0.3u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
* parallel resistors: 2.7 kohm, the off-state floor against the shunt (with the gates
* referenced, 4 kohm bought nothing); l = (2700 - 70)/260 um.
XRP1 RFIN MID VSS rppd w=1u l=10.12u b=0
XRP2 MID RFO VSS rppd w=1u l=10.12u b=0
* series gate resistors Rs, 1.5 kohm each: well above 1/(w Cg) (about 300 ohm at 4 GHz),
* so RF on one series gate is not carried by VC to the other (R6); 1.5 kohm also halves
* the offset current against 750 ohm. The gate delay Rs x Cg (about 0.2 ns) is paid
* once the gate is already near its threshold (rise bench, ss_cold).
* l = (1500 - 140) * 0.5/260 um.
XRG1 VC G1 VSS rppd w=0.5u l=2.62u b=0
XRG2 VC G2 VSS rppd w=0.5u l=2.62u b=0
* shunt gate resistor, 250 ohm: VS feeds only this gate; l = (250 - 70)/260 um.
XRG3 VS G3 VSS rppd w=1u l=0.69u b=0
* MID held at VRF's DC when M3 is off: 20 kohm, negligible against the RF path.
XRH MID VRF VSS rppd w=0.5u l=38.2u b=0
* RF reference: 0 V DC through 1 kohm, decoupled by 6 pF (6.6 ohm at 4 GHz, small
* against the match's 75 ohm shunt inductor reactance). l = (1000 - 140) * 0.5/260 um.
XRV VRF VSS VSS rppd w=0.5u l=1.65u b=0
XCV VRF VSS cap_cmim w=63u l=63u
* ---------------------------------------------------------------- gate offset, main
* Fold node FX: XPC sources Ic (set by the replica loop, gate IC); XMT, the transconductor
* (gate VC, degenerated by XRE), takes It(VC) = (VC - VGS)/(Re + 1/gm), zero below
* VC = 0.26 to 0.35 V; the excess Ic - It, when positive, leaves FX through the valve XPCG
* into the diode XND. At the top of VC, XMT takes all of Ic and FX falls to about
* TE + 0.02 V (0.47 V at ss_cold), below the valve's threshold VB + |Vtp| (0.65 V there),
* so no excess leaks through and the offset is zero. The slope of the fade,
* Rs * k / (Re + 1/gm), is about 0.3 (study: 0.23 to 0.27 gave the best linearity, a
* fixed slope costs little against a slope that follows the corner).
XPC FX IC VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; 4 units of XPCD: Ic up to about 90 uA (ss_cold), saturated with FX <= 0.85 V
XMT FX VC TE VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u ; L = 0.3 um: turns on near VL; 20 um absorbs Ic at VC = 1 V at ss_cold with TE <= 0.55 V; about 30 fF on VC
XRE TE VSS VSS rppd w=1u l=18.96u b=0 ; Re 5.0 kohm: fade slope about 0.3 with Rs = 1.5k, k = 2
XPCG XD VB FX VDD sg13_lv_pmos w=48u l=0.13u ng=4 as=16.32p ad=16.32p ps=98.72u pd=98.72u ; valve: wide (|VGS| about 0.5 V at 80 uA) so that XPC keeps its headroom
XND XD XD VSS VSS sg13_lv_nmos w=4u l=0.26u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; excess diode, Ie; 8 x 0.5/0.26 um as the replica's mirrors (0.13 um devices put one of ten mismatch samples 25 mV off in offset at ss_hot)
XNP XP XD VSS VSS sg13_lv_nmos w=4u l=0.26u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; copy of Ie into the PMOS mirror, matched to XND
XPD XP XP VDD VDD sg13_lv_pmos w=4u l=0.26u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; PMOS diode, Ie; 0.26 um for matching (about 60 fF on XP with its copies)
XPG1 G1 XP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; k = 2: Ig = 2 Ie into G1 (about 110 uA at ss_cold, 66 uA at tt)
XPG2 G2 XP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; as XPG1, into G2
* VC sink: a third copy XPN, with its drain near the gates' level (XNS at 0.3 to 0.4 V, the
* gates at 0.28 to 0.42 V off), so that it carries what XPG1 and XPG2 carry; XNVC sinks
* 2.75 times it from VC: 2 for the two gates and 0.75 for the drain-voltage difference
* between XNVC (VC = VL, about 0.23 to 0.28 V) and its diode (net VC current within
* 26 uA of zero at every corner, keyer off).
XPN XS XP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; copy of Ig
XNS XS XS VSS VSS sg13_lv_nmos w=5.2u l=0.13u ng=4 as=1.768p ad=1.768p ps=13.12u pd=13.12u ; diode of the VC sink
XNVC VC XS VSS VSS sg13_lv_nmos w=14.3u l=0.13u ng=11 as=4.862p ad=4.862p ps=36.08u pd=36.08u ; 11 of 4 fingers: sinks the two gate currents from VC
* ---------------------------------------------------------------- replica loop (1/4)
* VL copy and the valve's gate: 100 kohm from VDD; VLR = 0.211 VDD, VB = 0.19 VDD.
XRV1 VDD VLR VSS rppd w=0.5u l=151.46u b=0 ; 78.9 kohm
XRV2 VLR VB VSS rppd w=0.5u l=3.77u b=0 ; 2.1 kohm
XRV3 VB VSS VSS rppd w=0.5u l=36.27u b=0 ; 19.0 kohm
* the main generator at VC = VL at a quarter of its current (one finger of XPC, XMT and
* XPCG; the mirrors XNDR, XNPR, XPDR, XPYR are 1:1 pairs, larger than the main's for
* matching: 1 um2 each, 8 x 0.5/0.26 um)
XPCR FR IC VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Ic/4
XMTR FR VLR RE VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; XMT/4 at VC = VL
XRER RE VSS VSS rppd w=0.5u l=38.19u b=0 ; 4 Re = 20 kohm
XPCGR DR VB FR VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; XPCG/4
XNDR DR DR VSS VSS sg13_lv_nmos w=4u l=0.26u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; 1:1 pair with XNPR, 8 x 0.5u/0.26u for matching (1 um2 each)
XNPR PR DR VSS VSS sg13_lv_nmos w=4u l=0.26u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; copy of the replica's Ie/4
XPDR PR PR VDD VDD sg13_lv_pmos w=4u l=0.26u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; 1:1 pair with XPYR, as XNDR
XPYR Y PR VDD VDD sg13_lv_pmos w=4u l=0.26u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; Ie/4 into the replica gate
* replica gate Y: Thevenin 0.211 VDD behind Rs k 4 = 12 kohm, so Y - VLR = Rs Ig (the
* main gate's offset at VC = VL).
XRL VDD Y VSS rppd w=0.5u l=109.10u b=0 ; 56.9 kohm
XRY Y VSS VSS rppd w=0.5u l=28.98u b=0 ; 15.2 kohm
* replica of the series device (5 fingers of 5.38/0.16 um, as M1's) at the reference
* current: in equilibrium it carries what XPREF supplies, 33 to 66 uA over the corners
* (1.2 to 2.5 uA per um), where its VGS is the series threshold (triode fit) minus
* about 0.1 V (atten_rel: -78 mV tt, -106 mV ss_hot, -125 mV ss_cold).
XMSR LC Y VSS VSS sg13_lv_nmos w=26.9u l=0.16u ng=5 as=9.146p ad=9.146p ps=57.2u pd=57.2u
XPREF LC PB VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u ; reference current, three times XPB
XPB PB PB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias diode
XRB PB VSS VSS rppd w=0.5u l=67.04u b=0 ; 35 kohm: (VDD - |VGS|)/R, 11 to 22 uA over the corners
* loop node LC: Y too high -> XMSR pulls LC down -> XNC carries less -> Ic falls -> Ie
* falls -> Y falls. The dominant pole is LC with XCC (2 pF); the loop only tracks
* process, supply and temperature, and the signal never reaches it. XCC goes to VDD, so
* that LC rises with the supply ramp and XMSR (strong while Y is high) brings it down:
* to VSS, LC charged from XPREF alone and the driver's VL settled 24 to 30 ns after the
* ramp at the slow corners (drv_levels, limit 20 ns); to VDD, 6.3 ns at ss_cold.
XCC LC VDD cap_cmim w=36.51u l=36.51u
* standing currents (Is, a quarter of the bias diode's): they keep the loop's mirrors
* biased where Ic or the replica's excess would be near zero (the fast corners), whose
* poles would otherwise fall into the loop's band (ff_hot oscillated at 50 MHz without
* them, atten_rel). Each is put in and taken out again: Is into DR and out of Y; Is out
* of IC, and 4 Is / Is out of FX / FR, so Ic and the excess are unchanged.
XPBN NB PB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the bias current into the NMOS diode XNB
XNB NB NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u ; NMOS bias diode, 4 fingers of 0.5u/0.5u
XPSD DR PB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Is into the replica's excess diode
XNSY Y NB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Is out of Y again
XNSC IC NB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Is more through the Ic diode XPCD
XNSF FX NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u ; 4 Is out of FX: the main Ic unchanged
XNSR FR NB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Is out of FR: the replica's Ic unchanged
* XNC turns LC into the Ic mirror's input current, degenerated by XRNC (10 kohm): the
* loop gain falls 6 dB (24 to 18 dB at ff_cold) and the crossing with it (97 to 52 MHz
* there, under the mirrors' poles that the wiring lowered), phase margin 22 to 56 deg
* at ff_cold extracted (scratch deck, attenuator alone). 20 kohm lifted LC so far
* that XPREF left saturation at ss_cold (the loop opened); 10 kohm keeps LC at 0.79 V
* there (VDD 1.08 V). Gate on LCI: the loop's break (header).
XNC IC LCI NCS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRNC NCS VSS VSS rppd w=0.5u l=18.96u b=0 ; 10 kohm: l = (10000 - 140) * 0.5/260 um
XPCD IC IC VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Ic/4 diode: XPC and XPCR copy it
.ends atten
