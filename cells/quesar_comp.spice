.subckt quesar_comp INP INN CLKC OUTP OUTN VDD VSS

* TAIL AND INPUT PAIR
XMT tail CLKC VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; triode, about 63 uA per side at tt with the pair at gm/ID 14
XM1 x1 INP tail VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u ; 8 um2 each, twice the area that gave 3.68 mV offset sigma
XM2 x2 INN tail VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* REGENERATION
XM3 y1 y2 x1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum L: regeneration speed
XM4 y2 y1 x2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 y1 y2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 y2 y1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET
XR1 y1 CLKC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XR2 y2 CLKC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XR3 x1 CLKC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 99 % of VDD 2.6 ns after CLKC falls at ss_cold
XR4 x2 CLKC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* INTEGRATION CAPACITORS
XCX1 x1 VSS cap_cmim w=7.5u l=7.5u ; 86 fF: noise estimate under 250 uV at ff_hot
XCX2 x2 VSS cap_cmim w=7.5u l=7.5u

* OUTPUT BUFFERS
* Inverters keep the SR latch off the regeneration nodes. Driven directly, the latch loads them
* according to the decision it holds, which gave the comparator hysteresis.
XIA1 s1 y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIA2 s1 y1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIB1 s2 y2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIB2 s2 y2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT SR LATCH
XNA1 OUTN s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA2 OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPA1 pa s1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series pair: rising edge into 10 fF
XPA2 OUTN OUTP pa VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNB1 OUTP s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB2 OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPB1 pb s2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPB2 OUTP OUTN pb VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* WIRE LOADS
CWX1 x1 VSS 2f
CWX2 x2 VSS 2f
CWY1 y1 VSS 2f
CWY2 y2 VSS 2f
CWT tail VSS 1f
.ends quesar_comp
