rise: envelope rise for a control step with 100 ps edges (transistors, schematic)
* ORCA-KEYER figures, rise.t_ps: control steps from off to on at 6 ns with 100 ps
* edges (each pin from 50 ohm); envelope by I/Q at the fitted carrier; 10 to 90% of
* the on level (the median of the envelope over the last 4 ns), the carrier's own
* rise: the detector's response is taken out by its reading of an erf edge carried by
* the record's own settled carrier (orca.measure.rise_figure; ORCA-KEYER design
* review, D8). The post script also prints the detector's reading (t_read_ps).
* Start-up kick: host_kick (about 1 mV at 1.1 ns).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
.param tstep=6n tstop=12n
VDD vbrd 0 {vdd}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
XT vbrd t0 t1 t2 t3 host_trim b0=0 b1=0 b2=0 b3=1
XK lp host_kick
VCP cp 0 PULSE({ctl_lo} {ctl_hi} 6n 100p 100p 20n 40n)
RCP cp ctlp 50
VCN cn 0 PULSE({ctl_hi} {ctl_lo} 6n 100p 100p 20n 40n)
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
RPORT port 0 50
.control
save v(port)
tran 1p 12n 0 1p
wrdata rise.wrdata v(port)
.endc
.end
