drv_block: the drawn control driver alone, its static levels and tail margin
* The row of the drawn block's own configuration (signoff/ctl_driver.toml): the
* extracted driver, with the wiring it carries, holds its low level VL inside the
* window of ORCA-KEYER architecture, Blocks (ctl_driver) and its tail saturated.
* Load as the macro (top/orca_keyer.spice): X and XI joined (net DRVX); the real
* attenuator (cells/atten.spice) on VC and VS, its RFIN through 75 ohm and 10 pF to
* ground, RFO 100 ohm to VRF; the macro's wire loads CwVC 15 fF, CwVS 10 fF, CwNB 20 fF.
* Host: VDD at {vdd}; NBIAS an ideal 100 uA from VDD into the bench's own 4u/0.5u
* diode (the project's bias convention); CTLP/CTLN static host levels (0 / 0.62 V)
* behind 50 ohm each.
* Three .op points: rest (CTLP low), mid transition, on (CTLP high). VL is VS's low
* level on and VC's at rest; vl_pct_vdd is the higher of the two over VDD, vl_lo_mv
* the lower. The tail margin is V(T) - Vdsat of a bench copy of one tail unit (72u/0.6u
* ng=4) whose gate and drain are held by ideal controlled sources at the cell's G and
* T (extraction renumbers and merges the cell's devices: no probe of them survives it);
* the least over the three states.
.include cells/atten.spice
.param lo=0 hi=0.62
.csparam swing={hi-lo}
VDD vdd 0 {vdd}
IREF vdd nb 100u
XMR nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VP cp 0 DC {lo}
RP cp ctlp 50
VN cn 0 DC {hi}
RN cn ctln 50
XD ctlp ctln vc vs nb vdd 0 drvx drvx ctl_driver
ETG tpg 0 xd.g 0 1
ETD tpd 0 xd.t 0 1
XTP tpd tpg 0 0 sg13_lv_nmos w=72u l=0.6u ng=4 as=24.48p ad=24.48p ps=146.7u pd=146.7u
XA rfin rfo vc vs vrf vdd 0 attlc attlc atten
RS rfsrc rfin 75
CS rfsrc 0 10p
RO rfo vrf 100
CwVC vc 0 15f
CwVS vs 0 10f
CwNB nb 0 20f
.control
* each .op makes a new plot: figures are carried between them as strings
op
let vlc = v(vc)
let mg = v(xd.t) - @n.xtp.nsg13_lv_nmos[vdss]
set s_vlc = "$&vlc"
set s_mgr = "$&mg"
let sw = swing
alter VP dc = $&sw
alter VN dc = 0
op
let vl = v(vs)
let mg = v(xd.t) - @n.xtp.nsg13_lv_nmos[vdss]
set s_vl = "$&vl"
set s_mgo = "$&mg"
let hs = swing/2
alter VP dc = $&hs
alter VN dc = $&hs
op
let mg = v(xd.t) - @n.xtp.nsg13_lv_nmos[vdss]
let mgr = $s_mgr
let mgo = $s_mgo
if mgr < mg
  let mg = mgr
end
if mgo < mg
  let mg = mgo
end
let vl = $s_vl
let vlc = $s_vlc
let vdv = v(vdd)
let vhi = vl
if vlc > vhi
  let vhi = vlc
end
let vlo = vl
if vlc < vlo
  let vlo = vlc
end
let vl_pct_vdd = 100*vhi/vdv
let vl_mv = 1000*vl
let vl_c_mv = 1000*vlc
let vl_lo_mv = 1000*vlo
let tail_margin_mv = 1000*mg
echo "vl_pct_vdd = $&vl_pct_vdd"
echo "vl_mv = $&vl_mv"
echo "vl_c_mv = $&vl_c_mv"
echo "vl_lo_mv = $&vl_lo_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
