supply_z: impedance of the macro's supply as the macro sees it (transistors, extracted where drawn)
* The host as the whole-macro benches have it (benches/host.inc: the board's {vdd}
* behind the package host_pkg, IREF from the board's supply, trim code 8, the tank
* inductor's centre tap on the macro's VDD), the .op, then an .ac current of 1 A
* into the macro's VDD node from 10 MHz to 5 GHz, 200 points a decade: |Z| = |V(vdd)|.
* Twice: control held on (the keyer on, as the amp bench's on state), then held off.
* benches/supply_z_post.py prints the larger peak of |Z| (ohm) and its frequency,
* and |Z| at 4.00 GHz (the carrier), of either state. Small-signal at the rest
* point: the oscillator is not running (its .op is its balanced equilibrium).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
VDD vbrd 0 {vdd}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
XT vbrd t0 t1 t2 t3 host_trim b0=0 b1=0 b2=0 b3=1
* control from 50 ohm each: koff = 0 on (CTLP high), 1 off (CTLP low)
.param koff = 0
VCP cp 0 {ctl_hi + (ctl_lo-ctl_hi)*koff}
RCP cp ctlp 50
VCN cn 0 {ctl_lo + (ctl_hi-ctl_lo)*koff}
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
RPORT port 0 50
* the probe: 1 A (AC) into the macro's VDD node, no DC
IZ 0 vdd DC 0 AC 1
.control
op
ac dec 200 10meg 5g
let zm = mag(v(vdd))
wrdata supply_z_on.wrdata zm
alterparam koff = 1
reset
op
ac dec 200 10meg 5g
let zm = mag(v(vdd))
wrdata supply_z_off.wrdata zm
.endc
.end
