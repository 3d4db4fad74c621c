* atten: T-type MOS attenuator of ORCA-KEYER (the technique that defines the design).
* Series M1 (RFIN-MID) || Rp1, shunt M3 (MID to RF ground), series M2 (MID-RFO) || Rp2,
* bulks at VSS. VC (series gates) and VS = Vm - VC (shunt gate) come from ctl_driver
* (about 400 ohm each); every gate has its own rppd so that no RF rides on the shared
* control nets (ORCA-KEYER design review, R6).
* Sizes come from the derived relation Vo(Vctrl) (docs/atten.md) and the atten_rel
* bench at all five corners (schematic); every attempt is listed in docs/atten.md.
*
* RF DC level: Vrf = 0 V. The derivation and the bench showed a positive Vrf raising
* the series turn-on (Vrf + Vt, with body effect) into the linearity window and
* putting the reference's decoupling impedance in series with the shunt, so Vrf = 0.
* The VRF port stays: it is the RF return of the off-core L-match's shunt inductor,
* held at 0 V DC by XRV and decoupled to VSS by XCV (no top leg to VDD: VDD is unused
* inside the block at Vrf = 0; the port is kept for a non-zero Vrf).
*
* Junction areas (rough rule, for ng fingers of total width W): as = ad = W*0.34u,
* ps = pd = 2*(W + ng*0.34u).
* rppd: R = 260 ohm/sq * l/w + 2 * 35 ohm.um / w (typical; about -10% / +10% at the
* fast / slow corners).
.subckt atten RFIN RFO VC VS VRF VDD VSS
* series devices: L = 0.16 um (Vt from the triode fit 0.29 V at ff_hot to 0.53 V at
* ss_cold, a little below minimum L's) brings the series turn-on towards the window's
* bottom (0.2 Vm); W = 54 um gives Ron about 12 ohm at VGS = VDD (tt), 17.5 at ss_hot
* (50 um left the block's on-state loss at 3.01 dB at ss_hot, 54 um 2.85 dB, and 58 um
* put tau on VC at 135 ps at ss_cold: atten_rel and drv_levels, schematic);
* gate capacitance about 92 fF each, so the Elmore delay at a series gate,
* 400 ohm x (C1 + C2) + Rg x C, is about 110 ps from a 400 ohm source (limit 130 ps;
* with the real driver, drv_levels reads tau on VC 123 to 137 ps over the corners,
* 128.5 ps at ss_cold where the row holds it).
XM1 RFIN G1 MID VSS sg13_lv_nmos w=54u l=0.16u ng=10 as=18.36p ad=18.36p ps=114.8u pd=114.8u
XM2 MID G2 RFO VSS sg13_lv_nmos w=54u l=0.16u ng=10 as=18.36p ad=18.36p ps=114.8u pd=114.8u
* shunt: weak and longer (Ron about 100 to 115 ohm at VS = VDD, Vt 0.18 to 0.42 V)
* so that it keeps conducting towards VC = 0.8 Vm and the output's top knee stays
* soft; off-state isolation comes from it with the two series paths at Rp
* (32 dB at ff_hot, 47 to 50 dB elsewhere, atten_rel with the real driver, schematic).
XM3 MID G3 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
* parallel resistors: 4 kohm, large against Ron, so they set only the off-state floor
* (a smaller Rp gained nothing in linearity and cost isolation). l = (4000-70)/260 um.
XRP1 RFIN MID VSS rppd w=1u l=15.1u b=0
XRP2 MID RFO VSS rppd w=1u l=15.1u b=0
* series gate resistors, 500 ohm each: above 1/(w Cg) = 470 ohm at 4 GHz, so RF on
* one series gate is not carried by VC to the other (R6; isolation checked with the
* real control driver in atten_rel), and small enough for the 130 ps gate delay.
* l = (500-140)*0.5/260 um.
XRG1 VC G1 VSS rppd w=0.5u l=0.69u b=0
XRG2 VC G2 VSS rppd w=0.5u l=0.69u b=0
* shunt gate resistor, 250 ohm: VS feeds only this gate; l = (250-70)/260 um.
XRG3 VS G3 VSS rppd w=1u l=0.69u b=0
* MID held at VRF's DC when M3 is off: 20 kohm, negligible against the RF path.
XRH MID VRF VSS rppd w=0.5u l=38.2u b=0
* RF reference: 0 V DC through 1 kohm, decoupled by 6 pF (6.6 ohm at 4 GHz, small
* against the match's 75 ohm shunt inductor reactance, 3.0 nH at 4 GHz). l = (1000-140)*0.5/260 um.
XRV VRF VSS VSS rppd w=0.5u l=1.65u b=0
XCV VRF VSS cap_cmim w=63u l=63u
* estimated wire load, removed when drawn: MID strap between the three devices, 40 um
Cw1 MID VSS 4f
* estimated wire load, removed when drawn: M1 gate bus, 20 um
Cw2 G1 VSS 2f
* estimated wire load, removed when drawn: M2 gate bus, 20 um
Cw3 G2 VSS 2f
* estimated wire load, removed when drawn: M3 gate bus, 10 um
Cw4 G3 VSS 1f
.ends atten
