.subckt quesar_cdec VDEC VSS
* 12 pF in two of the largest legal cap_cmim (63.2 um square, 6.0 pF each)
XC0 VDEC VSS cap_cmim w=63.2u l=63.2u
XC1 VDEC VSS cap_cmim w=63.2u l=63.2u
* bottom plates and the strap to the DAC drivers
CW VDEC VSS 25f
.ends quesar_cdec
