sg13_lv_nmos gm/ID sweep, W = 2 um, VDS = 0.6 V, five lengths
.option method=gear reltol=1e-4

* the gate sweeps from 0 to the corner's supply
VG g 0 {vdd}
VD d 0 0.6

* one finger each, 0.34 um of diffusion on either side
XM0 d g 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1 d g 0 0 sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 d g 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 d g 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 d g 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save @n.xm0.nsg13_lv_nmos[ids] @n.xm0.nsg13_lv_nmos[gm] @n.xm0.nsg13_lv_nmos[gds] @n.xm0.nsg13_lv_nmos[cgg]
+ @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[cgg]
+ @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[cgg]
+ @n.xm3.nsg13_lv_nmos[ids] @n.xm3.nsg13_lv_nmos[gm] @n.xm3.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[cgg]
+ @n.xm4.nsg13_lv_nmos[ids] @n.xm4.nsg13_lv_nmos[gm] @n.xm4.nsg13_lv_nmos[gds] @n.xm4.nsg13_lv_nmos[cgg]
let gate = @vg[dc]
dc VG 0 $&gate 0.005
wrdata gmid.txt @n.xm0.nsg13_lv_nmos[ids] @n.xm0.nsg13_lv_nmos[gm] @n.xm0.nsg13_lv_nmos[gds] @n.xm0.nsg13_lv_nmos[cgg]
+ @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[cgg]
+ @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[cgg]
+ @n.xm3.nsg13_lv_nmos[ids] @n.xm3.nsg13_lv_nmos[gm] @n.xm3.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[cgg]
+ @n.xm4.nsg13_lv_nmos[ids] @n.xm4.nsg13_lv_nmos[gm] @n.xm4.nsg13_lv_nmos[gds] @n.xm4.nsg13_lv_nmos[cgg]

* drain current of the shortest device at full gate drive
let shortest = @n.xm0.nsg13_lv_nmos[ids]
let ion_ua = abs(shortest[length(shortest) - 1]) * 1e6
print ion_ua
.endc
.end
