Design review: cases from a second review of the plan
=====================================================

Three cases were found by reading the plan and the specification (nothing was
simulated by that review). Each was checked here with the shortest simulation that
shows it; what held for the plan, what was changed, and its state today are below.
Every figure is schematic (ngspice, IHP SG13G2 models), from the bench named.

1. The driver can square off the Gaussian pulse, and every row still passes
---------------------------------------------------------------------------

Held for the plan. No row compared VC's shape with the control pulse: a driver that
steers fully over a narrow input range turns the Gaussian into a near-rectangular
burst and nothing failed. Changed: the keying bench now prints ``vc_track_pct``, the
largest gap between normalised VC and the normalised CTLP pulse over each pulse of
the train (aligned by the mean delay), held by the project's own row
``vc_tracking`` (at most 5% of the swing), at every corner; the driver bench prints
the same measure (``track_err_pct``). State: **still open, listed** in
signoff/pending. The driver's input levels (0 / 0.62 V) were set with its linear
range so that it still steers fully (within 2%) at every corner; that costs 15 to
21% of tracking in the whole macro. Four driver passes are recorded in
doc/failures.md. The model, when built, is to be driven from CTLP/CTLN (its pending
row says so).

2. Off trim switches could exceed the 1.65 V gate limit
--------------------------------------------------------

Held for the plan: with the off bottom plates biased to VDD, a plate riding the
tank swing at ff_cold puts VDD plus the plate's swing on the off switch's gate-drain.
Changed: each off bottom plate is biased near VDD/2 by an rppd divider (trim_bank),
which keeps the troughs above VSS (no positive VGS on an off switch: design review
R12) and the gate-drain far under 1.65 V. The trim-bank bench sweeps all 16 codes
and prints the largest |VGS| and |VGD| of any bank device, held by the project's own
rows ``trim_switch_vgs`` and ``trim_switch_vgd`` (at most 1650 mV) at every corner;
the stress bench holds every device of the macro to the same limit over a keying
transient. State: **fixed**; the largest is about 1.33 V at ff_cold, on an on
switch (gate at VDD, plate at VSS).

3. The RF path needs a bias that no block makes and no pin carries
------------------------------------------------------------------

Held for the plan: the plan's high-pass match returned its shunt inductor to an
"RF bias node" that no block made and no pin carried; an ideal bench source would
have hidden it. Changed: the attenuator makes its RF reference itself (an rppd to
VSS, decoupled by a 6 pF MIM, the RF return of the shunt device), brings it out on a
new macro port VRF, and every bench returns the match's shunt inductor to that port
with no ideal bias source. The case's premise that the level must be above 0 V was
tried and did not hold for this design: at Vrf = 0.15 V the worst-corner linearity
went from 13.7 to 20.7% FS (attenuator block bench), so Vrf = 0 was kept. The cost
is that the off series devices conduct at the RF trough at the fast corners (their
VGS at the trough 161 mV over Vt at ff_hot, 105 mV at ff_cold), so the plan's off-at-trough inequality is not met;
isolation is carried by the shunt and met (whole macro, amp bench: 35.2 dB at
ff_hot, 50 dB or more elsewhere; limit 30). State: **fixed in part**: the port and
its use are built; the off-at-trough inequality is **still open, listed**
(``atten_off_rule``).
