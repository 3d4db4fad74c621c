s11: output S11 with the carrier running, control on (transistors, schematic)
* ORCA-KEYER figures, s11.max_db. The band tones are 11, 3.75 to 4.25 GHz in 50 MHz
* steps. With the carrier running the port is a pumped one: a tone at f is reflected
* at f and also converted to its image about the carrier, 2 fc - f; at its own
* frequency the carrier can't be told from the probe. So the carrier is moved by the
* trim code and each tone is read in a run where it stands clear of the carrier, with
* the tones of that run all on one side of it, so that no tone meets another's image
* (ORCA-KEYER design review, S2). Two transients, each from the operating point at its
* code (the trim bank's plate bias settles over tens of ns after a code change: a
* change within one transient chirps the carrier), control on in both:
*   run a: trim code 15 (carrier 3.61 to 3.85 GHz over the corners: the model's trim
*          sweep, doc/model_trim_sweep.md), tones 3.95 to 4.25 GHz (7, above it)
*   run b: trim code 0 (carrier 4.17 to 4.36 GHz), tones 3.75 to 4.05 GHz (7, below it)
* Each tone 10 mV at the source (the carrier at the port is 0.11 to 0.16 V): the
* readings' spread over where the record starts is additive, a few uV from the
* transient itself, and 10 mV halves it against 5 mV with the same readings (within
* 0.1 dB at ss_bcs, scratch runs). From the port voltage and the current into the
* match, Gamma = b / a at each tone by one Hann-weighted least-squares fit over a
* 20 ns record (tset to tset + trec; records starting anywhere from 5 to 14 ns read
* within 0.08 dB of each other at ff_cold, 0.32 dB at ss_bcs's -23 dB, scratch runs) of the
* tones, their images, the carrier (with slow drift) and its 2nd and 3rd harmonics
* (orca.measure.s11_tones); a tone within 2 / 20 ns (100 MHz) of its run's carrier or
* of an image is not read in that run. Every band tone must be read in one run at
* least, or the bench fails; the figure is the worst 20 log10 |Gamma| over the band
* tones and both runs. The rest-point .ac over the band (the oscillator at its
* operating point, not running, code 8) is printed beside it as rest_max_db, a design
* aid, not the figure (ORCA-KEYER design review, R4).
* Start-up kick, each run: 2 mA for 50 ps (10 ps edges) into LP at 0.1 ns, 0.12 pC
* into the tank's 1.1 pF per side, about 0.1 V on LP; the carrier is full within 2 ns.
* The two runs read the tones they share (3.95 to 4.05 GHz) 0.35 to 1.8 dB apart, code
* 15 the higher but at ss_hot's 4.00 and 4.05 GHz (extracted core, schematic buffer,
* all seven corners): the pumped port's reflection depends on where its carrier
* stands; the figure keeps the worse. Scratch runs at code 8 with one-sided tones (tt,
* ff_cold) read 3.75, 3.80 and 4.10 to 4.25 GHz from 0.05 dB over to 0.56 dB under
* this bench's readings of the same tones.
* Cost: 2 x 25 ns, ngspice alone 113 s at ff_cold and 100 s at tt against 98 and 94 s
* for the former single 46 ns run (one core, the same machine and hour).
.include benches/host.inc
.include top/offcore.spice
.include top/orca_keyer.spice
.param tset=5n trec=20n flo=3.75g fstep=50meg ntone=11 ta=10m
.param fa_lo=3.95g fa_hi=4.25g fb_lo=3.75g fb_hi=4.05g
VDD vbrd 0 {vdd}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
* the trim pins as host_trim drives them (CMOS levels through 1 kohm); code 15 in run a
VT0 s0 0 {vdd}
RT0 s0 t0 1k
VT1 s1 0 {vdd}
RT1 s1 t1 1k
VT2 s2 0 {vdd}
RT2 s2 t2 1k
VT3 s3 0 {vdd}
RT3 s3 t3 1k
IKICK 0 lp PULSE(0 2m 0.1n 10p 10p 50p 1)
VCP cp 0 {ctl_hi}
RCP cp ctlp 50
VCN cn 0 {ctl_lo}
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
* the port: probe tones and an .ac source behind 50 ohm, current sensed into the match;
* VSELA and VSELB (0 or 1) choose run a's tones or run b's
VSELA sela 0 DC 1
VSELB selb 0 DC 0
BPROBE pt 0 V = {ta}*(v(sela)*(sin(2*pi*3.95g*time) + sin(2*pi*4.00g*time) + sin(2*pi*4.05g*time) + sin(2*pi*4.10g*time) + sin(2*pi*4.15g*time) + sin(2*pi*4.20g*time) + sin(2*pi*4.25g*time)) + v(selb)*(sin(2*pi*3.75g*time) + sin(2*pi*3.80g*time) + sin(2*pi*3.85g*time) + sin(2*pi*3.90g*time) + sin(2*pi*3.95g*time) + sin(2*pi*4.00g*time) + sin(2*pi*4.05g*time)))
VAC pa pt DC 0 AC 1
RPORT pa pi 50
VSENSE pi port DC 0
.control
* the rest point at code 8
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
save v(port) i(VSENSE)
ac lin 11 3.75g 4.25g
let gam = (v(port) - 50*i(VSENSE)) / (v(port) + 50*i(VSENSE))
let gdb = db(gam)
let rest = vecmax(gdb)
echo "rest_max_db = $&rest"
reset
save v(port) i(VSENSE)
* run a: code 15, tones above the carrier; to tset + trec
tran 2p 25n 0 2p
let iin = i(VSENSE)
wrdata s11_a.wrdata v(port) iin
* run b: code 0, tones below the carrier
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vsela dc=0
alter vselb dc=1
tran 2p 25n 0 2p
let iin = i(VSENSE)
wrdata s11_b.wrdata v(port) iin
.endc
.end
