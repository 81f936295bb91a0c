* two-level netlist for the layout's netlist reader
.param w_a=4u ng_a=2 l_a=0.13u
.param w_b={2*w_a}

.subckt leaf IN OUT VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w={w_a/ng_a} l={l_a} ng=1
XR1 IN OUT VSS rppd w=0.5u l=10u
.ends leaf

.subckt top A B VSS
XL1 A MID VSS leaf
XL2 MID B VSS leaf
XC1 A
+ B cap_cmim w=20u l=20u
XM9 B A 0 VSS sg13_lv_pmos w={w_b} l=1u ng={ng_a*2}
.ends top
