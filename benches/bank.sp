* bank: the trim bank alone, its differential capacitance at each of the 16 codes
* (ORCA-KEYER architecture, Blocks, trim_bank: binary steps of about 2% of the tank).
* The row of the drawn block's own configuration (signoff/trim_bank.toml): the
* extracted bank, with the wiring it carries, must stay binary.
* Host: VDD at {vdd}; LP and LN at VDD (the tank inductor's centre tap) with a
* differential 4 GHz .ac drive of +-0.5 V; TRIM0..3 at 0 / {vdd} through 1 kohm.
* Per code: C = Im(I(LP))/(2 pi f x 1 V), the capacitance seen between LP and LN.
* Printed: lsb_ff (mean step over 15 codes), dnl_max_lsb (largest |step - mean step|
* in mean steps), monotonic (1 if C rises at every code), c0_ff and c15_ff.
.param b0=0 b1=0 b2=0 b3=0
VDD vdd 0 dc {vdd}
VP lp vdd dc 0 ac 0.5
VN ln vdd dc 0 ac 0.5 180
Vs0 s0 0 dc {b0*vdd}
Vs1 s1 0 dc {b1*vdd}
Vs2 s2 0 dc {b2*vdd}
Vs3 s3 0 dc {b3*vdd}
Rs0 s0 t0 1k
Rs1 s1 t1 1k
Rs2 s2 t2 1k
Rs3 s3 t3 1k
XDUT lp ln t0 t1 t2 t3 vdd 0 trim_bank
.control
let cv = vector(16)
let code = 0
while code < 16
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  reset
  ac lin 1 4e9 4e9
  let cv[code] = -imag(i(VP))/(2*3.14159265*4e9)
  destroy all
  let code = code + 1
end
let lsb = (cv[15] - cv[0])/15
let dnl = 0
let mono = 1
let k = 0
while k < 15
  let st = cv[k+1] - cv[k]
  if st le 0
    let mono = 0
  end
  let e = abs(st - lsb)/lsb
  if e gt dnl
    let dnl = e
  end
  let k = k + 1
end
let lsb_ff = lsb*1e15
let c0_ff = cv[0]*1e15
let c15_ff = cv[15]*1e15
echo "lsb_ff = $&lsb_ff"
echo "dnl_max_lsb = $&dnl"
echo "monotonic = $&mono"
echo "c0_ff = $&c0_ff"
echo "c15_ff = $&c15_ff"
.endc
.end
