* osc_core: cross-coupled NMOS LC oscillator core with its tail mirror and the
* macro's bias diode. ORCA-KEYER architecture, Blocks, osc_core.
*
* LP, LN  tank nodes (drains of the pair); the off-core inductor's centre tap is VDD
* IREF    100 uA from the host, into the bias diode through a small rppd
* NBIAS   gate of the bias diode, shared by the other blocks' mirrors
* VSS     ground
*
* Every simulated figure below is schematic, from the osc bench (benches/osc.sp: this
* core with the real trim_bank, buffer, LN dummy, the macro's LP/LN wire loads and the
* off-core ltank), at the corner named.
*
* Tank, per side: 1.5 nH with Q = 10 (Rp = Rs(1 + Q^2) = 371 ohm at 3.95 GHz, 323 ohm
* at about 3.68 GHz, code 15 at ss_hot). Small-signal tank C at code 8, tt: 1.09 pF
* per side (.ac of the osc bench): fixed MIM 8 fF (this file), trim bank at code 8 about
* 0.34 pF, buffer input or its dummy about 83 fF, LP/LN wire 10 fF, and about 0.65 pF
* of the pair's own Cgs, Cdb and Miller Cgd (4 Cgd in the differential half circuit)
* and the damping resistor. Carrier at code 8, tt: 3.95 GHz, 1.25% below 4.00 GHz
* (ORCA-KEYER design review, R5); the large-signal carrier sits above the small-signal
* resonance (3.94 GHz), as the pair is off for part of each cycle.
*
* Sizing. Tail: 21 x 100 uA (2.11 mA at ss_cold and ss_hot to 2.32 mA at ff_cold;
* target 2.0 to 2.5 mA; 20 units would give about 2.01 mA at ss_cold, scaled: the
* edge). Amplitude per side is about (2/pi) Itail Rp. The lowest loop gain is at code
* 15 at ss_hot (lowest carrier, so the lowest inductor Rp, and all bank switches on;
* an .ac of all 16 codes at ss_hot, with 16 squares of damping, fell monotonically from
* 3.83 at code 0 to 3.05 at code 15), and the largest amplitude at code 0
* (highest carrier) at ss_cold (rppd +10%, so the least damping, and a cold pair that
* switches fully). Both ends are set together: loop gain gm / (all losses of the half
* circuit) at code 15, ss_hot, is 15.8 mS / 5.2 mS = 3.04 (losses: inductor 3.1 mS,
* damping rppd 0.46, the pair's gds 1.28, bank, buffer input, dummy and MIMs the rest),
* and code 0 at ss_cold reaches 0.496 V peak. The damping rppd trades one against the
* other (16 squares gave 3.06 and 0.499 V; 15 squares keep both about 1% inside).
* The pair's width buys gm at a fixed current, but its gds and capacitance grow
* nearly as fast (192 um: gm 14.6 mS, gds 1.17 mS, loop gain 2.82 at code 15, ss_hot;
* 240 um: 15.8 and 1.28 mS), and 240 um leaves only 8 fF of fixed MIM to centre code 8
* at 3.95 GHz; a longer L lowers gds but gm more (192 um, 0.18 um: 2.73 at code 15,
* ss_hot, .ac at 3.65 GHz). 2 um fingers at minimum L.
* Stress: the pair's gate swings VDD +- A against a source near 0.5 to 0.8 V and its
* drain VDD -+ A, so |VGS| and |VGD| stay near 2A: at most about 1.0 V over codes 0, 8
* and 15 at every corner, far under 1.65 V.
*
* Junction areas (rough rule, stated once): diffusion length 0.34 um per side of
* each finger, as = ad = W x 0.34u, ps = pd = 2 x (W + ng x 0.34u).
*
* Fixed tank MIM: one cap_cmim from each tank node to VSS, not one differential MIM
* between LP and LN. A differential MIM would need a quarter of the area, but its
* bottom-plate parasitic would load one side only and it leaves the common mode (the
* tail's 2f) undefined; per-side MIMs to VSS keep the tank symmetric, put the bottom
* plate on VSS, and match the trim bank's and buffer's per-side loads. Once drawn, the
* extracted wiring beyond the estimated 10 fF per side can only be taken back from
* these 8 fF; more than that moves code 8 down, within the bank's range.
.subckt osc_core LP LN IREF NBIAS VSS
* -- bias: the project's bias convention (the unit every block mirrors)
XRI IREF NBIAS VSS rppd w=2u l=4u b=0  $ 2 squares, about 0.55 kohm: joins the host pin to NBIAS (about 55 mV drop at 100 uA), keeps the pin's own capacitance off the diode
XMD NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bias diode, fixed by convention: VGS about 0.55 V at 100 uA, tt
* -- tail: 21 repeated 4 um fingers of the diode's unit
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=84u l=0.5u ng=21 as=28.56p ad=28.56p ps=182.28u pd=182.28u  $ 21 x the diode: 2.21 mA at tt (2.11 ss_cold to 2.32 ff_cold, osc bench)
CwT TAIL VSS 3f  $ estimated wire load, removed when drawn: 30 um of pair-source to tail wiring at 0.1 fF/um
* -- cross-coupled pair (drain on one tank node, gate on the other)
XM1 LP LN TAIL VSS sg13_lv_nmos w=240u l=0.13u ng=120 as=81.6p ad=81.6p ps=561.6u pd=561.6u  $ 120 x 2 um at minimum L: gm 16.9 mS (tt), 15.8 mS (ss_hot) at half the tail: loop gain >= 3 at every code, ss_hot
XM2 LN LP TAIL VSS sg13_lv_nmos w=240u l=0.13u ng=120 as=81.6p ad=81.6p ps=561.6u pd=561.6u  $ same as XM1 (interdigitated with it when drawn)
* -- tank: fixed MIM and amplitude-setting damping
XCP LP VSS cap_cmim w=2.3u l=2.3u  $ 5.3 um2, about 8 fF: the trim of the centring, code 8 at 3.95 GHz at tt (osc bench) with the bank, buffer or dummy and wire above
XCN LN VSS cap_cmim w=2.3u l=2.3u  $ same as XCP
XRD LP LN VSS rppd w=1u l=15u b=0  $ 15 squares, 3.9 kohm differential (tt): 1.96 kohm per side against the inductor's 371 ohm; sets the amplitude (0.43 V at code 8, tt) and, against it, the loop gain
.ends osc_core
