* trim_bank: 4-bit binary MIM frequency trim bank on the tank nodes LP/LN.
* ORCA-KEYER architecture, Blocks, trim_bank; design review R5 (centring), R12 (off
* switch at the trough) and the later stress finding (off plates at VDD/2, below).
*
* LP, LN       tank nodes (top plates of the bank's MIMs)
* TRIM0..3     static trim code, CMOS levels 0 / VDD; TRIM0 is the LSB; TRIMn high =
*              bit n on = its capacitance added (a higher code is a lower frequency)
* VDD, VSS     supply (VDD only feeds the off-plate bias dividers)
*
* Bit n = 2^n repeated units. A unit is one cap_cmim 4.65u x 4.65u from LP to the
* bit's LP-side bottom plate PPn, one from LN to its LN-side plate PNn, and one NMOS
* switch between PPn and PNn (a differential switch: the current flows plate to
* plate, the switch sits at the tank's virtual ground, and each side sees half its
* Ron). Repeated instances, never m=, so every unit gets its own mismatch draw.
*
* Hand calculation (tank about 1.08 pF per side at 3.95 GHz, w = 2.48e10 rad/s):
* - unit cap: 1.5 fF/um2 x 21.62 um2 + 0.04 fF/um of edge = 33.2 fF.
* - unit switch, 16 um / 0.13 um: Ron about 58 ohm at VGS = 1.08 V, ss, 85 C
*   (933 ohm um, simulated), so per side w Cu Ron/2 is about 0.024 (branch Q about
*   40; the target is well below 0.1; 10 um gave Q about 27 and cost 5% of loop
*   gain at code 15). Off, each plate sees Cx of about 16 fF to the virtual ground:
*   the switch's junction, overlap and drain-source capacitance, the plate's
*   pull-down, bias feed and wiring (small-signal .ac of the bank, ss_hot).
* - LSB: dC = Cu^2/(Cu + Cx), about 22 fF (20 fF as the oscillator reads it at tt):
*   1.9% of the tank, a 0.95% mean step; the largest step is at code 0 -> 1, where
*   the tank is 8 LSB smaller (about 1.07% at tt; the target is at most 1.2%).
* - Code 8 adds per side 8 Cu (on) + 7 Cu Cx/(Cu + Cx) (off), about 0.34 pF;
*   osc_core's fixed MIM is sized around that.
* - Every part on a plate scales with the bit (units, pull-down width, bias-feed
*   length), so the bank stays binary: a first cut with the same 40 kohm feed and
*   pull-down on every bit read its 7 -> 8 step as 1.2 x the mean (1.22%, ss_hot).
*
* Off-plate bias (the later stress review and R12): each bit has a divider
* XRTn/XRBn (80 kohm each) from VDD to VSS whose midpoint VMn feeds both plates
* through XRPn and XRNn (20 kohm x 2^n). PPn and PNn swing in antiphase, so VMn is a
* virtual ground and needs no decoupling. An off plate sits at VDD/2 and swings at
* the ratio Cu/(Cu + Cx), about 0.68 of the tank's 0.5 V: VGD of an off switch
* reaches 0.66 + 0.34 = 1.0 V at ff_cold (1.32 V), under 1.65 V, and the trough
* (0.66 - 0.34 V) stays above VSS, so an off switch never sees a positive VGS (R12).
* The four feeds load each plate like 20k/1.875 = 10.7 kohm, the tank through the
* ratio like 10.7k/0.68^2 = 23 kohm per side (1.3% of the tank's 310 ohm).
* The bias is static: after a supply step of a nanosecond the off plates start at
* about 0.68 VDD (the MIM ratio) and settle to VDD/2 in about 0.1 us (bit 3: 120
* kohm x 0.8 pF); VGD is then still at most 0.9 + 0.34 = 1.24 V at ff_cold.
* On: XMPn/XMNn hold the plates at VSS (they sink VDD/(XRTn + XRPn/2), under
* 15 uA), so the switch sees VGS = VDD. Gates are driven straight from the static
* TRIM pins (the pin carries no RF: the switch is differential). Static current of
* the dividers: 7.5 uA a bit at 1.2 V with the bit off.
*
* Junction areas (rough rule, stated once): diffusion length 0.34 um per side of
* each finger, as = ad = W x 0.34u, ps = pd = 2 x (W + ng x 0.34u).
.subckt trim_bank LP LN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
* -- bit 0: 1 unit (LSB)
XCP0_0 LP PP0 cap_cmim w=4.65u l=4.65u  $ unit cap, 33.2 fF: sets the LSB with the off switch's Cx
XCN0_0 LN PN0 cap_cmim w=4.65u l=4.65u  $ same unit on the LN side
XS0_0 PP0 TRIM0 PN0 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch, 8 x 2 um at minimum L: Ron about 58 ohm (ss_hot), w Cu Ron/2 about 0.024
XRT0 VDD VM0 VSS rppd w=0.5u l=154u b=0  $ 308 squares, about 80 kohm: top of the VDD/2 divider (7.5 uA with the bit off)
XRB0 VM0 VSS VSS rppd w=0.5u l=154u b=0  $ 80 kohm: bottom of the divider, equal to XRT (VM = VDD/2 at every corner)
XRP0 VM0 PP0 VSS rppd w=0.5u l=38.5u b=0  $ 77 squares, about 20 kohm: plate bias feed, 1 x bit 0's, so its end capacitance (0.095 fF/kohm) scales with the bit (bit 0: 20 kohm, the four feeds load each side like 10.7 kohm)
XRN0 VM0 PN0 VSS rppd w=0.5u l=38.5u b=0  $ same feed on the LN plate
XMP0 PP0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ plate pull-down, 1 x 0.5 um (scales with the bit): on, holds PP0 at VSS so the switch sees VGS = VDD
XMN0 PN0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same pull-down on the LN plate
CwP0 PP0 VSS 1f  $ estimated wire load, removed when drawn: 10 um of bottom-plate strap (10 um per unit) at 0.1 fF/um
CwN0 PN0 VSS 1f  $ estimated wire load, removed when drawn: same as CwP0
* -- bit 1: 2 units
XCP1_0 LP PP1 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN1_0 LN PN1 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP1_1 LP PP1 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN1_1 LN PN1 cap_cmim w=4.65u l=4.65u  $ unit cap
XS1_0 PP1 TRIM1 PN1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS1_1 PP1 TRIM1 PN1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XRT1 VDD VM1 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB1 VM1 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRP1 VM1 PP1 VSS rppd w=0.5u l=77u b=0  $ 154 squares, about 40 kohm: plate bias feed, 2 x bit 0's, so its end capacitance (0.095 fF/kohm) scales with the bit
XRN1 VM1 PN1 VSS rppd w=0.5u l=77u b=0  $ same feed on the LN plate
XMP1 PP1 TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u  $ plate pull-down, 2 x 0.5 um (scales with the bit): on, holds PP1 at VSS so the switch sees VGS = VDD
XMN1 PN1 TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u  $ same pull-down on the LN plate
CwP1 PP1 VSS 2f  $ estimated wire load, removed when drawn: 20 um of bottom-plate strap (10 um per unit) at 0.1 fF/um
CwN1 PN1 VSS 2f  $ estimated wire load, removed when drawn: same as CwP1
* -- bit 2: 4 units
XCP2_0 LP PP2 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN2_0 LN PN2 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP2_1 LP PP2 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN2_1 LN PN2 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP2_2 LP PP2 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN2_2 LN PN2 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP2_3 LP PP2 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN2_3 LN PN2 cap_cmim w=4.65u l=4.65u  $ unit cap
XS2_0 PP2 TRIM2 PN2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS2_1 PP2 TRIM2 PN2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS2_2 PP2 TRIM2 PN2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS2_3 PP2 TRIM2 PN2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XRT2 VDD VM2 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB2 VM2 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRP2 VM2 PP2 VSS rppd w=0.5u l=154u b=0  $ 308 squares, about 80 kohm: plate bias feed, 4 x bit 0's, so its end capacitance (0.095 fF/kohm) scales with the bit
XRN2 VM2 PN2 VSS rppd w=0.5u l=154u b=0  $ same feed on the LN plate
XMP2 PP2 TRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u  $ plate pull-down, 4 x 0.5 um (scales with the bit): on, holds PP2 at VSS so the switch sees VGS = VDD
XMN2 PN2 TRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u  $ same pull-down on the LN plate
CwP2 PP2 VSS 4f  $ estimated wire load, removed when drawn: 40 um of bottom-plate strap (10 um per unit) at 0.1 fF/um
CwN2 PN2 VSS 4f  $ estimated wire load, removed when drawn: same as CwP2
* -- bit 3: 8 units
XCP3_0 LP PP3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN3_0 LN PN3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP3_1 LP PP3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN3_1 LN PN3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP3_2 LP PP3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN3_2 LN PN3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP3_3 LP PP3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN3_3 LN PN3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP3_4 LP PP3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN3_4 LN PN3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP3_5 LP PP3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN3_5 LN PN3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP3_6 LP PP3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN3_6 LN PN3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCP3_7 LP PP3 cap_cmim w=4.65u l=4.65u  $ unit cap
XCN3_7 LN PN3 cap_cmim w=4.65u l=4.65u  $ unit cap
XS3_0 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS3_1 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS3_2 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS3_3 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS3_4 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS3_5 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS3_6 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XS3_7 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u  $ unit switch
XRT3 VDD VM3 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB3 VM3 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRP3 VM3 PP3 VSS rppd w=0.5u l=308u b=0  $ 616 squares, about 160 kohm: plate bias feed, 8 x bit 0's, so its end capacitance (0.095 fF/kohm) scales with the bit
XRN3 VM3 PN3 VSS rppd w=0.5u l=308u b=0  $ same feed on the LN plate
XMP3 PP3 TRIM3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8 as=1.36p ad=1.36p ps=13.4u pd=13.4u  $ plate pull-down, 8 x 0.5 um (scales with the bit): on, holds PP3 at VSS so the switch sees VGS = VDD
XMN3 PN3 TRIM3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8 as=1.36p ad=1.36p ps=13.4u pd=13.4u  $ same pull-down on the LN plate
CwP3 PP3 VSS 8f  $ estimated wire load, removed when drawn: 80 um of bottom-plate strap (10 um per unit) at 0.1 fF/um
CwN3 PN3 VSS 8f  $ estimated wire load, removed when drawn: same as CwP3
.ends trim_bank
