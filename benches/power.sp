power: on-state supply power at typical (transistors, schematic)
* ORCA-KEYER figures, power.on_mw: mean VDD current, the IREF source's included (it
* is fed from VDD), over a whole number of carrier periods in the settled on state
* (6 to 11.5 ns), times VDD; from a transient, never from .op. Control held on.
* Start-up kick: host_kick (about 1 mV at 1.1 ns).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
.param tp0=6n tp1=11.5n
VDD vbrd 0 {vdd}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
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
save v(port) i(VDD) v(vbrd)
tran 1p 11.5n 0 2p
let isup = -i(VDD)
wrdata power.wrdata v(port) isup v(vbrd)
.endc
.end
