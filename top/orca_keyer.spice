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
* -- supply decoupling (ORCA-KEYER design review, D10): the host's supply reaches VDD
*    through the package (1.5 nH, 0.2 ohm: benches/host.inc, host_pkg). Six MIMs of
*    70 x 70 um (7.35 pF each by the kit's 1.5 fF/um2, 44 pF in all, 0.03 mm2):
*    2 ohm at 4 GHz against the bond wire's 38 ohm, so the buffer's carrier current
*    closes on chip; the pad-to-decap resonance sits near 620 MHz (sqrt(1.5n/44p)
*    = 5.8 ohm).
XCDEC1 VDD VSS cap_cmim w=70u l=70u
XCDEC2 VDD VSS cap_cmim w=70u l=70u
XCDEC3 VDD VSS cap_cmim w=70u l=70u
XCDEC4 VDD VSS cap_cmim w=70u l=70u
XCDEC5 VDD VSS cap_cmim w=70u l=70u
XCDEC6 VDD VSS cap_cmim w=70u l=70u
* -- estimated wire loads between blocks
CwLP    LP    VSS 8.5f $ tank node LP: core and bank to buffer and pad, about 85 um (the 15 um run between osc_core and trim_bank is in trim_bank's estimate)
CwLN    LN    VSS 8.5f $ tank node LN: core and bank to dummy and pad, about 85 um (the run between osc_core and trim_bank is in trim_bank's estimate)
CwRFIN  RFIN  VSS 8f   $ buffer output to attenuator input, about 80 um
CwRFO   RFO   VSS 10f  $ attenuator output to its pad, about 100 um
CwVC    VC    VSS 15f  $ driver to the series gates' resistors, about 150 um
CwVS    VS    VSS 10f  $ driver to the shunt gate, about 100 um
CwNB    NBIAS VSS 20f  $ bias line to the buffer and driver mirrors, about 200 um
.ends orca_keyer
