* trim_bank: 4-bit binary MIM frequency trim bank on the tank nodes LP/LN.
* ORCA-KEYER architecture, Blocks, trim_bank; design review R5 (centring), R12 (off
* switch at the trough) and the later stress finding (off plates at VDD/2, below);
* ORCA-KEYER design review (landing), D3 and D4 (the bank's wiring, the tank's damping).
*
* LP, LN       tank nodes (top plates of the bank's MIMs)
* TRIM0..3     static trim code, CMOS levels 0 / VDD; TRIM0 is the LSB; TRIMn high =
*              bit n on = its capacitance added (a higher code is a lower frequency)
* VDD, VSS     supply (VDD only feeds the off-plate bias dividers)
*
* Bit n = 2^n repeated units. A unit is one cap_cmim 4.45u x 4.45u from LP to its
* LP-side bottom plate PPn_k, one from LN to its LN-side plate PNn_k, one NMOS switch
* between the two plates (a differential switch: the current flows plate to plate,
* the switch sits at the tank's virtual ground, and each side sees half its Ron),
* and for each plate its own bias feed (9 kohm to VMn) and pull-down (0.5 um to
* VSS). Every RF node of the bank is thus a unit's own, with the same devices and
* the same drawn wiring in every unit, so the bank is binary by construction (the
* drawn first cut shared one plate net a bit across the column: its buses loaded bit
* 0's plate with 15 fF against bit 3's 7.6 fF a unit, extracted). Repeated instances,
* never m=, so every unit gets its own mismatch draw. Odd units' switches are
* mirrored (inner strips on PNn_k), so a bit's plates see equal junctions.
*
* Every simulated figure below is schematic, from the trim_sweep and osc benches
* (the macro's tank with every port loaded as in the macro) at the corner named, or
* from the scratch runs named beside it (not committed).
*
* Layout (layout/trim_bank.py, drawn): one column of 15 unit rows at a 6.45 um pitch,
* each row [LP MIM | PP plate's feed and pull-down | unit switch | PN plate's pull-down
* and feed | LN MIM], mirror images about the switch's centre line. Rows carry the
* bits 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, so every bit's units are spread about the middle
* row. The top plates of a side are one TopMetal1 strip (LP left, LN right); the
* bottom plates reach their switch, feed and pull-down within the row. Only static
* nets run the column: VM0..VM3 (Metal3, both sides), TRIM0..TRIM3 (Metal4) and the
* VSS spine (Metal5); the dividers sit below the column. The estimated wire loads of
* the floor plan before drawing (2.0 fF a plate, 2.4 fF plate to plate, 0.3 fF plate
* to gate, 4.8 fF a side of top-plate bus, 2.0 fF LP-LN) were removed when the bank
* was drawn; the extraction supplies the wiring (make pex).
*
* Hand calculation (tank about 1.07 pF per side at 3.95 GHz, w = 2.48e10 rad/s); the
* simulated figures in it are schematic with the floor plan's estimated wiring, before
* drawing:
* - unit cap: 1.5 fF/um2 x 19.80 um2 + 0.04 fF/um of edge = 30.4 fF (4.45 um; the
*   4.55 um unit's 31.8 fF read 1.212% at ss_cold, extracted: Design failures).
* - unit switch, 16 um / 0.13 um: Ron about 58 ohm at VGS = 1.08 V, ss, 85 C
*   (933 ohm um, simulated), so per side w Cu Ron/2 is about 0.023 (branch Q about
*   43; the target is well below 0.1; 10 um gave Q about 27 and cost 5% of loop
*   gain at code 15 in the first cut). Off, each plate sees Cx to the virtual
*   ground: the switch's junction, overlap and drain-source capacitance, the wiring
*   (its plate-to-plate part twice), the pull-down and the bias feed: about 18 fF as the tank reads
*   it (the bank alone, .ac at tt: 180 fF a side at code 0, 485 fF at code 15).
* - LSB: dC = Cu^2/(Cu + Cx), 20.4 fF at tt (15 LSB between codes 0 and 15): about
*   1.9% of the tank, a 0.93% mean step at tt; the largest step is at code 0 -> 1,
*   where the tank is 8 LSB smaller: 1.13% at ss_cold, where the MIMs are 10% up
*   (limit 1.2%; the 4.65 um unit read 1.21% there with the wiring above).
*   Extracted (bank bench, tt): LSB 19.6 fF a side with the 4.45 um unit (20.7 fF
*   with 4.55 um), DNL 0.03 LSB; largest step 1.137% at ss_cold (code 0 -> 1,
*   trim_sweep, core and bank extracted, fixed MIM 3.66 um; 1.212% with 4.55 um).
* - Code 8 adds per side 8 Cu (on) + 7 Cu Cx/(Cu + Cx) (off), about 0.34 pF with the
*   buses; osc_core's fixed MIM is sized around that.
* - Every part on a plate is a unit's own, so the bank stays binary: a first cut with
*   the same 40 kohm feed and pull-down on every bit read its 7 -> 8 step as 1.2 x the
*   mean (1.22%, ss_hot).
*
* Off-plate bias and the tank's damping. Each bit has a divider XRTn/XRBn (80 kohm
* each) from VDD to VSS whose midpoint VMn feeds every plate of the bit through its own feed
* (XRPn_k, XRNn_k: 9 kohm). PPn_k and PNn_k swing in antiphase, so VMn is a
* virtual ground and needs no decoupling.
* - Bias (R12): an off plate sits at VDD/2 and swings at r = |Cu/(Cu + Cx)| of the
*   tank, about 0.64: VGD of an off switch reaches about 0.66 + 0.3 = 0.96 V at the
*   fast corners (1.32 V) and the trough (0.66 - 0.3 V) stays above VSS, so an off
*   switch never sees a positive VGS. The largest |VGS| and |VGD| over the bank,
*   1.33 V at ff_hot (trim_sweep), are the on switches' (gate at VDD, plates at VSS).
* - Damping: the feeds are also the tank's amplitude-setting loss. An off unit's two
*   feeds load the tank like 9 kohm / r^2 per side, so all 15 units off (code 0) load
*   each side like 0.7 mS (the bank alone, .ac at tt and ff_hot: 0.70 and 0.71 mS at
*   code 0, 0.20 and 0.16 mS at code 15; the inductor's is 2.3 mS at code 0); an on
*   unit's feed lies across Ron/2 and loads nothing. The loss is thus largest at code
*   0 (highest carrier, largest inductor Rp, largest amplitude) and gone at code 15
*   (lowest carrier, every switch's Ron in the tank, lowest loop gain), so the
*   amplitude over the codes is nearly flat (433 to 456 mV at tt, osc bench) and code
*   15's loop gain is not spent on damping. The first cut damped the tank with a flat
*   3.9 kohm rppd across LP-LN in osc_core and 20 kohm x 2^n feeds: loop gain 3.00 at
*   code 15 (ff_hot) against 3, amplitude 496 mV at code 0 (ss_cold) against 500.
*   Too much loss at code 0 moves the largest amplitude to code 15 at the fast
*   corners, where rppd is 10% low: 7 kohm did (scratch run of the osc bench, ff_hot);
*   9 kohm keeps code 0 the largest at every corner (a scratch run of trim_sweep
*   printing every code's amplitude; at ff_cold the amplitude is flat within 3 mV over
*   the codes, and code 14 reads 0.06 mV under code 15).
* - After a supply step of a nanosecond the off plates start near the MIM ratio and
*   settle to VDD/2 through the divider (bit 3: 40 kohm x about 0.8 pF of plates,
*   tau about 35 ns).
* - On: the pull-downs hold the plates at VSS (they sink VDD through XRTn and the
*   feeds, under 15 uA; VMn then sits near VSS), so the switch sees VGS = VDD. Gates are driven
*   straight from the static TRIM pins (the pin carries no RF: the switch is
*   differential). Static current of the dividers: 7.5 uA a bit at 1.2 V with the
*   bit off.
*
* Junction areas from the drawn PCells' geometry, the kit model's own rule (the one it
* applies when as = 0): inner diffusion strips 0.38 um long, shared by two fingers, end
* strips 0.34 um. For ng fingers of wf = W/ng, ng even, drain inside:
* ad = W x 0.19u, pd = (wf + 0.38u) ng, as = wf (0.68u + (ng/2 - 1) 0.38u),
* ps = 2 (wf (ng/2 + 1) + 0.68u + (ng/2 - 1) 0.38u); for one finger
* as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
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
