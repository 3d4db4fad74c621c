* core: osc_core alone (extracted from its layout in signoff/osc_core.toml) against a
* fixed lumped tank: its small-signal loop gain at the tank's resonance. The row of
* the drawn core's own configuration; the oscillator rows with the real trim bank,
* buffer and attenuator are the osc bench's, in the macro's configuration.
* ORCA-KEYER architecture, Blocks, osc_core (loop gain at least 3).
*
* Tank: the off-core inductor (top/offcore.spice, ltank: 2 x 1.5 nH, Q = 10 at 4 GHz,
* centre tap to VDD) and, on each side to VSS, a fixed C and R that stand for what the
* macro hangs on LP and LN at code 15 (the lowest carrier and the lowest loop gain):
* the trim bank with every bit on, the buffer's input on LP or its dummy on LN, and
* the macro's LP/LN wire. Values from the osc bench's circuit without the core and the
* inductor, at code 15, keyer at rest, tt, schematic (.ac, 3.71 GHz, a scratch run):
* 289.5 fF and 107 uS between LP and LN, i.e. 579 fF and 4.67 kohm a side. They are
* fixed over the corners; the core's own capacitance and gm move with them.
* Ports as in the macro (top/orca_keyer.spice): LP, LN on the tank; IREF 100 uA from
* the host, from VDD; NBIAS loaded by the other blocks' mirror inputs, one 4u/0.5u
* NMOS in the buffer and one in the control driver (their drains here at VDD), and the
* macro's 20 fF of bias line; VSS ground.
*
* Measurement (the same as the osc bench's, whose header gives the equations): the
* pair's gm from two .ac runs at 1 kHz at the .op through the terminal voltages of
* the core (LP, LN, the labelled TAIL) and its currents (0 V sources VMP, VMN between
* the tank and the core); then a differential 1 A .ac current (Idr) into LP-LN,
* 2.5 to 5 GHz, finds the small-signal resonance f0 where Im Ydiff = 0 (Ydiff the
* admittance of the whole tank, core included, between LP and LN), and
* loopgain = gm / (gm + 2 Re Ydiff(f0)): gm over all losses of the half circuit
* (inductor, the lumped load, the pair's gds).
* Printed: loopgain, f0_ghz, gm_ms, gds_ms, gneg_ms (the core's net negative
* conductance between LP and LN, (gm - gds)/2).
.include top/offcore.spice

Vdd VDD 0 dc {vdd}
Vtank VDDT 0 dc {vdd}
Iref VDD IREF dc 100u ac 0
XL LP LN VDDT ltank
VMP LP LPC dc 0 ac 0
VMN LN LNC dc 0 ac 0
XO LPC LNC IREF NBIAS 0 osc_core
* the macro's load on LP and LN at code 15 (header)
CLP LP 0 579f
RLP LP 0 4.67k
CLN LN 0 579f
RLN LN 0 4.67k
* NBIAS: the buffer's and the control driver's mirror inputs, the bias line
XMB1 VDD NBIAS 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 VDD NBIAS 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
CwNB NBIAS 0 20f
Idr LN LP dc 0 ac 1

.control
set errs = 0
let gq = vector(8)
let res = vector(4)
save v(lp) v(ln) v(lpc) v(lnc) v(xo.tail) i(vmp) i(vmn)
* gm of the pair through nodes and source currents (osc bench header)
alter @idr[acmag] = 0
alter @vmp[acmag] = 1
ac lin 1 1k 1k
let gq[0] = real(v(lpc))
let gq[1] = real(v(lnc))
let gq[2] = real(v(xo.tail))
let gq[3] = real(i(vmp))
let gq[4] = real(i(vmn))
alter @vmp[acmag] = 0
alter @iref[acmag] = 1u
ac lin 1 1k 1k
let gq[5] = real(v(lpc)) + real(v(lnc))
let gq[6] = real(v(xo.tail))
let gq[7] = real(i(vmp)) + real(i(vmn))
alter @iref[acmag] = 0
alter @idr[acmag] = 1
let gneg = (gq[4] - gq[3])/(gq[0] - gq[1])
let sa = gq[3] + gq[4]
let ca = gq[0] + gq[1]
let gsum = (sa*gq[6] - gq[7]*gq[2])/(ca*gq[6] - gq[5]*gq[2])
let res[0] = (gsum + gneg)/2
let res[1] = (gsum - gneg)/2
let res[2] = gneg/2
* the resonance of the whole tank, then its admittance there
ac lin 501 2.5e9 5e9
let imy = imag(1/(v(lp) - v(ln)))
let f0 = -1
meas ac f0 when imy=0 cross=1 > /dev/null
if f0 > 0
  let res[3] = f0
  ac lin 1 $&f0 $&f0
  let ydr = real(1/(v(lp) - v(ln)))
  let loopgain = res[0]/(res[0] + 2*ydr)
  let f0_ghz = res[3]/1e9
  let gm_ms = res[0]*1e3
  let gds_ms = res[1]*1e3
  let gneg_ms = res[2]*1e3
  echo "loopgain = $&loopgain"
  echo "f0_ghz = $&f0_ghz"
  echo "gm_ms = $&gm_ms"
  echo "gds_ms = $&gds_ms"
  echo "gneg_ms = $&gneg_ms"
else
  echo "core: ERROR: no resonance between 2.5 and 5 GHz"
end
.endc
.end
