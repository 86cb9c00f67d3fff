* UNIT GROUPS
.subckt quesar_cdac_unit2 TOP BOT
XC0 TOP BOT cap_cmim w=1.14u l=1.15u
XC1 TOP BOT cap_cmim w=1.14u l=1.15u
.ends quesar_cdac_unit2

.subckt quesar_cdac_unit8 TOP BOT
XU0 TOP BOT quesar_cdac_unit2
XU1 TOP BOT quesar_cdac_unit2
XU2 TOP BOT quesar_cdac_unit2
XU3 TOP BOT quesar_cdac_unit2
.ends quesar_cdac_unit8

* DAC
.subckt quesar_cdac TOP VDEC VDD VSS TRK TRKB DA7 DA6 DA5 DA4 DA3 DA2 DA1 DA0 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 DM1 DM0

* unit capacitor Cu: smallest legal cap_cmim, 1.14u x 1.15u (about 2.15 fF with its edge)
* every element is built from whole units so that edge capacitance scales with the code
XCA7A TOP PA7 quesar_cdac_unit8
XCA7B TOP PA7 quesar_cdac_unit8
XCA7C TOP PA7 quesar_cdac_unit8
XCA7D TOP PA7 quesar_cdac_unit8
XCA7E TOP PA7 quesar_cdac_unit8
XCA7F TOP PA7 quesar_cdac_unit8
XCA7G TOP PA7 quesar_cdac_unit8
XCA7H TOP PA7 quesar_cdac_unit8
XCB7A TOP PB7 quesar_cdac_unit8
XCB7B TOP PB7 quesar_cdac_unit8
XCB7C TOP PB7 quesar_cdac_unit8
XCB7D TOP PB7 quesar_cdac_unit8
XCB7E TOP PB7 quesar_cdac_unit8
XCB7F TOP PB7 quesar_cdac_unit8
XCB7G TOP PB7 quesar_cdac_unit8
XCB7H TOP PB7 quesar_cdac_unit8
XCA6A TOP PA6 quesar_cdac_unit8
XCA6B TOP PA6 quesar_cdac_unit8
XCA6C TOP PA6 quesar_cdac_unit8
XCA6D TOP PA6 quesar_cdac_unit8
XCB6A TOP PB6 quesar_cdac_unit8
XCB6B TOP PB6 quesar_cdac_unit8
XCB6C TOP PB6 quesar_cdac_unit8
XCB6D TOP PB6 quesar_cdac_unit8
XCA5A TOP PA5 quesar_cdac_unit8
XCA5B TOP PA5 quesar_cdac_unit8
XCB5A TOP PB5 quesar_cdac_unit8
XCB5B TOP PB5 quesar_cdac_unit8
XCA4 TOP PA4 quesar_cdac_unit8
XCB4 TOP PB4 quesar_cdac_unit8
XCA3A TOP PA3 quesar_cdac_unit2
XCA3B TOP PA3 quesar_cdac_unit2
XCB3A TOP PB3 quesar_cdac_unit2
XCB3B TOP PB3 quesar_cdac_unit2
XCA2 TOP PA2 quesar_cdac_unit2
XCB2 TOP PB2 quesar_cdac_unit2
XCA1 TOP PA1 cap_cmim w=1.14u l=1.15u
XCB1 TOP PB1 cap_cmim w=1.14u l=1.15u
XCA0 TOP PA0 cap_cmim w=1.14u l=1.15u
XCB0 TOP PB0 cap_cmim w=1.14u l=1.15u

* monotonic steps: 1 Cu, and Cu/2 as two units in series
XCM1 TOP PM1 cap_cmim w=1.14u l=1.15u
XCM0T TOP MM0 cap_cmim w=1.14u l=1.15u
XCM0B MM0 PM0 cap_cmim w=1.14u l=1.15u
* The series midpoint is set to VDEC while tracking, so its charge is defined every frame. It
* falls by half the plate swing when DM0 is set, and from VSS it would forward-bias the switch's
* junction and lose the step.
XMM0 MM0 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bottom plate drivers
* 64 Cu plate: 1.9 kohm at ss_cold, settles to 0.1 mV in 3 ns
XDA7 DA7 PA7 VDEC VSS quesar_drive_a wn=1.0u wp=2.5u
XDB7 DB7 PB7 VDD VDEC VSS quesar_drive_b wn=1.0u wp=2.5u
XDA6 DA6 PA6 VDEC VSS quesar_drive_a wn=0.5u wp=1.25u
XDB6 DB6 PB6 VDD VDEC VSS quesar_drive_b wn=0.5u wp=1.25u
* 16 Cu and below: smallest drivers of the same ratio
XDA5 DA5 PA5 VDEC VSS quesar_drive_a wn=0.3u wp=0.75u
XDB5 DB5 PB5 VDD VDEC VSS quesar_drive_b wn=0.3u wp=0.75u
XDA4 DA4 PA4 VDEC VSS quesar_drive_a wn=0.3u wp=0.75u
XDB4 DB4 PB4 VDD VDEC VSS quesar_drive_b wn=0.3u wp=0.75u
XDA3 DA3 PA3 VDEC VSS quesar_drive_a wn=0.3u wp=0.75u
XDB3 DB3 PB3 VDD VDEC VSS quesar_drive_b wn=0.3u wp=0.75u
XDA2 DA2 PA2 VDEC VSS quesar_drive_a wn=0.3u wp=0.75u
XDB2 DB2 PB2 VDD VDEC VSS quesar_drive_b wn=0.3u wp=0.75u
XDA1 DA1 PA1 VDEC VSS quesar_drive_a wn=0.3u wp=0.75u
XDB1 DB1 PB1 VDD VDEC VSS quesar_drive_b wn=0.3u wp=0.75u
XDA0 DA0 PA0 VDEC VSS quesar_drive_a wn=0.3u wp=0.75u
XDB0 DB0 PB0 VDD VDEC VSS quesar_drive_b wn=0.3u wp=0.75u
XDM1 DM1 PM1 VDEC VSS quesar_drive_a wn=0.3u wp=0.75u
XDM0 DM0 PM0 VDEC VSS quesar_drive_a wn=0.3u wp=0.75u

* wire loads
* top plate: the array's top-plate mesh and the run to the comparator
CWTOP TOP VSS 18f
* bottom plates: about 2% of each capacitor to substrate plus a short run to the driver
CWA7 PA7 VSS 3.2f
CWB7 PB7 VSS 3.2f
CWA6 PA6 VSS 1.7f
CWB6 PB6 VSS 1.7f
CWA5 PA5 VSS 1.0f
CWB5 PB5 VSS 1.0f
CWA4 PA4 VSS 0.6f
CWB4 PB4 VSS 0.6f
CWA3 PA3 VSS 0.5f
CWB3 PB3 VSS 0.5f
CWA2 PA2 VSS 0.4f
CWB2 PB2 VSS 0.4f
CWA1 PA1 VSS 0.35f
CWB1 PB1 VSS 0.35f
CWA0 PA0 VSS 0.35f
CWB0 PB0 VSS 0.35f
CWM1 PM1 VSS 0.35f
CWM0 PM0 VSS 0.35f
CWMM0 MM0 VSS 0.2f
.ends quesar_cdac
