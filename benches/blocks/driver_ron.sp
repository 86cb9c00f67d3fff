quesar plate driver on-resistance: NMOS to VSS at VDD gate drive, PMOS to VDEC at VDEC gate drive

* SUPPLIES
VDD VDD 0 {vdd}
VDEC VDEC 0 {vref}

* NMOS pull-down, plate 20 mV above VSS
VN DN 0 20m
XMN DN VDD 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS pull-up from VDEC, plate 20 mV below VDEC
VP DP 0 {vref-0.02}
XMP DP 0 VDEC VDEC sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
op
let ron_n = 0.02 / abs(i(VN))
let ron_p = 0.02 / abs(i(VP))
let ratio = ron_p / ron_n
echo "ron_n_ohm_um = $&ron_n"
echo "ron_p_ohm_um = $&ron_p"
echo "pmos_width_ratio = $&ratio"
.endc
.end
