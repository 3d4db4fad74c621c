* trim_bank: 4-bit binary MIM frequency trim bank on the tank nodes LP/LN.
* ORCA-KEYER architecture, Blocks, trim_bank; design review R5 (centring), R12 (off
* switch at the trough); ORCA-KEYER design review (landing), D3 and D4.
*
* LP, LN     tank nodes (top plates of the bank's MIMs)
* TRIM0..3   static code, CMOS 0 / VDD, TRIM0 the LSB; TRIMn high adds bit n's
*            capacitance (a higher code is a lower frequency)
* VDD, VSS   supply (VDD only feeds the off-plate bias dividers)
*
* Bit n = 2^n repeated units (instances, never m=: each unit its own mismatch draw).
* A unit: a MIM from LP to its plate PPn_k, one from LN to PNn_k, a differential NMOS
* switch between the plates (at the tank's virtual ground, each side sees Ron/2), and
* each plate's own 9 kohm feed from VMn and 0.5 um pull-down. Every RF node is a unit's
* own, wired alike in every unit, so the bank is binary by construction; odd units'
* switches are mirrored (inner strips on PNn_k) so a bit's plates see equal junctions.
*
* Sizes (tank about 1.07 pF a side at 3.95 GHz):
* - Unit MIM 4.45 um, 30.4 fF (1.5 fF/um2, 0.04 fF/um of edge). An off plate sees Cx
*   (switch, wiring, pull-down, feed) to the virtual ground; LSB = Cu^2/(Cu + Cx),
*   19.6 fF a side, DNL 0.03 LSB (bank bench, tt, extracted). The largest step, code
*   0 -> 1 at ss_cold (smallest tank, MIMs 10% up), sets the unit: 1.137% against 1.2%
*   (sign-off run, commit 4f8b38d, extracted).
* - Switch 16/0.13 um: Ron about 58 ohm at VGS = 1.08 V, ss, 85 C (933 ohm um), so
*   w Cu Ron/2 is about 0.023 a side (branch Q about 43; the aim is well under 0.1).
* - Off plates at VDD/2 (R12): per bit a divider XRTn/XRBn (80 kohm each) makes VMn, a
*   virtual ground (the plates swing in antiphase). An off plate swings at r = Cu/(Cu +
*   Cx), about 0.64, of the tank: its switch's VGD reaches about 0.96 V at the fast
*   corners and its VGS stays under zero. The largest |VGS|, |VGD| are the on switches' (gate at VDD,
*   plates at VSS): 1330 / 1326 mV at ff_hot (sign-off run, extracted).
* - Damping: an off unit's feeds load the tank like 9 kohm / r^2 a side, an on unit's
*   (across Ron/2) nothing: most at code 0 (largest amplitude), none at code 15 (least
*   loop gain), so the amplitude is nearly flat; 9 kohm keeps code 0 the largest.
* - On: the pull-downs hold the plates at VSS (under 15 uA through XRTn and the feeds,
*   VMn near VSS), so the switch sees VGS = VDD from the static TRIM pin (no RF on it).
*   Dividers 7.5 uA a bit, bit off; after a fast supply step the off plates settle to
*   VDD/2 with tau about 35 ns (bit 3: 40 kohm x about 0.8 pF).
*
* Junction areas: the kit model's rule for the drawn PCells (osc_core's header). Drawn:
* layout/trim_bank.py, simulated extracted. History: doc/failures.md (trim_bank).
.subckt trim_bank LP LN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
* -- per bit: the VDD/2 divider whose midpoint VMn feeds every off plate of the bit
XRT0 VDD VM0 VSS rppd w=0.5u l=154u b=0  $ 308 squares, about 80 kohm: top of the VDD/2 divider (7.5 uA with the bit off)
XRB0 VM0 VSS VSS rppd w=0.5u l=154u b=0  $ 80 kohm: bottom of the divider, equal to XRT (VM = VDD/2 at every corner)
XRT1 VDD VM1 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB1 VM1 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRT2 VDD VM2 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB2 VM2 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRT3 VDD VM3 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB3 VM3 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
* -- the units: two MIMs, the differential switch, and each plate's own feed and
*    pull-down. Unit k of bit n has its plates PPn_k (LP side) and PNn_k (LN side);
*    odd units' switches are mirrored (their inner strips on PNn_k).
* bit 0: 1 unit (LSB)
XCP0_0 LP PP0_0 cap_cmim w=4.45u l=4.45u  $ unit cap, 30.4 fF: sets the LSB with the off switch's Cx
XCN0_0 LN PN0_0 cap_cmim w=4.45u l=4.45u  $ same unit on the LN side
XS0_0 PP0_0 TRIM0 PN0_0 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, 8 x 2 um at minimum L: Ron about 58 ohm (ss_hot), w Cu Ron/2 about 0.023
XRP0_0 VM0 PP0_0 VSS rppd w=0.5u l=17u b=0  $ 34 squares, about 9.0 kohm: the plate's bias feed and the unit's share of the tank's damping
XRN0_0 VM0 PN0_0 VSS rppd w=0.5u l=17u b=0  $ same feed on the LN plate
XMP0_0 PP0_0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ plate pull-down, 0.5 um: on, holds the plate at VSS so the switch sees VGS = VDD
XMN0_0 PN0_0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same pull-down on the LN plate
* bit 1: 2 units
XCP1_0 LP PP1_0 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN1_0 LN PN1_0 cap_cmim w=4.45u l=4.45u  $ unit cap
XS1_0 PP1_0 TRIM1 PN1_0 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRP1_0 VM1 PP1_0 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN1_0 VM1 PN1_0 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP1_0 PP1_0 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN1_0 PN1_0 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP1_1 LP PP1_1 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN1_1 LN PN1_1 cap_cmim w=4.45u l=4.45u  $ unit cap
XS1_1 PN1_1 TRIM1 PP1_1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, mirrored
XRP1_1 VM1 PP1_1 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN1_1 VM1 PN1_1 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP1_1 PP1_1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN1_1 PN1_1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
* bit 2: 4 units
XCP2_0 LP PP2_0 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN2_0 LN PN2_0 cap_cmim w=4.45u l=4.45u  $ unit cap
XS2_0 PP2_0 TRIM2 PN2_0 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRP2_0 VM2 PP2_0 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN2_0 VM2 PN2_0 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP2_0 PP2_0 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN2_0 PN2_0 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP2_1 LP PP2_1 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN2_1 LN PN2_1 cap_cmim w=4.45u l=4.45u  $ unit cap
XS2_1 PN2_1 TRIM2 PP2_1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, mirrored
XRP2_1 VM2 PP2_1 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN2_1 VM2 PN2_1 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP2_1 PP2_1 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN2_1 PN2_1 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP2_2 LP PP2_2 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN2_2 LN PN2_2 cap_cmim w=4.45u l=4.45u  $ unit cap
XS2_2 PP2_2 TRIM2 PN2_2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRP2_2 VM2 PP2_2 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN2_2 VM2 PN2_2 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP2_2 PP2_2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN2_2 PN2_2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP2_3 LP PP2_3 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN2_3 LN PN2_3 cap_cmim w=4.45u l=4.45u  $ unit cap
XS2_3 PN2_3 TRIM2 PP2_3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, mirrored
XRP2_3 VM2 PP2_3 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN2_3 VM2 PN2_3 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP2_3 PP2_3 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN2_3 PN2_3 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
* bit 3: 8 units
XCP3_0 LP PP3_0 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN3_0 LN PN3_0 cap_cmim w=4.45u l=4.45u  $ unit cap
XS3_0 PP3_0 TRIM3 PN3_0 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRP3_0 VM3 PP3_0 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN3_0 VM3 PN3_0 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP3_0 PP3_0 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN3_0 PN3_0 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP3_1 LP PP3_1 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN3_1 LN PN3_1 cap_cmim w=4.45u l=4.45u  $ unit cap
XS3_1 PN3_1 TRIM3 PP3_1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, mirrored
XRP3_1 VM3 PP3_1 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN3_1 VM3 PN3_1 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP3_1 PP3_1 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN3_1 PN3_1 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP3_2 LP PP3_2 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN3_2 LN PN3_2 cap_cmim w=4.45u l=4.45u  $ unit cap
XS3_2 PP3_2 TRIM3 PN3_2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRP3_2 VM3 PP3_2 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN3_2 VM3 PN3_2 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP3_2 PP3_2 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN3_2 PN3_2 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP3_3 LP PP3_3 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN3_3 LN PN3_3 cap_cmim w=4.45u l=4.45u  $ unit cap
XS3_3 PN3_3 TRIM3 PP3_3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, mirrored
XRP3_3 VM3 PP3_3 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN3_3 VM3 PN3_3 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP3_3 PP3_3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN3_3 PN3_3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP3_4 LP PP3_4 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN3_4 LN PN3_4 cap_cmim w=4.45u l=4.45u  $ unit cap
XS3_4 PP3_4 TRIM3 PN3_4 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRP3_4 VM3 PP3_4 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN3_4 VM3 PN3_4 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP3_4 PP3_4 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN3_4 PN3_4 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP3_5 LP PP3_5 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN3_5 LN PN3_5 cap_cmim w=4.45u l=4.45u  $ unit cap
XS3_5 PN3_5 TRIM3 PP3_5 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, mirrored
XRP3_5 VM3 PP3_5 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN3_5 VM3 PN3_5 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP3_5 PP3_5 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN3_5 PN3_5 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP3_6 LP PP3_6 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN3_6 LN PN3_6 cap_cmim w=4.45u l=4.45u  $ unit cap
XS3_6 PP3_6 TRIM3 PN3_6 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRP3_6 VM3 PP3_6 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN3_6 VM3 PN3_6 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP3_6 PP3_6 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN3_6 PN3_6 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XCP3_7 LP PP3_7 cap_cmim w=4.45u l=4.45u  $ unit cap
XCN3_7 LN PN3_7 cap_cmim w=4.45u l=4.45u  $ unit cap
XS3_7 PN3_7 TRIM3 PP3_7 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, mirrored
XRP3_7 VM3 PP3_7 VSS rppd w=0.5u l=17u b=0  $ unit feed
XRN3_7 VM3 PN3_7 VSS rppd w=0.5u l=17u b=0  $ unit feed
XMP3_7 PP3_7 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
XMN3_7 PN3_7 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit pull-down
.ends trim_bank
