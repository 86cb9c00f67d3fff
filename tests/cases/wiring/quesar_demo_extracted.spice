* quesar_demo, extracted by Magic
.subckt quesar_demo VDD VSS a b
X0 b a VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 a VSS 2e-15
Cw1 a b 0.5e-15
Cw2 b VDD 1.5f
Cw3 VDD VSS 9e-15
.ends
