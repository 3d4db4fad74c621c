amp: on-state amplitude and off-state isolation at the port (transistors, schematic)
* ORCA-KEYER figures, amp.on_mv and amp.iso_db. Whole macro into the L-match and a
* 50 ohm port, trim code 8. Control held on (CTLP high) to 14 ns, then off with 100 ps
* edges; A_on by a least-squares sine fit over 7 to 13 ns (at least 20 cycles),
* A_off over 17 to 23 ns, each state at its own frequency (orca.measure.on_off: the
* fit starts from the strongest line within 4.00 GHz +-10%; the carrier moves 0.5 to
* 0.9% between the states, and a fit at the on state's frequency read the off state
* up to 0.6 dB low: ORCA-KEYER design review, S5); pull_pct is that move, printed
* (row pulling). Start-up kick: host_kick
* (20 uA for 50 ps into LP at 1.1 ns, about 1 mV: benches/host.inc).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
.param ton0=7n ton1=13n toff0=17n toff1=23n
VDD vbrd 0 {vdd}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
XT vbrd t0 t1 t2 t3 host_trim b0=0 b1=0 b2=0 b3=1
XK lp host_kick
VCP cp 0 PULSE({ctl_hi} {ctl_lo} 14n 100p 100p 20n 40n)
RCP cp ctlp 50
VCN cn 0 PULSE({ctl_lo} {ctl_hi} 14n 100p 100p 20n 40n)
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
RPORT port 0 50
.control
save v(port)
tran 1p 23n 0 2p
wrdata amp.wrdata v(port)
.endc
.end
