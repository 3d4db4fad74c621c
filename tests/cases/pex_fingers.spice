* three-finger nmos and a two-finger pmos as Magic writes them, a resistor and a cap
.subckt blk A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 B G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X4 B G VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2.5u w=2u l=0.13u pre_layout=0
X5 VDD G B VDD sg13_lv_pmos ad=0.3p pd=2.5u as=0.2p ps=1.5u w=2u l=0.13u pre_layout=0
X6 A B VSS rppd l=6.755u w=0.5u b=4 ps=0.18u
X7 A VSS cap_cmim l=4.65u w=4.65u
Cw0 A VSS 1.2e-16
.ends blk
