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
* Bit n = 2^n repeated units. A unit is one cap_cmim 4.55u x 4.55u from LP to the
* bit's LP-side bottom plate PPn, one from LN to its LN-side plate PNn, and one NMOS
* switch between PPn and PNn (a differential switch: the current flows plate to
* plate, the switch sits at the tank's virtual ground, and each side sees half its
* Ron). Repeated instances, never m=, so every unit gets its own mismatch draw. The
* odd units' switches are mirrored (source on PPn), so each bit's plates see equal
* junctions (bit 0's single switch has its larger source junction, 0.6 um2 more, on
* PN0).
*
* Every simulated figure below is schematic, from the trim_sweep and osc benches
* (the macro's tank with every port loaded as in the macro) at the corner named, or
* from the scratch runs named beside it (not committed).
*
* Floor plan (how the bank will be drawn; the wire loads below are estimated from it).
* 15 unit cells, each [MIM on LP | unit switch | MIM on LN] in a row: cmim PCells of
* 4.55 um (Metal5 bottom plate 5.75 um square), the switch's nmos PCell (16 um, 8
* fingers of 2 um, 4.4 x 2.4 um) between them, 0.6 um gaps: a cell 17.1 x 5.75 um at
* a 6.75 um pitch. Three columns of five cells, mirrored column to column
* ([P s N][N s P][P s N]) so that only like nets face each other across columns:
* about 54 x 34 um. Each bit's cells spread over the array, symmetric about its
* centre; a unit's two MIMs sit in one cell, so LP and LN of a bit match.
* - Top plates: a TopMetal1 strip of 1.64 um (its minimum width) down each column's
*   LP MIMs, inside the units' TopMetal1 pads but for the 1 um gaps (0.3 fF a side);
*   an LP crossbar above the array and an LN crossbar below it, TopMetal1 2 um x 37 um
*   at 86 aF/um (2 x 5.65 aF/um2 area, 2 x 37.4 aF/um fringe, the kit's extraction
*   coefficients), 3.2 fF each; the run to osc_core, 15 um of the same, 1.3 fF (this
*   run was part of the macro's LP/LN wire, now 8.5 fF there): CwBP, CwBN 4.8 fF.
*   LP to LN (CwBPN 2.0 fF, twice that a side as LP and LN swing in antiphase): the
*   two strips of a cell 9.7 um apart (TopMetal1 sidewall 162/(s + 0.34) aF/um:
*   16 aF/um x 34 um x 3 columns, 1.6 fF) and the two runs to the core, 4 um apart
*   for 10 um (0.4 fF).
* - Bottom plates, a unit's share on each plate (CwPn, CwNn, 2.0 fF a unit): the
*   Metal5 plate to substrate (7.1 aF/um2 x 33 um2 + 27.5 aF/um x 23 um, 0.87 fF), its
*   via stack and 3 um of Metal2 to the switch (0.26 fF), the bit's Metal3 bus between
*   its cells (about 7 um a unit, 0.6 um wide, 0.48 fF), the switch's own Metal2
*   buses (0.32 fF).
* - The unit switch, its Metal2 drain and source buses 0.4 um apart over its fingers:
*   2.4 fF from PPn to PNn (nine Metal1 straps 0.35 um apart, and the buses; CsPn) and
*   0.3 fF from each plate to the gate (CgPn, CgNn), from Magic's extraction (the
*   kit's coefficients) of a scratch drawing of the switch, not committed. PPn and
*   PNn swing in antiphase, so CsPn loads an off plate twice over.
*
* Hand calculation (tank about 1.07 pF per side at 3.95 GHz, w = 2.48e10 rad/s):
* - unit cap: 1.5 fF/um2 x 20.70 um2 + 0.04 fF/um of edge = 31.8 fF.
* - unit switch, 16 um / 0.13 um: Ron about 58 ohm at VGS = 1.08 V, ss, 85 C
*   (933 ohm um, simulated), so per side w Cu Ron/2 is about 0.023 (branch Q about
*   43; the target is well below 0.1; 10 um gave Q about 27 and cost 5% of loop
*   gain at code 15 in the first cut). Off, each plate sees Cx to the virtual
*   ground: the switch's junction, overlap and drain-source capacitance, the wiring
*   above (CsPn twice), the pull-down and the bias feed: about 18 fF as the tank reads
*   it (the bank alone, .ac at tt: 180 fF a side at code 0, 485 fF at code 15).
* - LSB: dC = Cu^2/(Cu + Cx), 20.4 fF at tt (15 LSB between codes 0 and 15): about
*   1.9% of the tank, a 0.93% mean step at tt; the largest step is at code 0 -> 1,
*   where the tank is 8 LSB smaller: 1.13% at ss_cold, where the MIMs are 10% up
*   (limit 1.2%; the 4.65 um unit read 1.21% there with the wiring above).
* - Code 8 adds per side 8 Cu (on) + 7 Cu Cx/(Cu + Cx) (off), about 0.34 pF with the
*   buses; osc_core's fixed MIM is sized around that.
* - Every part on a plate scales with the bit (units, pull-down width, bias-feed
*   width, wiring), so the bank stays binary: a first cut with the same 40 kohm feed
*   and pull-down on every bit read its 7 -> 8 step as 1.2 x the mean (1.22%, ss_hot).
*
* Off-plate bias and the tank's damping. Each bit has a divider XRTn/XRBn (80 kohm
* each) from VDD to VSS whose midpoint VMn feeds both plates through XRPn and XRNn
* (9 kohm / 2^n: 9 kohm for each unit). PPn and PNn swing in antiphase, so VMn is a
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
* - On: XMPn/XMNn hold the plates at VSS (they sink VDD/(XRTn + XRPn/2), under
*   15 uA; VMn then sits near VSS), so the switch sees VGS = VDD. Gates are driven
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
* -- bit 0: 1 unit (LSB)
XCP0_0 LP PP0 cap_cmim w=4.55u l=4.55u  $ unit cap, 31.8 fF: sets the LSB with the off switch's Cx
XCN0_0 LN PN0 cap_cmim w=4.55u l=4.55u  $ same unit on the LN side
XS0_0 PP0 TRIM0 PN0 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch, 8 x 2 um at minimum L: Ron about 58 ohm (ss_hot), w Cu Ron/2 about 0.023
XRT0 VDD VM0 VSS rppd w=0.5u l=154u b=0  $ 308 squares, about 80 kohm: top of the VDD/2 divider (7.5 uA with the bit off)
XRB0 VM0 VSS VSS rppd w=0.5u l=154u b=0  $ 80 kohm: bottom of the divider, equal to XRT (VM = VDD/2 at every corner)
XRP0 VM0 PP0 VSS rppd w=0.5u l=17u b=0  $ about 9.0 kohm (34/2^0 squares): plate bias feed and the bank's damping, 1 x bit 0's width at the same length, so R scales as 1/2^0 and its capacitance as 2^0 (a unit's share is the same in every bit)
XRN0 VM0 PN0 VSS rppd w=0.5u l=17u b=0  $ same feed on the LN plate
XMP0 PP0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ plate pull-down, 1 x 0.5 um (scales with the bit; one finger, so its drain is an end strip): on, holds PP0 at VSS so the switch sees VGS = VDD
XMN0 PN0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same pull-down on the LN plate
CwP0 PP0 VSS 2f  $ estimated wire load, removed when drawn: 1 plate at 2.0 fF (floor plan)
CsP0 PP0 PN0 2.4f  $ estimated: the unit switch's drain straps and buses against the source's, 2.4 fF a unit (floor plan)
CgP0 PP0 TRIM0 0.3f  $ estimated: plate straps against the switch gates, 0.3 fF a unit
CwN0 PN0 VSS 2f  $ estimated wire load, removed when drawn: same as CwP0
CgN0 PN0 TRIM0 0.3f  $ estimated: same as CgP0
* -- bit 1: 2 units
XCP1_0 LP PP1 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN1_0 LN PN1 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP1_1 LP PP1 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN1_1 LN PN1 cap_cmim w=4.55u l=4.55u  $ unit cap
XS1_0 PP1 TRIM1 PN1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS1_1 PN1 TRIM1 PP1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRT1 VDD VM1 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB1 VM1 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRP1 VM1 PP1 VSS rppd w=1u l=17u b=0  $ about 4.5 kohm (34/2^1 squares): plate bias feed and the bank's damping, 2 x bit 0's width at the same length, so R scales as 1/2^1 and its capacitance as 2^1 (a unit's share is the same in every bit)
XRN1 VM1 PN1 VSS rppd w=1u l=17u b=0  $ same feed on the LN plate
XMP1 PP1 TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u  $ plate pull-down, 2 x 0.5 um (scales with the bit): on, holds PP1 at VSS so the switch sees VGS = VDD
XMN1 PN1 TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u  $ same pull-down on the LN plate
CwP1 PP1 VSS 4f  $ estimated wire load, removed when drawn: 2 plates at 2.0 fF (floor plan)
CsP1 PP1 PN1 4.8f  $ estimated: the 2 unit switches' drain straps and buses against the source's, 2.4 fF a unit (floor plan)
CgP1 PP1 TRIM1 0.6f  $ estimated: plate straps against the switch gates, 0.3 fF a unit
CwN1 PN1 VSS 4f  $ estimated wire load, removed when drawn: same as CwP1
CgN1 PN1 TRIM1 0.6f  $ estimated: same as CgP1
* -- bit 2: 4 units
XCP2_0 LP PP2 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN2_0 LN PN2 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP2_1 LP PP2 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN2_1 LN PN2 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP2_2 LP PP2 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN2_2 LN PN2 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP2_3 LP PP2 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN2_3 LN PN2 cap_cmim w=4.55u l=4.55u  $ unit cap
XS2_0 PP2 TRIM2 PN2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS2_1 PN2 TRIM2 PP2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS2_2 PP2 TRIM2 PN2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS2_3 PN2 TRIM2 PP2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRT2 VDD VM2 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB2 VM2 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRP2 VM2 PP2 VSS rppd w=2u l=17u b=0  $ about 2.25 kohm (34/2^2 squares): plate bias feed and the bank's damping, 4 x bit 0's width at the same length, so R scales as 1/2^2 and its capacitance as 2^2 (a unit's share is the same in every bit)
XRN2 VM2 PN2 VSS rppd w=2u l=17u b=0  $ same feed on the LN plate
XMP2 PP2 TRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u  $ plate pull-down, 4 x 0.5 um (scales with the bit): on, holds PP2 at VSS so the switch sees VGS = VDD
XMN2 PN2 TRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u  $ same pull-down on the LN plate
CwP2 PP2 VSS 8f  $ estimated wire load, removed when drawn: 4 plates at 2.0 fF (floor plan)
CsP2 PP2 PN2 9.6f  $ estimated: the 4 unit switches' drain straps and buses against the source's, 2.4 fF a unit (floor plan)
CgP2 PP2 TRIM2 1.2f  $ estimated: plate straps against the switch gates, 0.3 fF a unit
CwN2 PN2 VSS 8f  $ estimated wire load, removed when drawn: same as CwP2
CgN2 PN2 TRIM2 1.2f  $ estimated: same as CgP2
* -- bit 3: 8 units
XCP3_0 LP PP3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN3_0 LN PN3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP3_1 LP PP3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN3_1 LN PN3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP3_2 LP PP3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN3_2 LN PN3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP3_3 LP PP3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN3_3 LN PN3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP3_4 LP PP3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN3_4 LN PN3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP3_5 LP PP3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN3_5 LN PN3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP3_6 LP PP3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN3_6 LN PN3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCP3_7 LP PP3 cap_cmim w=4.55u l=4.55u  $ unit cap
XCN3_7 LN PN3 cap_cmim w=4.55u l=4.55u  $ unit cap
XS3_0 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS3_1 PN3 TRIM3 PP3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS3_2 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS3_3 PN3 TRIM3 PP3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS3_4 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS3_5 PN3 TRIM3 PP3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS3_6 PP3 TRIM3 PN3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XS3_7 PN3 TRIM3 PP3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ unit switch
XRT3 VDD VM3 VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRB3 VM3 VSS VSS rppd w=0.5u l=154u b=0  $ same divider as bit 0
XRP3 VM3 PP3 VSS rppd w=4u l=17u b=0  $ about 1.12 kohm (34/2^3 squares): plate bias feed and the bank's damping, 8 x bit 0's width at the same length, so R scales as 1/2^3 and its capacitance as 2^3 (a unit's share is the same in every bit)
XRN3 VM3 PN3 VSS rppd w=4u l=17u b=0  $ same feed on the LN plate
XMP3 PP3 TRIM3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u  $ plate pull-down, 8 x 0.5 um (scales with the bit): on, holds PP3 at VSS so the switch sees VGS = VDD
XMN3 PN3 TRIM3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u  $ same pull-down on the LN plate
CwP3 PP3 VSS 16f  $ estimated wire load, removed when drawn: 8 plates at 2.0 fF (floor plan)
CsP3 PP3 PN3 19.2f  $ estimated: the 8 unit switches' drain straps and buses against the source's, 2.4 fF a unit (floor plan)
CgP3 PP3 TRIM3 2.4f  $ estimated: plate straps against the switch gates, 0.3 fF a unit
CwN3 PN3 VSS 16f  $ estimated wire load, removed when drawn: same as CwP3
CgN3 PN3 TRIM3 2.4f  $ estimated: same as CgP3
* -- top-plate buses (floor plan), removed when drawn
CwBP LP VSS 4.8f  $ LP crossbar 37 um and run to the core 15 um on TopMetal1, 2 um wide, at 86 aF/um, and the column strips' bare gaps
CwBN LN VSS 4.8f  $ same on LN
CwBPN LP LN 2f  $ LP and LN column strips 9.7 um apart (16 aF/um x 34 um x 3) and the two runs to the core (4 um apart, 10 um): twice this a side
.ends trim_bank
