lin: static envelope against Vctrl, 11 control levels (transistors)
* ORCA-KEYER figures, lin.dev_pct: control held at 11 static levels (a staircase from
* off to fully on, benches/lin_levels.inc and its generator, each pin from 50 ohm); at
* each level the carrier amplitude A at the port by a least-squares fit over the last
* 5.5 ns of the level (at least 20 cycles), and the mean V(VC), V(VS) to VSS;
* Vm = V(VC) + V(VS), Vctrl = V(VC), FS = A fully on; least-squares line over Vctrl in
* [0.2 Vm, 0.8 Vm]; max |A - line| / FS x 100. Start-up kick: a 3 mA differential
* current pulse into LP out of LN, 50 ps wide at 0.5 ns (150 fC, about 0.14 V a side
* on the tank's 1.1 pF), so the carrier has settled before the first level's fit.
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
.include benches/lin_levels.inc
VDD vbrd 0 {vdd}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
XT vbrd t0 t1 t2 t3 host_trim b0=0 b1=0 b2=0 b3=1
IKICK ln lp PULSE(0 3m 0.5n 10p 10p 50p 1)
RCP cp ctlp 50
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
RPORT port 0 50
.control
save v(port) v(xdut.vc) v(xdut.vs)
tran 2p $&tstopc 0 2p
wrdata lin.wrdata v(port) v(xdut.vc) v(xdut.vs)
.endc
.end
