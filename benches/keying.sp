keying: the whole macro keys a 3-pulse TH-PPM train (transistors, schematic)
* ORCA-KEYER figures, keying.bursts. Frames of 5 ns from 4 ns; pulse centre =
* frame start + 1.2 ns + hop chip x 0.8 ns + PPM bit x 0.4 ns, hopping code (2, 0, 3),
* data (0, 1, 0): centres 6.8, 10.6 and 17.6 ns. Start-up kick: host_kick (1 mV at 1.1 ns).
* The post script counts bursts at the port and checks that normalised VC follows
* the normalised CTLP pulse (a later review: the driver must not square the pulse).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
.param c1=6.8n c2=10.6n c3=17.6n
VDD vbrd 0 {vdd}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
XT vbrd t0 t1 t2 t3 host_trim b0=0 b1=0 b2=0 b3=1
XK lp host_kick
BCP cp 0 V = {ctl_lo} + ({ctl_hi}-{ctl_lo})*(exp(-0.5*((time-{c1})/{ctl_sig})^2) + exp(-0.5*((time-{c2})/{ctl_sig})^2) + exp(-0.5*((time-{c3})/{ctl_sig})^2))
RCP cp ctlp 50
BCN cn 0 V = {ctl_hi} - ({ctl_hi}-{ctl_lo})*(exp(-0.5*((time-{c1})/{ctl_sig})^2) + exp(-0.5*((time-{c2})/{ctl_sig})^2) + exp(-0.5*((time-{c3})/{ctl_sig})^2))
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
RPORT port 0 50
.control
save v(port) v(xdut.vc) v(xdut.vs) v(ctlp)
tran 1p 20n 0 2p
wrdata keying.wrdata v(port) v(xdut.vc) v(xdut.vs) v(ctlp)
echo "kick_mv = 1"
.endc
.end
