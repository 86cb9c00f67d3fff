* B plate driver: rests at VSS and rises to VDEC when IN is set. The first inverter runs from VDD,
* so the reservoir supplies only the plate and the output stage.
.subckt quesar_drive_b IN OUT VDD VDEC VSS wn=0.3u wp=0.6u
XMN1 INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 INB IN VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN OUT INB VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP OUT INB VDEC VDEC sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
CINB INB VSS 0.3f
.ends quesar_drive_b
