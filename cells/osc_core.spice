* osc_core: cross-coupled NMOS LC oscillator core with its tail mirror and the
* macro's bias diode. ORCA-KEYER architecture, Blocks, osc_core; ORCA-KEYER design
* review (landing), D3 (worst code) and D4 (the tank's wire load).
*
* LP, LN  tank nodes (drains of the pair); the off-core inductor's centre tap is VDD
* IREF    100 uA from the host, into the bias diode through a small rppd
* NBIAS   gate of the bias diode, shared by the other blocks' mirrors
* VSS     ground
*
* Tank per side: 1.5 nH, Q = 10 (Rp = Rs(1 + Q^2): 371 ohm at 3.95 GHz, about 320 ohm
* at code 15's 3.7 GHz) and about 1.07 pF at code 8 (schematic): the pair's Cgs, Cdb
* and Miller Cgd, its drawn wiring (about 78 fF extracted), the fixed MIM, the trim
* bank, the buffer input or its dummy (about 83 fF) and the macro's LP/LN wire. The
* large-signal carrier sits above the small-signal resonance (the pair is off for part
* of each cycle).
*
* Sizes. The loop gain is lowest at code 15 (lowest carrier and Rp, every bank switch
* on), the amplitude largest at code 0; the tank's damping is the trim bank's plate
* feeds, which load it only through off bits (trim_bank header), so it costs code 15
* nothing. Pair 216 um in 2 um fingers at minimum L: the width that keeps code 8 at
* 3.95 GHz with its wiring (about 2.7 fF a side a micron); a wider pair's gds and
* capacitance grow nearly as fast as its gm, a longer L lowers gm more than gds.
* Tail 20 units of the bias diode: amplitude per side about (2/pi) Itail Rp, and 20
* keeps code 0 under 500 mV with code 15's loop gain over 3. Fixed MIM: the centring's
* trim, one cap_cmim a side to VSS (a differential MIM's bottom plate would load one
* side only and leave the common mode undefined). Sign-off run (commit 4f8b38d, core
* and bank extracted, worse of the two control states): loop gain at code 15 at least
* 3.207 (ss_hot); amplitude 409.7 mV (code 15, ss_hot) to 456.7 mV (code 0, ss_cold);
* code 8 -1.264% at tt (centred under 4.00 GHz, ORCA-KEYER design review, R5); the
* pair's |VGS| and |VGD| stay near 2A, under 1 V.
*
* Junction areas: the kit model's rule for the drawn PCells (inner strips 0.38 um,
* shared; end strips 0.34 um). ng even, wf = W/ng, drain inside: ad = W x 0.19u,
* pd = (wf + 0.38u) ng, as = wf (0.68u + (ng/2 - 1) 0.38u), ps = 2 (wf (ng/2 + 1) +
* 0.68u + (ng/2 - 1) 0.38u), summed over the PCells; one finger as = ad = W x 0.34u,
* ps = pd = 2 (W + 0.34u). MIM: 1.5 fF/um2 and 40 aF/um of edge.
* Drawn: layout/osc_core.py (floor plan in its docstring), 39 x 36 um; the macro
* simulates its extraction (Magic, capacitance only). History: doc/failures.md.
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
