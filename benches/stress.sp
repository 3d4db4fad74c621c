stress: largest |VGS|, |VGD|, |VDS| of every MOS over the supply ramp, start-up and a keying train (transistors, extracted where drawn)
* ORCA-KEYER figures (also printed): the largest |VGS|, |VGD|, |VDS| of any device over a
* whole-macro transient, held at 1.65 V by the project's own rows (ORCA-KEYER design
* review, R2 and S4). One record from nothing (uic, every node at 0 V):
*   0 to host_ramp   the board's supply and the host's IREF, trim and control levels
*                    ramp from 0 with it (benches/host.inc, host_ramp: why 20 ns);
*                    VDD reaches the macro through the package host_pkg
*   host_ramp+0.1n   start-up kick: host_kick moved to this time (20 uA x 50 ps into
*                    LP, about 1 mV), as the startup bench kicks 0.1 ns after its ramp
*   the keying bench's 3-pulse TH-PPM train (on, off and both transitions), moved by
*   host_ramp: centres at host_ramp + 6.8, 10.6 and 17.6 ns; the record ends 2.4 ns
*   after the last.
* benches/stress_post.py follows every MOS of the macro and prints the largest of
* each over the whole record, with where (device, time) it falls. All node voltages
* are saved: the extracted blocks' internal nodes are what the devices touch (40 ns
* at a 2 ps largest step: about 40 s of one core at tt, a raw file of about 165 MB).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
* the train's centres after the ramp (the keying bench's 6.8, 10.6, 17.6 ns); the post
* script reads t1 to part the record into ramp and start-up, and the train
.param t1=6.8n t2=10.6n t3=17.6n
.param c1={host_ramp+t1} c2={host_ramp+t2} c3={host_ramp+t3}
.param tstop={host_ramp+20n}
VDD vbrd 0 PWL(0 0 {host_ramp} {vdd})
XPKG vbrd vdd host_pkg
IIREF vbrd iref PWL(0 0 {host_ramp} 100u)
* trim code 8 from the host's CMOS levels through 1 kohm (host_trim's), ramping
* with the board's supply
VT0 s0 0 0
RT0 s0 t0 1k
VT1 s1 0 0
RT1 s1 t1 1k
VT2 s2 0 0
RT2 s2 t2 1k
VT3 s3 0 PWL(0 0 {host_ramp} {vdd})
RT3 s3 t3 1k
XK lp host_kick tk={host_ramp+0.1n}
* control: the keying bench's train, each level scaled by the host's ramp (the
* host's pulse drivers hang on the board's supply)
BCP cp 0 V = min(time/{host_ramp}, 1)*({ctl_lo} + ({ctl_hi}-{ctl_lo})*(exp(-0.5*((time-{c1})/{ctl_sig})^2) + exp(-0.5*((time-{c2})/{ctl_sig})^2) + exp(-0.5*((time-{c3})/{ctl_sig})^2)))
RCP cp ctlp 50
BCN cn 0 V = min(time/{host_ramp}, 1)*({ctl_hi} - ({ctl_hi}-{ctl_lo})*(exp(-0.5*((time-{c1})/{ctl_sig})^2) + exp(-0.5*((time-{c2})/{ctl_sig})^2) + exp(-0.5*((time-{c3})/{ctl_sig})^2)))
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
RPORT port 0 50
.tran 2p {tstop} 0 2p uic
.control
save all
run
write stress.raw
.endc
.end
