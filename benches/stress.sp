stress: largest |VGS|, |VGD|, |VDS| of every MOS over a whole-macro transient (schematic)
* ORCA-KEYER figures (also printed): the largest |VGS|, |VGD|, |VDS| of any device over a
* whole-macro transient, held at 1.65 V by the project's own row (ORCA-KEYER design
* review, R2: at ff_cold). The same 3-pulse TH-PPM train as the keying bench (on, off
* and both transitions); all node voltages saved; benches/stress_post.py follows every
* MOS of the macro and prints the largest of each over the last 90% of the run.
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
save all
tran 2p 20n 0 2p
write stress.raw
.endc
.end
