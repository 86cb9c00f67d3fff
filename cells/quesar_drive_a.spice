* A plate driver: rests at VDEC and falls to VSS when IN is set. The PMOS sits in an n-well tied
* to VDEC, so a gate at VDD keeps it off without a level shifter.
* The pull-down is a stack of two, and the PMOS is 2.5 times one of them wide, so the plate sees
* about the same resistance on either rail (PMOS at 0.8 V of gate drive against NMOS at VDD).
* Unequal drive on the two top plates turns the comparator's kickback into an offset that
* follows the DAC state. The stack also keeps the idle pull-down's leakage off VDEC.
.subckt quesar_drive_a IN OUT VDEC VSS wn=0.3u wp=0.75u
XMN1 OUT IN mid VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMN2 mid IN VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP OUT IN VDEC VDEC sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends quesar_drive_a
