* osc_core: cross-coupled NMOS LC oscillator core with its tail mirror and the
* macro's bias diode. ORCA-KEYER architecture, Blocks, osc_core; ORCA-KEYER design
* review (landing), D3 (worst code) and D4 (the tank's wire load).
*
* LP, LN  tank nodes (drains of the pair); the off-core inductor's centre tap is VDD
* IREF    100 uA from the host, into the bias diode through a small rppd
* NBIAS   gate of the bias diode, shared by the other blocks' mirrors
* VSS     ground
*
* Drawn: layout/osc_core.py (floor plan in its docstring; built into
* build/gds/osc_core.gds by make). The wiring is no longer estimated here: the
* macro's configuration simulates this cell's extraction (Magic, capacitance only,
* fingers merged: build/pex/osc_core.spice). Simulated figures below are from the
* osc bench (benches/osc.sp: this core with the real trim_bank, buffer, LN dummy with
* its rppd, the buffer loaded by the real attenuator, control driver, L-match and
* 50 ohm port, the macro's wire loads and the off-core ltank) at the corner named,
* "extracted" (this core extracted, the trim bank still its schematic with its
* estimated wiring) or "schematic" (the estimated wire loads of the floor plan).
*
* Tank, per side: 1.5 nH with Q = 10 (Rp = Rs(1 + Q^2) = 371 ohm at 3.95 GHz, about
* 320 ohm at code 15's 3.7 GHz). Small-signal tank C at code 8, tt, 1.07 pF per side
* (.ac of the osc bench's tank, schematic; 0.91 pF at code 0, 1.21 pF at code 15): the
* pair's own Cgs, Cdb and Miller Cgd (4 Cgd in the differential half circuit), its
* wiring (extracted, below, about 78 fF), the fixed MIM (20.7 fF, below), the trim
* bank at code 8 with its wiring, the buffer input or its dummy (about 83 fF) and the
* macro's LP/LN wire. Carrier at code 8, tt: about 3.95 GHz, 1.25% below 4.00 GHz
* (ORCA-KEYER design review, R5); the large-signal carrier sits above the
* small-signal resonance, as the pair is off for part of each cycle.
*
* Layout (layout/osc_core.py). Each pair device, 216 um, is 108 fingers of 2 um at
* L = 0.13 um, drawn as two of the kit's nmos PCells of 54 fingers (27.8 x 2.4 um; the
* drains are the 27 inner strips). Four rows, A B B A from the bottom (A = XM1, drain
* LP; B = XM2, drain LN): common centroid, row pitch 4.2 um. In each row a Metal2
* drain bus (0.8 um) runs over the upper half of the fingers and a Metal2 source bus
* (0.8 um) over the lower half; the gate bar runs above the row, a ptap strip under
* it. Metal3 spines, mirror images about the array's centre line: LP at the rows'
* left ends (the A rows' drain buses, the B rows' gate bars: the cross-connection),
* LN at their right ends, TAIL on the centre line over all four source buses and down
* to the tail. The tail's 20 fingers and the diode (a 21st finger at its right end,
* same pitch and orientation, sharing the tail's last source strip) sit below the
* pair, XRI beside the diode; the fixed MIMs above, on TopMetal1 straps that carry LP
* and LN out of the top edge; a ptap guard ring round the whole core. 39 x 36 um.
* Extracted wiring (Magic, the kit's coefficients), per side, against the floor plan's
* estimate that the schematic carried until it was drawn:
* - to TAIL: LP 37.7 fF, LN 38.2 fF (estimate 38.0);
* - to VSS: LP 20.1 fF, LN 19.3 fF (estimate 17.7): the gate bars, drain buses, the
*   spines and, more than the estimate had, the spines' stacks up to TopMetal1 and
*   the straps over the MIMs;
* - LP to LN: 10.4 fF (estimate 10.6), which the tank sees twice;
* - TAIL to VSS 11.3 fF, to NBIAS 3.0 fF (estimate 3 fF in all); NBIAS to VSS
*   11.5 fF (the tail's gate bar).
* In all 78.5 fF on LP and 78.3 fF on LN (estimate 76.9): LP and LN within 0.3%.
* That moved code 8 from 3.9504 GHz (schematic) to 3.9474 GHz at tt (extracted, with
* the 3.1 um MIM), -1.31%: a 2.95 um fixed MIM put it back
* at 3.9496 GHz (-1.26%) with the trim bank's schematic and its estimated wiring. With
* the trim bank drawn and extracted too (unit by unit, its own wiring), code 8 read
* 3.9433 GHz at tt (-1.42%, osc bench): a 2.5 um fixed MIM put it at 3.9493 GHz
* (-1.27%; osc bench, tt, core and bank extracted); with the bank's 4.45 um unit the
* fixed MIM is now 3.66 um (Sizing, below).
*
* Sizing. Tail: 20 x 100 uA (2.01 mA at ss_cold to 2.21 mA at ff_cold; target 2.0 to
* 2.5 mA). Amplitude per side is about (2/pi) Itail Rp. The loop gain is gm over all
* losses of the half circuit (inductor, the pair's gds, the trim bank and its plate
* feeds, the buffer input or dummy); the lowest is at code 15 (lowest carrier, so the
* lowest inductor Rp, and every bank switch on) and the largest amplitude at code 0
* (highest carrier). The first cut damped the tank with a flat rppd across LP-LN, which
* lowers code 15's loop gain as much as code 0's amplitude; the damping now sits in the
* trim bank's plate feeds, which load the tank only through off bits, so it is
* strongest at code 0 and gone at code 15 (trim_bank, Off-plate bias and damping). With
* the honest wiring the pair had to narrow from 240 um to 216 um to keep code 8 at
* 3.95 GHz (a pair micron is about 2.7 fF a side with its wiring); the moved damping
* pays for the gm lost (about 4%), and 20 tail units (not 21) trade some of the loop
* gain gained for amplitude margin at code 0. Result (osc bench, extracted, every
* corner, worse of the two control states): loop gain at code 15 3.187 at ss_hot (3.187
* to 3.754); amplitude at code 0 at most 463.6 mV (ss_cold), at code 15 at least
* 407.3 mV (ss_hot); gm 15.8 mS at tt, 14.7 mS at ss_hot, gds 1.29 and 1.19 mS; code 8
* at 3.9412 (ff_cold) to 3.9501 GHz (ss_cold), 3.9496 GHz at tt. The schematic read
* the same within 0.003 in loop gain and 0.4 mV (Design failures, osc_core).
* The pair's width buys gm at a fixed current, but its gds and capacitance grow nearly
* as fast, and a longer L lowers gds but gm more (0.15 to 0.25 um pairs read 2.66 to
* 2.88 at code 15 in the first cut). 2 um fingers at minimum L.
* Stress: the pair's gate swings VDD +- A against a source near 0.5 to 0.8 V and its
* drain VDD -+ A, so |VGS| and |VGD| stay near 2A: at most about 1.0 V over codes 0, 8
* and 15 at every corner, far under 1.65 V.
*
* Junction areas from the drawn PCells' geometry, the kit model's own rule (the one it
* applies when as = 0): inner diffusion strips 0.38 um long, shared by two fingers, end
* strips 0.34 um. For ng fingers of wf = W/ng, ng even, drain inside:
* ad = W x 0.19u, pd = (wf + 0.38u) ng, as = wf (0.68u + (ng/2 - 1) 0.38u),
* ps = 2 (wf (ng/2 + 1) + 0.68u + (ng/2 - 1) 0.38u), summed over the PCells; for one
* finger as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u). (The first cut gave every
* finger its own 0.34 um drain: about twice the drawn drain junction, 31 fF a side
* too much on the pair.)
*
* Fixed tank MIM: one cap_cmim from each tank node to VSS, not one differential MIM
* between LP and LN (a differential MIM's bottom-plate parasitic would load one side
* only and leave the common mode undefined). It is the centring's trim and the reserve
* for the extraction: 3.1 um square (14.9 fF) on the schematic; the extraction found
* 1.6 fF a side more wiring than the estimate, taken back from this MIM: 2.95 um
* square, 13.5 fF (1.5 fF/um2 and 40 aF/um of edge); the drawn trim bank's wiring
* took 3.6 fF more: 2.5 um square, 9.8 fF. The bank's 4.45 um unit (from 4.55, for
* the largest trim step) took 12.1 fF a side off code 8 (bank bench, tt, extracted):
* 3.77 um read 3.9474 GHz at tt (osc bench, extracted), 3.66 um square, 20.7 fF,
* reads 3.9493 GHz (-1.27%; osc bench and make trim-table, tt, extracted).
.subckt osc_core LP LN IREF NBIAS VSS
* -- bias: the project's bias convention (the unit every block mirrors)
XRI IREF NBIAS VSS rppd w=2u l=4u b=0  $ 2 squares, about 0.55 kohm: joins the host pin to NBIAS (about 55 mV drop at 100 uA), keeps the pin's own capacitance off the diode
XMD NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bias diode, fixed by convention: VGS about 0.55 V at 100 uA, tt
* -- tail: 20 repeated 4 um fingers of the diode's unit, one PCell (drain inside)
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u  $ 20 x the diode: 2.11 mA at tt (2.01 ss_cold to 2.21 ff_cold, osc bench); 21 left code 0 at 483 mV at ss_cold, 3.4% under the 500 mV bound
* -- cross-coupled pair (drain on one tank node, gate on the other)
XM1 LP LN TAIL VSS sg13_lv_nmos w=216u l=0.13u ng=108 as=42.24p ad=41.04p ps=266.24u pd=257.04u  $ 108 x 2 um at minimum L, two 54-finger rows (floor plan): gm 15.8 mS at tt at half the tail; the width that keeps code 8 at 3.95 GHz with its wiring
XM2 LN LP TAIL VSS sg13_lv_nmos w=216u l=0.13u ng=108 as=42.24p ad=41.04p ps=266.24u pd=257.04u  $ same as XM1 (its two rows between XM1's, floor plan)
* -- fixed tank MIM: the trim of the centring
XCP LP VSS cap_cmim w=3.66u l=3.66u  $ 13.4 um2, about 20.7 fF with its edge: the centring of code 8 at tt (osc bench, extracted core and bank: 3.9493 GHz, -1.27%)
XCN LN VSS cap_cmim w=3.66u l=3.66u  $ same as XCP
.ends osc_core
