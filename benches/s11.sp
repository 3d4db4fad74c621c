s11: output S11 with the carrier running, control on (transistors, schematic)
* ORCA-KEYER figures, s11.max_db. The 50 ohm port adds a probe of 11 tones, 3.75 to
* 4.25 GHz in 50 MHz steps, 5 mV each at the source (the carrier at the port is about
* 0.1 V: the tones sit far below it, clear of its windowed leakage once the fitted
* carrier is taken out of the record); from the port voltage and the current into the
* match, Gamma = b / a at each tone over a 40 ns record (6 to 46 ns: a whole number of
* cycles of every tone, Hann window); tones within 3 / 40 ns (three bins) of the carrier
* are not measured;
* the figure is the worst 20 log10 |Gamma|. The rest-point .ac over the band (the
* oscillator at its operating point, not running) is printed beside it as rest_max_db,
* a design aid, not the figure (ORCA-KEYER design review, R4).
* Start-up kick: host_kick (about 1 mV at 1.1 ns).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
.param trec0=6n trec1=46n flo=3.75g fstep=50meg ntone=11 ta=5m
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
* the port: probe tones and an .ac source behind 50 ohm, current sensed into the match
BPROBE pt 0 V = {ta}*(sin(2*pi*3.75g*time) + sin(2*pi*3.80g*time) + sin(2*pi*3.85g*time) + sin(2*pi*3.90g*time) + sin(2*pi*3.95g*time) + sin(2*pi*4.00g*time) + sin(2*pi*4.05g*time) + sin(2*pi*4.10g*time) + sin(2*pi*4.15g*time) + sin(2*pi*4.20g*time) + sin(2*pi*4.25g*time))
VAC pa pt DC 0 AC 1
RPORT pa pi 50
VSENSE pi port DC 0
.control
save v(port) i(VSENSE)
ac lin 11 3.75g 4.25g
let gam = (v(port) - 50*i(VSENSE)) / (v(port) + 50*i(VSENSE))
let gdb = db(gam)
let rest = vecmax(gdb)
echo "rest_max_db = $&rest"
reset
save v(port) i(VSENSE)
tran 2p 46n 0 2p
let iin = i(VSENSE)
wrdata s11.wrdata v(port) iin
.endc
.end
