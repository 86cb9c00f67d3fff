* A plate driver: rests at VDEC and falls to VSS when IN is set. The PMOS sits in an n-well tied
* to VDEC, so a gate at VDD keeps it off without a level shifter.
.subckt quesar_drive_a IN OUT VDEC VSS wn=0.3u wp=0.6u
XMN OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP OUT IN VDEC VDEC sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends quesar_drive_a
