* buffer: common-source class-A RF buffer between the tank (LP) and the attenuator.
* ORCA-KEYER architecture, Blocks, buffer; design review R4 (class A behind a MIM
* gate divider, so the device never cuts off or enters triode).
*
* IN       tank node LP (the LN side carries an equal capacitive dummy in the macro)
* OUT      AC-coupled RF output to the attenuator's RFIN
* NBIAS    gate of the IREF diode in osc_core (100 uA at W/L = 4u/0.5u)
* VDD, VSS supply
*
* Not drawn: the macro simulates this schematic, with the estimated wire loads Cw1 and
* Cw2 below.
*
* Hand calculation (tt): M1 at 6.0 mA and VGS about 0.72 V gives gm about 60 mS;
* the load is 82 ohm by the rppd rule (0.29 sq x 260 + 2 x 35/10), so the
* open-circuit gain is about 4.9 (less the device's own output conductance) and
* 0.12 V peak at the gate gives about 0.5 V peak open circuit behind about 82 ohm:
* 250 uW available needs 0.40 V. DC drop on the load 6 mA x 82 = 0.49 V (about
* 0.54 V at slow rppd, over the plan's 0.5 V target), leaving the drain at about
* 0.7 V at tt, above the gate's peak minus Vt.
* Junction areas: 0.34 um diffusion length, as = ad = W x 0.34u,
* ps = pd = 2 x (W + ng x 0.34u).
.subckt buffer IN OUT NBIAS VDD VSS
* -- bias: IREF copy (100 uA) turned round by a PMOS mirror into an L = 0.13 um
*    diode that has M1's finger width, so M1's current is a ratio of IREF
XMB1 pb NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same device as the IREF diode: sinks 100 uA
XMB2 pb pb VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u  $ PMOS diode for 100 uA, |VGS| about 0.65 V
XMB3 nb pb VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u  $ mirror: sources 100 uA into the NMOS diode
XMB4 nb nb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ diode, one finger of M1: M1 (60 fingers) carries 60 x 100 uA = 6.0 mA
XRB gate nb VSS rppd w=0.5u l=40u b=0  $ 80 squares, about 21 kohm: bias feed, far above the divider's 100 ohm reactance
* -- gate divider: IN to gate through CS; the shunt arm is M1's own Cgs plus its
*    Miller Cgd (about 250 fF at a gain near 2 into the attenuator), so no MIM is
*    needed there; ratio about 0.33 gives 0.13 V peak at the gate from 0.4 V at LP
XCS IN gate cap_cmim w=9u l=9u  $ 81 um2, about 122 fF: series arm of the divider
* -- the amplifier
XM1 drain gate VSS VSS sg13_lv_nmos w=120u l=0.13u ng=60 as=40.8p ad=40.8p ps=281u pd=281u  $ 60 fingers of 2 um: 6.0 mA class A, gm about 60 mS
XRL VDD drain VSS rppd w=10u l=2.9u b=0  $ 0.29 squares + contacts, about 82 ohm load: output resistance of the source the attenuator sees
XCO drain OUT cap_cmim w=50u l=50u  $ 2500 um2, about 3.75 pF: 11 ohm at 4 GHz, AC coupling to RFIN
Cw1 drain VSS 15f  $ estimated wire load, removed when drawn: drain, load and coupling cap, about 150 um
Cw2 gate VSS 5f  $ estimated wire load, removed when drawn: gate net, about 50 um
.ends buffer
