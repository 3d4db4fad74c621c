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

* host_ramp: the board's supply ramp from 0, in the benches that start from nothing
* (benches/stress.sp; the startup bench keeps the 1 ns ramp that defines
* startup.t_ns). A real host's regulator ramps its output in microseconds (a
* soft-start of some 10 us to a few ms), and the supply follows it quasi-statically.
* That can't be simulated at 4 GHz in the sign-off's time (a whole-macro transient
* costs about 1 s of one core a ns), so the benches ramp in 20 ns: 12 to 18 periods
* of the package-decoupling resonance (580 to 880 MHz over the corners, damped or
* not: benches/supply_z.sp), slow enough that the supply follows it nearly
* quasi-statically too, and harsher than a regulator's. Why the one bounds the
* other: the package and decoupling are linear; a ramp of length T leaves a ring on
* an undamped LC of at most 2 VDD/(w0 T): 2.7% for 20 ns, some 0.005% for 10 us (w0
* at 580 MHz): the bound falls as 1/T. What the runs show (stress bench, ff_hot,
* extracted core, 1.32 V): VDD peaked at 1.505, 1.344 and 1.340 V for ramps of 1, 20
* and 60 ns with the damped decoupling (1.763 V for 1 ns and 1.336 V for 20 ns
* undamped); the largest VGD fell with it (1.480, 1.340, 1.340 V), the largest VDS,
* set in the keying train, stayed (1.430, 1.430, 1.424 V). A microsecond ramp was not
* simulated. The macro's slow nodes (bias loops, the trim bank's plate bias) lag a
* faster ramp more; that this never reverses is argued, not shown.
.param host_ramp = 20n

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

* start-up kick: 20 uA for 50 ps (10 ps edges) into LP at tk (1.1 ns unless a deck
* moves it): 1.2 fC into the tank's 1.1 pF per side, about 1 mV on LP, stated as the
* 1 mV kick of every whole-macro bench; ngspice devices are silent, so the tank needs it
.subckt host_kick lp tk=1.1n
IKICK 0 lp PULSE(0 20u {tk} 10p 10p 50p 1)
.ends host_kick
