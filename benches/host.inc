* ORCA-KEYER bench host: what a host and board put around the macro, shared by the
* whole-macro decks. Ideal sources here are the host's, each behind a stated
* resistance; nothing here is part of the IP.
*
* Control levels fixed over corners (from cells/ctl_driver.spice's header):
.param ctl_lo = 0.0
.param ctl_hi = 0.62
* Gaussian control pulse: sigma 0.4 ns (FWHM 0.94 ns)
.param ctl_sig = 0.4n
* Trim code pins (0 or 1 each); code 8 = mid-code unless a deck sets others
.param b0 = 0 b1 = 0 b2 = 0 b3 = 1

* host_supply: VDD from {vdd}, IREF 100 uA from VDD into the IREF pin, trim pins
* from CMOS levels through 1 kohm
.subckt host_trim vdd t0 t1 t2 t3 b0=0 b1=0 b2=0 b3=1
VT0 s0 0 {b0*vdd}
RT0 s0 t0 1k
VT1 s1 0 {b1*vdd}
RT1 s1 t1 1k
VT2 s2 0 {b2*vdd}
RT2 s2 t2 1k
VT3 s3 0 {b3*vdd}
RT3 s3 t3 1k
.ends host_trim

* host_pkg: the package between the board's supply (node brd, the host's ideal
* {vdd} source with its board decoupling) and the macro's VDD pad: bond wire and
* lead, 1.5 nH and 0.2 ohm in series (about 1 mm of bond wire and a QFN lead).
* VSS is down-bonded to the exposed paddle with several wires in parallel and is the
* benches' reference (node 0). The IREF source hangs on the board's supply; the
* off-core tank inductor's centre tap is on the macro's VDD, behind the package, as
* the plan puts it, so the oscillator sees the package and the macro's own supply
* ripple (every whole-macro deck: XTANK lp ln vdd ltank).
* (ORCA-KEYER design review, D10 and S3.)
.subckt host_pkg brd vdd
RPKG brd pk 0.2
LPKG pk vdd 1.5n
.ends host_pkg

* start-up kick: 20 uA for 50 ps (10 ps edges) into LP at 1.1 ns: 1.2 fC into the
* tank's 1.1 pF per side, about 1 mV on LP, stated as the 1 mV kick of every
* whole-macro bench; ngspice devices are silent, so the tank needs it
.subckt host_kick lp
IKICK 0 lp PULSE(0 20u 1.1n 10p 10p 50p 1)
.ends host_kick
