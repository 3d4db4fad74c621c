* orca_keyer: the ORCA-KEYER macro, the level above the five leaf blocks.
* Ports (ORCA-KEYER architecture, Macro ports and interface), plus VRF:
*   VDD VSS      supply, 1.20 V (1.08 to 1.32 V)
*   IREF         100 uA from the host into the bias diode in osc_core
*   CTLP CTLN    complementary Gaussian control pulses (levels: cells/ctl_driver.spice)
*   TRIM0..3     static trim code, CMOS levels; code 8 = mid-code
*   LP LN        tank nodes, to the off-core inductor (centre tap to VDD)
*   RFO          attenuator output, to the off-core L-match
*   VRF          the RF path's DC reference, made and decoupled inside the attenuator
*                (0 V DC through an rppd to VSS); the match's shunt inductor returns to it (a later
*                review of the plan found that no block made this bias and no pin
*                carried it)
* The LN side carries a capacitive dummy equal to the buffer's gate divider on LP,
* so the tank stays balanced. Estimated wire loads of the nets between the blocks
* (plain C, about 0.1 fF/um of wire, removed once the core is drawn and extracted):
.subckt orca_keyer VDD VSS IREF CTLP CTLN TRIM0 TRIM1 TRIM2 TRIM3 LP LN RFO VRF
Xosc  LP LN IREF NBIAS VSS osc_core
Xtrim LP LN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS trim_bank
Xbuf  LP RFIN NBIAS VDD VSS buffer
* -- the driver's replica node X and its OTA's input XI are two ports of the block,
*    joined here (DRVX); the loop bench opens the replica loop between them
Xdrv  CTLP CTLN VC VS NBIAS VDD VSS DRVX DRVX ctl_driver
* -- the attenuator's replica loop node LC and XNC's gate LCI are two ports of the block,
*    joined here (ATTLC); benches/atten_loop.sp opens the loop between them
Xatt  RFIN RFO VC VS VRF VDD VSS ATTLC ATTLC atten
* -- LN dummy of the buffer's input: same series MIM as the buffer's divider into a
*    MIM standing for M1's gate (82 fF into the buffer, 83 fF into this, .ac at 4 GHz)
XCD1 LN LNDUM cap_cmim w=9u l=9u
XCD2 LNDUM VSS cap_cmim w=13u l=13u
XRDUM LNDUM VSS VSS rppd w=0.5u l=40u b=0  $ about 21 kohm: the dummy's DC path, as the buffer's gate feed
* -- supply decoupling, damped (ORCA-KEYER design review, D10 and S4): the host's
*    supply reaches VDD through the package (Lp 1.5 nH, Rp 0.2 ohm: benches/host.inc,
*    host_pkg). Undamped, a decoupling Ct straight on VDD rings with Lp at f0 =
*    1/(2 pi sqrt(Lp Ct)) with Z0 = sqrt(Lp/Ct), Q = Z0/Rp, peak |Z| about Z0^2/Rp:
*    for 44 pF, 620 MHz, Z0 5.8 ohm, Q 29, 170 ohm (the macro's own load held it at
*    33 to 37 ohm, 580 to 640 MHz: benches/supply_z.sp). Damped (parallel Rd-Cd damping
*    of an LC filter): C1 straight on VDD, Cd = n C1 through Rd; with R0 = sqrt(Lp/C1)
*    the peak of |Z| is least, R0 sqrt(2(2+n))/n, for Rd = R0 sqrt((2+n)(4+3n)/
*    (2 n^2 (4+n))). C1 = 3.75 pF, Cd = 40.6 pF (n = 10.8): R0 20 ohm, Rd 7.3 ohm
*    (about 1.25 Z0), peak 9.4 ohm; with Rp, 9.1 ohm at tt and 9.9 ohm with fast
*    passives (network alone), 7.6 to 8.4 ohm with the macro's own load (row
*    supply_z_peak, 10 ohm). Ct 44.3 pF in 29500 um2 of MIM, the undamped six MIMs'
*    area (+0.3%); eight MIMs, 58.9 pF (+33% area), would gain only 0.6 ohm. The
*    carrier's 4 GHz current closes on chip: |Z| at 4 GHz 6.2 ohm from the network
*    alone (C1's 10.6 ohm against Rd), 4.5 to 4.7 ohm with the macro's tank and
*    blocks, against the bond wire's 38 ohm.
XCDEC1 VDD VSS cap_cmim w=50u l=50u  $ C1, 3.75 pF: small, since every pF here undoes the damping; the carrier's current closes here and in the arms
XCDEC2 VDD DEC2 cap_cmim w=70u l=70u  $ Cd arm, 7.36 pF: five 70 x 70 and one 50 x 50 arm, each with its own rppd drawn beside it (one rppd of 7 ohm would be 40 um wide)
XRDEC2 DEC2 VSS VSS rppd w=6u l=0.65u b=0  $ Rd x 40.6/7.36: 39.8 ohm (28.2 of body, 0.11 square, 11.7 of heads), 37 to 43 ohm over the corners; the six arms in parallel make Rd, 7.2 ohm
XCDEC3 VDD DEC3 cap_cmim w=70u l=70u  $ Cd arm, as XCDEC2
XRDEC3 DEC3 VSS VSS rppd w=6u l=0.65u b=0  $ as XRDEC2
XCDEC4 VDD DEC4 cap_cmim w=70u l=70u  $ Cd arm, as XCDEC2
XRDEC4 DEC4 VSS VSS rppd w=6u l=0.65u b=0  $ as XRDEC2
XCDEC5 VDD DEC5 cap_cmim w=70u l=70u  $ Cd arm, as XCDEC2
XRDEC5 DEC5 VSS VSS rppd w=6u l=0.65u b=0  $ as XRDEC2
XCDEC6 VDD DEC6 cap_cmim w=70u l=70u  $ Cd arm, as XCDEC2
XRDEC6 DEC6 VSS VSS rppd w=6u l=0.65u b=0  $ as XRDEC2
XCDEC7 VDD DEC7 cap_cmim w=50u l=50u  $ Cd arm, 3.75 pF
XRDEC7 DEC7 VSS VSS rppd w=3u l=0.65u b=0  $ Rd x 40.6/3.75: 79.7 ohm (56.3 of body, 23.3 of heads), 74 to 85 ohm: the same RC as the 70 x 70 arms
* -- estimated wire loads between blocks
CwLP    LP    VSS 8.5f $ tank node LP: core and bank to buffer and pad, about 85 um (the 15 um run between osc_core and trim_bank is in trim_bank's estimate)
CwLN    LN    VSS 8.5f $ tank node LN: core and bank to dummy and pad, about 85 um (the run between osc_core and trim_bank is in trim_bank's estimate)
CwRFIN  RFIN  VSS 8f   $ buffer output to attenuator input, about 80 um
CwRFO   RFO   VSS 10f  $ attenuator output to its pad, about 100 um
CwVC    VC    VSS 15f  $ driver to the series gates' resistors, about 150 um
CwVS    VS    VSS 10f  $ driver to the shunt gate, about 100 um
CwNB    NBIAS VSS 20f  $ bias line to the buffer and driver mirrors, about 200 um
.ends orca_keyer
