* B plate driver: rests at VSS and rises to VDEC when IN is set. The first inverter runs from VDD,
* so the reservoir supplies only the plate and the output stage. The output stage has the same
* stack and ratio as the A driver, so both plate drivers show the comparator the same resistance.
.subckt quesar_drive_b IN OUT VDD VDEC VSS wn=0.3u wp=0.75u
XMI1 INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the output stage, at most 4.5 um of gate
XMI2 INB IN VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN1 OUT INB mid VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMN2 mid INB VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP OUT INB VDEC VDEC sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
CINB INB VSS 0.3f
.ends quesar_drive_b
