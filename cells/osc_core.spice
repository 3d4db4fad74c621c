* osc_core: cross-coupled NMOS LC oscillator core with its tail mirror and the
* macro's bias diode. ORCA-KEYER architecture, Blocks, osc_core.
*
* LP, LN  tank nodes (drains of the pair); the off-core inductor's centre tap is VDD
* IREF    100 uA from the host, into the bias diode through a small rppd
* NBIAS   gate of the bias diode, shared by the other blocks' mirrors
* VSS     ground
*
* Tank, per side: 1.5 nH with Q = 10 (Rp = Rs(1 + Q^2) = 371 ohm at 3.95 GHz), about
* 1.08 pF in all at 3.95 GHz = 1/(w^2 L): fixed MIM 0.26 pF (this file), trim bank at
* code 8 0.24 pF, buffer divider or its dummy 0.06 pF, and about 0.52 pF of the pair's
* own Cgs, Cdb and Miller Cgd (4 Cgd in the differential half circuit), the damping
* resistor and the wiring. Carrier at code 8, tt: 3.95 GHz, 1.25% below 4.00 GHz
* (ORCA-KEYER design review, R5).
*
* Hand calculation. Tail: 21 x 100 uA = 2.1 mA (target 2.0 to 2.5 mA; 20 units give
* 1.95 mA at ss, below it). Amplitude per side is about (2/pi) Itail Rp, which gives
* about 0.5 V at 2.1 mA on the inductor's 371 ohm alone, so a differential rppd of
* about 3.7 kohm (1.85 kohm per side) lowers the tank's Rp to about 310 ohm and the
* amplitude to about 0.45 V at tt, 0.44 to 0.46 V over the corners. Loop gain
* gm / (1/Rp + gds + 2/Rd) >= 3 at ss_hot then needs gm of about 14 mS at 1.05 mA per
* device (gm/Id about 14, moderate inversion), hence a wide pair at minimum length:
* 192 um / 0.13 um gives 14.6 mS at ss_hot and gm/gds about 12.5.
* Stress: the pair's gate swings VDD +- A against a source near 0.5 to 0.8 V and its
* drain VDD -+ A, so |VGS| and |VGD| stay near 2A, about 0.95 V, far under 1.65 V.
*
* Junction areas (rough rule, stated once): diffusion length 0.34 um per side of
* each finger, as = ad = W x 0.34u, ps = pd = 2 x (W + ng x 0.34u).
*
* Fixed tank MIM: one cap_cmim from each tank node to VSS, not one differential MIM
* between LP and LN. A differential MIM would need a quarter of the area, but its
* bottom-plate parasitic would load one side only and it leaves the common mode (the
* tail's 2f) undefined; per-side MIMs to VSS keep the tank symmetric, put the bottom
* plate on VSS, and match the trim bank's and buffer's per-side loads.
.subckt osc_core LP LN IREF NBIAS VSS
* -- bias: the project's bias convention (the unit every block mirrors)
XRI IREF NBIAS VSS rppd w=2u l=4u b=0  $ 2 squares, about 0.55 kohm: joins the host pin to NBIAS (about 55 mV drop at 100 uA), keeps the pin's own capacitance off the diode
XMD NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bias diode, fixed by convention: VGS about 0.55 V at 100 uA, tt
* -- tail: 21 repeated 4 um fingers of the diode's unit
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=84u l=0.5u ng=21 as=28.56p ad=28.56p ps=182.28u pd=182.28u  $ 21 x the diode: 2.1 mA at tt (2.10 ss_hot to 2.31 ff_cold, as simulated)
CwT TAIL VSS 3f  $ estimated wire load, removed when drawn: 30 um of pair-source to tail wiring at 0.1 fF/um
* -- cross-coupled pair (drain on one tank node, gate on the other)
XM1 LP LN TAIL VSS sg13_lv_nmos w=192u l=0.13u ng=96 as=65.28p ad=65.28p ps=449.28u pd=449.28u  $ 96 x 2 um at minimum L: gm 15.6 mS at 1.05 mA (tt), loop gain >= 3 at ss_hot
XM2 LN LP TAIL VSS sg13_lv_nmos w=192u l=0.13u ng=96 as=65.28p ad=65.28p ps=449.28u pd=449.28u  $ same as XM1 (interdigitated with it when drawn)
* -- tank: fixed MIM and amplitude-setting damping
XCP LP VSS cap_cmim w=10.01u l=10.01u  $ 100 um2, 0.15 pF: sets code 8 at 3.95 GHz, tt, with the trim bank (about 0.34 pF per side at code 8) and the buffer or its dummy (about 83 fF), as simulated in the trim_sweep bench
XCN LN VSS cap_cmim w=10.01u l=10.01u  $ same as XCP
XRD LP LN VSS rppd w=1u l=14u b=0  $ 14 squares, about 3.7 kohm differential: Rp 371 -> about 310 ohm per side, amplitude 0.5 -> 0.45 V
.ends osc_core
