* ctl_driver: control driver of the T-type attenuator (ORCA-KEYER).
* FIFTH ITERATION (pair 80u, tail 36 + 3 units), drawn (layout/ctl_driver.py) and
* extracted; its figures in the paragraph "Fifth iteration" below, the older ones
* are the fourth iteration's (pair 64u, tail 24 + 2). ORCA-KEYER
* architecture, Blocks (ctl_driver); ORCA-KEYER design review, R1, R7, D2, D5, D6, D11
* and D12. Figures: benches drv_levels and loop, all five corners, schematic and
* extracted (said at each).
*
* NMOS differential pair M1/M2 with rppd loads RL (about 316 ohm typical) to VDD.
* VC (series gates) = drain of M1, gated by CTLN; VS (shunt gate) = drain of M2,
* gated by CTLP. On state (CTLP high): VC = VDD, VS = VL = VDD - RL*Itail;
* VC + VS = Vm = 2 VDD - RL*Itail.
* Tail bias: replica loop. A 1/12 replica half circuit (RLR = 12 RL, MR = on pair
* device / 12, MTR = 3 of the tail's 36 units, same G) makes X = VDD - RL*Itail; a
* one-stage PMOS-input OTA drives the tail gate G until X = VREF. VREF = 0.160 VDD
* (rppd divider: four equal units over a shorter one) + 8 uA (IREF mirror) x 6.4 kohm
* (rppd), so that VL = 0.206 to 0.209 VDD: the rppd term lifts VL at the slow corners
* (tail headroom at ss_hot) and lowers it at the fast ones.
* One flat leaf cell (drawn: layout/ctl_driver.py). X (the replica node) and XI (the
* OTA's input, XMA's gate) are two ports: the macro joins them outside the block
* (top/orca_keyer.spice, net DRVX), and the loop bench opens the loop between them
* (ORCA-KEYER design review, D5). Every bench that instantiates the block joins them
* as the macro does, or opens them as the loop bench does.
* Loop: no compensation MIM; G's own capacitance (39 units of 72u/0.6u, about 22 pF)
* is the dominant pole against the 200 uA OTA's output resistance.
* XMK charges G at power-up while the replica is off; the PB bias diode carries
* 100 uA so that VREF's PB term settles with it.
* Level shift: PMOS source followers MFP/MFN (bulk to source) with 150 uA PMOS
* sources from the NBIAS->PB mirror.
* Balance: MIM XCB on VS (150 fF, behind XRB, 125 ohm) makes up the attenuator's
* larger gate load on VC: .ac at 200 MHz on the attenuator alone (scratch run,
* schematic, tt, ss_cold, ff_cold) reads 110 to 230 fF on VC (two series gates
* behind 500 ohm each, rising with VC) against 15 to 43 fF on VS (the shunt gate),
* about 140 to 180 fF apart over mid transition.
*
* Input levels (host, fixed over corners, each from 50 ohm): rest CTLP = 0.00 V,
* CTLN = 0.62 V; peak CTLP = 0.62 V, CTLN = 0.00 V (0.62 V swing, common mode 0.31 V).
* Levels from lo/hi sweeps (0 to 0.3 V / 0.4 to 0.8 V) on the drv_levels bench (second
* iteration): a higher low level leaves more than 2% in the off device at ss_hot; a
* higher common mode lifts T at mid transition above T at the ends (Itail moves,
* VC + VS with it); a lower high level starves the on device and drops T below Vdsat
* at ss_hot. Full steering was chosen over tracking.
*
* Fourth iteration (design review D2, D5, D6): with the macro's wire loads on VC and
* VS, tau on VC read 132.6 ps at ss_cold (limit 130); the opened loop read 41 deg of
* phase margin at ss_cold in the mid-transition state; ten mismatch samples at ss_hot
* (drv_levels) spread VL over 218.7 to 237.5 mV (sigma 6.8 mV; bound 237.6) and put the
* tail 5.7 mV into triode, the replica's one 30u/0.3u unit against the 720u tail giving
* 7 to 10 mV of sigma(VL) alone (scratch split of the mismatch by device group). Fixes,
* each from the two benches (schematic): RL 368 -> 316 ohm (tau; Itail +17%), pair
* 48u -> 64u and tail 720u/0.3u -> 1728u/0.6u (tail margin at ss_hot 6.6 -> 12.7 mV),
* followers 40u -> 60u (tau on VC -8 ps), replica 1/24 -> 1/12 of two tail units with
* the tail 24 repeated units of 72u/0.6u (sigma from the replica ratio about 3 mV at
* ss_hot), OTA 16u/0.25u over 4u/0.5u -> 24u/0.35u over 12u/1u at 200 uA (offset;
* start-up), RL as four units and RLR as twelve of the same unit, divider 1 um wide.
* Met (drv_levels and loop, schematic, the real attenuator and the macro's wire loads
* on VC, VS and NBIAS, all five corners): VL 226.1 mV ss_hot, 223.5 ss_cold, 248.6 tt,
* 272.0 ff_hot, 272.8 ff_cold (0.12 V to 0.22 VDD); tail saturated (margin 12.7 mV at
* ss_hot, 23.5 to 66.0 mV elsewhere); steering residue <= 0.67%; tau on VC 122.8 ps at
* ss_cold, where the row holds it (126.0 tt, 120.2 ff_cold; 134.2 ss_hot and 131.7
* ff_hot, where no row holds it); VL within 1% of final 5.8 to 8.4 ns after the ramp;
* loop phase margin 50.3 deg ss_cold to 62.9 ff_hot, unity gain 90 to 150 MHz, DC gain
* 34 to 45 dB (mid-transition state, the worst of rest, mid and on); ten fixed-seed
* mismatch samples: the higher low level at most 231.5 mV at ss_hot, 231.1 at ss_cold
* (bound 237.6), 254.7 at tt (264); tail margin at least 8.6 mV at ss_hot. A 30-seed
* scratch run of the operating points (not the committed seeds) read sigma(VL) 4.1 mV
* at ss_hot, 5.5 at ss_cold, 5.0 at tt, one sample of 30 at ss_cold 3.1 mV over the
* bound. Driver supply 3.84 mA at tt (3.13 to 4.64 mA); macro power 15.25 mW at tt
* (power bench, schematic; 14.43 mW with the third pass).
* NOT met: VC + VS constant within 2% (2.96 to 5.10% of Vm across the Gaussian): at
* mid transition T sits about 20 mV under its level at the ends and the tail's current
* falls with it (1.3% of Vm, static, ff_cold), and VC rises slower than VS falls, by a
* ratio that moves over corners, so no one balance cap fits every corner. Tracking of
* normalised VC against normalised CTLP: 10.8 to 16.2% (the pair's S-shaped transfer);
* whole macro (keying bench, tt) 18.7%.
* Split tail with rppd degeneration weighed and rejected (fourth pass of the third
* iteration): the on side's source has no headroom for it (doc/failures.md).
* Tau alone sets a floor: a single pole of 125 ps on the 0.4 ns Gaussian gives 3.6%.
* (The figures above are the fourth iteration's, schematic, with estimated wire loads
* on X 5 fF, G 20 fF, T 15 fF, GP and GN 3 fF in this file.)
*
* Drawn (layout/ctl_driver.py, doc/plots/layout_ctl_driver.png): DRC clean, LVS
* match, LU.b and the wide-metal spacing rules 0 breaks (layout/rules.py). The
* estimated wire loads are gone from this file; the extraction (capacitance only)
* carries G 238 fF, T 147 fF (84 fF of it the tail's drain strips beside their source
* strips), VS 26 fF, VC 22 fF (7 fF of it to T, the pair's own strips), GP 15 fF,
* GN 16 fF, X 10 fF.
* Extracted against schematic (this file without wire loads; drv_levels and loop, all
* five corners): tau on VC 127.1 against 122.2 ps at ss_cold, where the row holds it
* (129.6/125.2 tt, 137.4/133.2 ss_hot, 134.5/130.6 ff_hot, 123.9/119.5 ff_cold); phase
* margin 50.5 against 50.7 deg at ss_cold (52.8 to 62.8 deg elsewhere, extracted);
* start-up 5.8 to 8.8 ns; VC + VS 2.84 to 4.93% of Vm (NOT met, as above); VL and the
* tail margin unchanged (DC; no wiring resistance extracted). Ten fixed-seed mismatch
* samples, extracted: the higher low level at most 230.1 mV at ss_hot, 228.2 at ss_cold
* (bound 237.6), 253.1 at tt (264), 277.9 at ff_cold (290.4); tail margin at least
* 8.65 mV at ss_hot.
* Fifth iteration (the threshold-referenced attenuator as load; extracted driver and
* attenuator; drv_levels and loop at the five corners, crossings by
* benches/crossings.toml; run on this cell as committed): at the crossing slow MOS,
* fast passives, 1.08 V, 85 C the tail left saturation by 10.8 mV (on pair device 71 mV
* in triode at 3.0 mA over a moderate-inversion Vdsat of 158 mV); pair 64u -> 80u, XMR
* 1/12 of it, tail 24 + 2 -> 36 + 3 units. Tail margin: 31.0 mV ss_hot, 72.5 tt, 74.1
* ss_cold, 49.7 ff_hot, 96.0 ff_cold; at the crossings at least 10.8 mV (ss MOS, bcs
* passives, 85 C, 1.08 V), 17.0 mV ff_hot 1.08 V, 103.5 mV ss_cold 1.32 V. VL 222.3
* (ss_cold) to 269.2 mV (ff_cold); loop phase margin 55.8 (ss_cold) to 67.6 deg; start-up
* at most 9.4 ns; supply 3.14 to 4.65 mA (3.84 tt).
* Ten fixed-seed mismatch samples (extracted): the higher low level at most 232.9 mV
* at ss_cold and ss_hot (bound 237.6), 251.8 at tt (264), 275.6 at ff_cold (290.4); tail
* margin at least 27.8 mV at ss_hot. Keying at ss_cold: 3 bursts, VC tracking 15.3%
* (row 5%; 13.4 to 14.8% before this iteration).
* NOT met, with the threshold-referenced attenuator: tau on VC 226.7 ps at ss_cold
* (222.3 with the fourth iteration; 210.1 to 243.6 over the corners): the driver's own RC
* is about 60 ps, the rest is the series gates behind their gate resistors and the gate
* network's VC sink fading late (scratch split, doc/failures.md); three driver attempts
* (pull-ups, feed-forward MIMs, lower RL) recorded there. VC + VS 5.35 to 7.70% of Vm:
* VC's creep leaves it 65 mV short of VDD at the Gaussian's peak.
* (Fourth iteration:) If more gate load on VC (the attenuator's threshold-referenced gates, estimated
* +20 ps) breaks 130 ps at ss_cold, the lever is RL with the current it costs: scratch
* runs on this extraction at ss_cold with +76 fF on VC (147.6 ps): the RL unit 4u ->
* 4.6u wide (all twenty units, so RLR stays 12 RL and VL holds) 135.2 ps; 4u -> 5u
* (RL -20%) 129.0 ps, but the tail 4.8 mV into triode at ss_hot; 5u with the tail 24+2
* -> 36+3 units (replica still 1/12) 128.3 ps, tail margin 2.7 mV at ss_hot, driver
* supply +0.67 mA (about +0.8 mW at tt, against the power row's 16 mW). A wider pair
* (x1.25) costs tau (+6.5 ps); a feed-forward capacitor CTLP -> VC made it worse.
* In layout/ctl_driver.py these are the constants RL_W, N_TAIL, N_REP, PAIR_W, FOL_W.
*
* Junction rule for every MOS: 0.34 um diffusion length, as = ad = W*0.34u,
* ps = pd = 2*(W + ng*0.34u), W = total width.
* rppd: R = 260 ohm/sq * l/w + 2 * 35 ohm.um / w (typical; -10% / +10% at fast / slow).
.subckt ctl_driver CTLP CTLN VC VS NBIAS VDD VSS X XI
* --- bias: 100 uA from NBIAS into a PMOS diode (PB: the gates of every PMOS source)
XMB1 PB NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 x the 4u/0.5u NBIAS unit: 100 uA, so that PB (about 0.5 pF of mirror gates) settles about 3 ns after the ramp
XMPB PB PB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; PMOS diode, 100 uA (10 uA/um, the density of every PB mirror)
* --- reference: VREF = VDD * R5/(R1+..+R5) + I(MRI) * (R1+..+R4)||R5
XRD1 VDD R1 VSS rppd w=1u l=38.27u b=0 ; unit 10.0 kohm; 1 um wide, so a width error weighs half what it does at 0.5 um
XRD2 R1 R2 VSS rppd w=1u l=38.27u b=0 ; unit
XRD3 R2 R3 VSS rppd w=1u l=38.27u b=0 ; unit
XRD4 R3 VREF VSS rppd w=1u l=38.27u b=0 ; unit
XRD5 VREF VSS VSS rppd w=1u l=29.15u b=0 ; 7.65 kohm: ratio 0.160 of VDD (centres VL at ss_hot between its bound and the tail's need)
XMRI VREF PB VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 0.8u at 10 uA/um: 8 uA x 6.4 kohm = +51 mV, scales with rppd
* --- replica half circuit: 1/12 of the driver's on side, built from the same units
XRLR1 VDD XR1 VSS rppd w=4u l=4.6u b=0 ; 12 series units of RL's unit (4u/4.6u, 316 ohm): 12 x RL = 3.80 kohm, contacts included
XRLR2 XR1 XR2 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR3 XR2 XR3 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR4 XR3 XR4 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR5 XR4 XR5 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR6 XR5 XR6 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR7 XR6 XR7 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR8 XR7 XR8 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR9 XR8 XR9 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR10 XR9 XR10 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR11 XR10 XR11 VSS rppd w=4u l=4.6u b=0 ; unit
XRLR12 XR11 X VSS rppd w=4u l=4.6u b=0 ; unit
XMR X VDD TR VSS sg13_lv_nmos w=6.67u l=0.13u ng=1 as=2.268p ad=2.268p ps=14.02u pd=14.02u ; 1/12 of M1/M2, fully on: replica T near the main T
XMTR1 TR G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; three units of the tail (as XMT1) against 36: replica current Itail/12
XMTR2 TR G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMTR3 TR G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit (three of the 36 + 3: the ratio stays 1/12)
* --- OTA: X on the mirror's diode side, VREF on the output side: X > VREF raises G.
* No compensation MIM: the dominant pole is G's own capacitance (39 tail units, about
* 22 pF) against the OTA's output resistance.
XMOT S PB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u ; 4 x unit: 200 uA OTA tail (100 uA: start-up 14.6 ns at ss_hot against the 20 ns row)
XMA DA XI S S sg13_lv_pmos w=24u l=0.35u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u ; PMOS input (inputs near 0.23 V); 8.4 um2 for about 1 mV of offset; a larger one loads X, whose pole sets the phase margin
XMB G VREF S S sg13_lv_pmos w=24u l=0.35u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u ; as XMA
XMLA DA DA VSS VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; mirror load, 12 um2 for its share of the offset (the third pass's 4u/0.5u gave about 3 mV of sigma(VL))
XMLB G DA VSS VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as XMLA
XMK VDD X G VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; start-up: pulls G up while X is near VDD (replica off); off once X < G + Vt (X 0.20 to 0.26 V, G 0.22 to 0.36 V in operation)
* --- tail: 36 repeated units of 72u/0.6u (each its own mismatch draw), 2592u/0.6u in all
* (24 until the crossings: the tail left saturation at slow MOS with fast passives):
* low density for Vdsat 0.11 to 0.16 V; 0.6u (not 0.3u) for four times the unit area at
* about the same W/L, which the replica's matching needs, and a lower Vdsat at ss_hot
XMT1 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; Itail 2.5 to 3.7 mA over corners
XMT2 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT3 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT4 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT5 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT6 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT7 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT8 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT9 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT10 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT11 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT12 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT13 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT14 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT15 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT16 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT17 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT18 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT19 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT20 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT21 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT22 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT23 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT24 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT25 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT26 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT27 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT28 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT29 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT30 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT31 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT32 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT33 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT34 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT35 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
XMT36 T G VSS VSS sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u ; unit
* --- level-shifting followers (bulk to source, no body effect)
XMSP GP PB VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u ; 3 x unit: 150 uA follower bias (100 uA: tau on VC +9 ps at ss_cold)
XMFP VSS CTLP GP GP sg13_lv_pmos w=60u l=0.25u ng=12 as=20.4p ad=20.4p ps=128.2u pd=128.2u ; |Vgs| 0.40 to 0.45 V; 60u (not 40u): its gate-source capacitance carries CTLP's edge onto GP: tau on VC -8 ps at ss_cold, VC + VS about 3 points nearer constant at ss_hot and ss_cold
XMSN GN PB VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u ; 3 x unit: 150 uA follower bias
XMFN VSS CTLN GN GN sg13_lv_pmos w=60u l=0.25u ng=12 as=20.4p ad=20.4p ps=128.2u pd=128.2u ; as XMFP
* --- pair and loads
XM2 VS GP T VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u ; wide: on device in triode at full Itail; 80u (from 64u) for the tail's margin at the crossings (slow MOS, fast passives, 1.08 V, 85 C: on device Vds 71 mV at 3.0 mA with 64u); tau on VC +4 ps at ss_cold
XM1 VC GN T VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u ; as XM2
* RL: two by two units of 4u/4.6u (316 ohm each, typical): RL 316 ohm (348 at wcs), tau = RL C
XRLC1 VDD RMC VSS rppd w=4u l=4.6u b=0 ; four units: a quarter of one unit's mismatch variance
XRLC2 VDD RMC VSS rppd w=4u l=4.6u b=0 ; unit
XRLC3 RMC VC VSS rppd w=4u l=4.6u b=0 ; unit
XRLC4 RMC VC VSS rppd w=4u l=4.6u b=0 ; unit
XRLS1 VDD RMS VSS rppd w=4u l=4.6u b=0 ; RL on VS, equal to RL on VC so that VC + VS = 2 VDD - RL Itail
XRLS2 VDD RMS VSS rppd w=4u l=4.6u b=0 ; unit
XRLS3 RMS VS VSS rppd w=4u l=4.6u b=0 ; unit
XRLS4 RMS VS VSS rppd w=4u l=4.6u b=0 ; unit
XRB VS VB VSS rppd w=1.6u l=0.5u b=0 ; 125 ohm at 0.5 um long, the kit's shortest (the third pass's 0.46 um could not be drawn): the balance cap lags like the attenuator's gates behind their 250 to 500 ohm gate resistors
XCB VB VSS cap_cmim w=10u l=10u ; 150 fF: makes up the attenuator's VC-VS load difference (96 and 216 fF gave a worse VC + VS)
.ends ctl_driver
