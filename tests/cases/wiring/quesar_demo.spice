.subckt quesar_demo VDD VSS a b
XM0 b a VSS VSS sg13_lv_nmos w=1u l=0.13u
CWA a VSS 1f
.ends
