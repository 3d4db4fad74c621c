* osc_core: cross-coupled NMOS LC oscillator core with its tail mirror and the
* macro's bias diode. ORCA-KEYER architecture, Blocks, osc_core; ORCA-KEYER design
* review (landing), D3 (worst code) and D4 (the tank's wire load).
*
* LP, LN  tank nodes (drains of the pair); the off-core inductor's centre tap is VDD
* IREF    100 uA from the host, into the bias diode through a small rppd
* NBIAS   gate of the bias diode, shared by the other blocks' mirrors
* VSS     ground
*
* Every simulated figure below is schematic, from the osc bench (benches/osc.sp: this
* core with the real trim_bank, buffer, LN dummy with its rppd, the buffer loaded by
* the real attenuator, control driver, L-match and 50 ohm port, the macro's wire loads
* and the off-core ltank), at the corner named.
*
* Tank, per side: 1.5 nH with Q = 10 (Rp = Rs(1 + Q^2) = 371 ohm at 3.95 GHz, about
* 320 ohm at code 15's 3.7 GHz). Small-signal tank C at code 8, tt, 1.07 pF per side
* (.ac of the osc bench's tank; 0.91 pF at code 0, 1.21 pF at code 15): the pair's own Cgs, Cdb and Miller Cgd (4 Cgd in the differential half
* circuit), its estimated wiring (below, about 77 fF), the fixed MIM (14.9 fF), the trim
* bank at code 8 with its wiring, the buffer input or its dummy (about 83 fF) and the
* macro's LP/LN wire. Carrier at code 8, tt: about 3.95 GHz, 1.25% below 4.00 GHz
* (ORCA-KEYER design review, R5); the large-signal carrier sits above the
* small-signal resonance, as the pair is off for part of each cycle.
*
* Floor plan (how the pair will be drawn; the wire loads below are estimated from it).
* Each pair device, 216 um, is 108 fingers of 2 um at L = 0.13 um, drawn as two of the
* kit's nmos PCells of 54 fingers (27.8 x 2.4 um; the drains are the 27 inner strips).
* Four rows, A B B A from the top (A = XM1, drain LP; B = XM2, drain LN): common
* centroid, row pitch 4.2 um, about 36 x 17 um inside the guard ring. In each row a
* Metal2 drain bus (0.8 um) runs over the upper half of the fingers and a Metal2 source
* bus (0.8 um) over the lower half, 0.4 um apart, each strap joined by a Via1 pad; the
* gate bar runs above the row (GatPoly 0.36 um, a contact a finger, Metal1 on it); a
* ptap strip runs under each row (LU.b). Metal3 spines, 1 um x 17 um: LP at the rows'
* left ends (the A rows' drain buses and the B rows' gate bars: the cross-connection),
* LN at their right ends, TAIL beyond LP; LP and LN never run side by side.
* Wire loads of that floor plan, per side: Magic's extraction of a scratch drawing of
* exactly this floor plan (the kit's extraction coefficients; the drawing is not
* committed), checked by hand against the main terms:
* - to TAIL 38.0 fF (37.3 and 38.7 for the two sides, here their mean): the drain's
*   Metal1 straps against the source straps beside them, 2 rows x 27 straps x 2 sides
*   x 2 um at 98 aF/um (Metal1 sidewall 28.7/(s - 0.057) aF/um at s = 0.35 um), 21 fF;
*   drain bus against source bus, 2 x 27.8 um at 112 aF/um (Metal2 sidewall
*   41/(s - 0.033) at 0.4 um), 6 fF; the rest gate bars and crossings. TAIL is the
*   virtual ground of the differential mode, so this loads the tank like C to VSS.
* - to VSS 17.7 fF: two gate bars of 27.8 um (GatPoly over field 87 aF/um2 and
*   44.5 aF/um an edge, Metal1 on it), two drain buses (22.9 aF/um2 over active and
*   37 aF/um an edge), the fingers' poly ends and the spine (Metal3 12 aF/um2, 31 aF/um
*   an edge).
* - LP to LN 10.6 fF: each drain strap and its contacts against its own device's gate
*   fingers, both devices; half the full-fringe hand figure (4 rows x 27 straps x 2
*   edges x 2 um at 49.4 aF/um, Metal1 edge over poly: 21 fF), as a 0.13 um gate
*   catches only part of the strap's fringe. LP and LN swing in antiphase, so the
*   tank sees it twice: 21 fF per side.
* In all about 77 fF a side, 0.36 fF per um of device width. The tail's short wiring
* keeps the earlier 0.1 fF/um guess (CwT). The bank's wiring is in trim_bank (about
* 9 fF a side on its buses and its run to this core, more on its plates), the rest of
* LP's and LN's run, to the buffer, the dummy and the pads, in the macro netlist
* (CwLP, CwLN, 8.5 fF each).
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
* gain gained for amplitude margin at code 0. Result (osc bench, schematic, every
* corner, worse of the two control states): loop gain at code 15 3.19 at ss_hot (3.19
* to 3.76); amplitude at code 0 at most 464 mV (ss_cold), at code 15 at least 407 mV
* (ss_hot); gm 15.8 mS at tt, 14.7 mS at ss_hot, gds 1.29 and 1.19 mS.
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
* for the extraction: 3.1 um square, about 14.9 fF; more extracted wiring than
* estimated moves code 8 down, within the bank's range, and is taken back from this
* MIM first (up to about 15 fF a side), then from the pair's width.
.subckt osc_core LP LN IREF NBIAS VSS
* -- bias: the project's bias convention (the unit every block mirrors)
XRI IREF NBIAS VSS rppd w=2u l=4u b=0  $ 2 squares, about 0.55 kohm: joins the host pin to NBIAS (about 55 mV drop at 100 uA), keeps the pin's own capacitance off the diode
XMD NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bias diode, fixed by convention: VGS about 0.55 V at 100 uA, tt
* -- tail: 20 repeated 4 um fingers of the diode's unit, one PCell (drain inside)
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u  $ 20 x the diode: 2.11 mA at tt (2.01 ss_cold to 2.21 ff_cold, osc bench); 21 left code 0 at 483 mV at ss_cold, 3.4% under the 500 mV bound
CwT TAIL VSS 3f  $ estimated wire load, removed when drawn: 30 um of pair-source to tail wiring at 0.1 fF/um
* -- cross-coupled pair (drain on one tank node, gate on the other)
XM1 LP LN TAIL VSS sg13_lv_nmos w=216u l=0.13u ng=108 as=42.24p ad=41.04p ps=266.24u pd=257.04u  $ 108 x 2 um at minimum L, two 54-finger rows (floor plan): gm 15.8 mS at tt at half the tail; the width that keeps code 8 at 3.95 GHz with the wiring below
XM2 LN LP TAIL VSS sg13_lv_nmos w=216u l=0.13u ng=108 as=42.24p ad=41.04p ps=266.24u pd=257.04u  $ same as XM1 (its two rows between XM1's, floor plan)
* -- fixed tank MIM: the trim of the centring
XCP LP VSS cap_cmim w=3.1u l=3.1u  $ 9.6 um2, about 14.9 fF with its edge: code 8 at 3.95 GHz at tt (osc bench) with everything above and the bank
XCN LN VSS cap_cmim w=3.1u l=3.1u  $ same as XCP
* -- estimated wire loads of the floor plan above, removed when drawn
CwPT LP TAIL 38f  $ LP's drain straps and bus against the sources, gate bars (floor plan: Magic on the scratch drawing)
CwNT LN TAIL 38f  $ same on LN
CwPG LP VSS 17.7f  $ LP to VSS: gate bars, drain buses, poly ends, spine
CwNG LN VSS 17.7f  $ same on LN
CwPN LP LN 10.6f  $ drain straps against their own device's gate fingers, both devices: 21 fF a side, as the tank swings LP against LN
.ends osc_core
