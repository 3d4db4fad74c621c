startup: oscillator start-up after the supply ramp (transistors, schematic)
* ORCA-KEYER figures, startup.t_ns: VDD and IREF ramp from 0 in 1 ns; start-up kick
* host_kick, 10 uA x 50 ps into LP at 1.1 ns (about 1 mV differential); control held
* on; time from the end of the ramp to 90% of the settled envelope at the port
* (settled: the median of the last 5 ns of a 50 ns run: the control driver's replica
* loop and the trim bank's plate bias have settled by then; read on the 150 ns
* records of the sign-off run at commit 4f8b38d, the figure at 50 ns is within 5 ps
* of the one at 150 ns at all seven corners; doc/ci_time.md).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
.param tramp=1n tstop=50n
VDD vbrd 0 PWL(0 0 1n {vdd})
XPKG vbrd vdd host_pkg
IIREF vbrd iref PWL(0 0 1n 100u)
XT vbrd t0 t1 t2 t3 host_trim b0=0 b1=0 b2=0 b3=1
XK lp host_kick
VCP cp 0 {ctl_hi}
RCP cp ctlp 50
VCN cn 0 {ctl_lo}
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
RPORT port 0 50
.control
save v(port)
tran 2p 50n 0 2p uic
wrdata startup.wrdata v(port)
.endc
.end
