* ORCA-KEYER off-core lumped models: tank inductor and output L-match.
* These are bench-library models of parts outside the drawn core (the kit has no
* inductor model). Each inductor is an ideal L with the series R that gives its
* stated Q at 4.00 GHz; each capacitor an ideal C with the series R for its Q.

* Tank inductor: 3.0 nH differential as two uncoupled 1.5 nH halves, centre tap
* to VDD. Q = 10 at 4 GHz: R = 2*pi*4e9*1.5e-9/10 = 3.77 ohm per half.
.subckt ltank LP LN VDD
L1 VDD n1 1.5n
R1 n1 LP 3.77
L2 VDD n2 1.5n
R2 n2 LN 3.77
.ends ltank

* Output L-match, high-pass: the RF path sits at Vrf > 0 DC (made inside the
* attenuator and brought out on VRF), so the shunt element is an inductor from
* RFO to VRF and the series element a capacitor to the 50 ohm port.
* Values set by the design (see the datasheet); Q as stated beside each.
*   lsh: shunt inductor, Q = 10 at 4 GHz: R = 2*pi*4e9*lsh/10
*   cse: series capacitor, Q = 50 at 4 GHz: R = 1/(2*pi*4e9*cse*50)
.subckt lmatch RFO VRF PORT lsh=3.0n cse=1.2p
L1 RFO n1 {lsh}
R1 n1 VRF {2*3.14159265*4e9*lsh/10}
C1 RFO n2 {cse}
R2 n2 PORT {1/(2*3.14159265*4e9*cse*50)}
.ends lmatch
