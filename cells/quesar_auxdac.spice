.subckt quesar_auxdac TOP VDEC VDD VSS TRK TRKB AUXA5 AUXA4 AUXA3 AUXA2 AUXA1 AUXA0 AUXB5 AUXB4 AUXB3 AUXB2 AUXB1 AUXB0

* Each value is an attenuator: Cu from the top plate to a middle node, 2 Cu from the middle
* node to the driven plate, and a shunt to VSS that sets the coupling Cu*2Cu/(3Cu + shunt).
* While tracking, the middle node is set to the rest level of its plate (VDEC for A halves, VSS
* for B halves), so that it moves towards mid-rail when the plate switches and no junction
* on it is forward-biased. Each coupling is the midpoint of the model's ideal weights over the
* three corners (model bench, CI run of 2026-12-24), so its worst corner is off by at most 0.032 Cu;
* tools/aux_weights.py sizes the shunts from that run.

* value 0: step 2, b2 = b1, 0.197 Cu, with the binary step
XCA0T TOP MA0 cap_cmim w=1.14u l=1.15u
XCA0B0 MA0 PA0 cap_cmim w=1.14u l=1.15u
XCA0B1 MA0 PA0 cap_cmim w=1.14u l=1.15u
XCA0S MA0 VSS cap_cmim w=3.130u l=3.130u
XMRA0 MA0 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA0 AUXA0 PA0 VDEC VSS quesar_drive_a
CWMA0 MA0 VSS 0.2f
CWPA0 PA0 VSS 0.3f
XCB0T TOP MB0 cap_cmim w=1.14u l=1.15u
XCB0B0 MB0 PB0 cap_cmim w=1.14u l=1.15u
XCB0B1 MB0 PB0 cap_cmim w=1.14u l=1.15u
XCB0S MB0 VSS cap_cmim w=3.130u l=3.130u
XMRB0 MB0 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB0 AUXB0 PB0 VDD VDEC VSS quesar_drive_b
CWMB0 MB0 VSS 0.2f
CWPB0 PB0 VSS 0.3f

* value 1: step 2, b2 != b1, 0.261 Cu, against the binary step
XCA1T TOP MA1 cap_cmim w=1.14u l=1.15u
XCA1B0 MA1 PA1 cap_cmim w=1.14u l=1.15u
XCA1B1 MA1 PA1 cap_cmim w=1.14u l=1.15u
XCA1S MA1 VSS cap_cmim w=2.510u l=2.510u
XMRA1 MA1 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA1 AUXA1 PA1 VDEC VSS quesar_drive_a
CWMA1 MA1 VSS 0.2f
CWPA1 PA1 VSS 0.3f
XCB1T TOP MB1 cap_cmim w=1.14u l=1.15u
XCB1B0 MB1 PB1 cap_cmim w=1.14u l=1.15u
XCB1B1 MB1 PB1 cap_cmim w=1.14u l=1.15u
XCB1S MB1 VSS cap_cmim w=2.510u l=2.510u
XMRB1 MB1 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB1 AUXB1 PB1 VDD VDEC VSS quesar_drive_b
CWMB1 MB1 VSS 0.2f
CWPB1 PB1 VSS 0.3f

* value 2: step 3, b2 = b1, b3 = b2, 0.134 Cu, with the binary step
XCA2T TOP MA2 cap_cmim w=1.14u l=1.15u
XCA2B0 MA2 PA2 cap_cmim w=1.14u l=1.15u
XCA2B1 MA2 PA2 cap_cmim w=1.14u l=1.15u
XCA2S MA2 VSS cap_cmim w=4.075u l=4.075u
XMRA2 MA2 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA2 AUXA2 PA2 VDEC VSS quesar_drive_a
CWMA2 MA2 VSS 0.2f
CWPA2 PA2 VSS 0.3f
XCB2T TOP MB2 cap_cmim w=1.14u l=1.15u
XCB2B0 MB2 PB2 cap_cmim w=1.14u l=1.15u
XCB2B1 MB2 PB2 cap_cmim w=1.14u l=1.15u
XCB2S MB2 VSS cap_cmim w=4.075u l=4.075u
XMRB2 MB2 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB2 AUXB2 PB2 VDD VDEC VSS quesar_drive_b
CWMB2 MB2 VSS 0.2f
CWPB2 PB2 VSS 0.3f

* value 3: step 3, b2 = b1, b3 != b2, 0.400 Cu, against the binary step
XCA3T TOP MA3 cap_cmim w=1.14u l=1.15u
XCA3B0 MA3 PA3 cap_cmim w=1.14u l=1.15u
XCA3B1 MA3 PA3 cap_cmim w=1.14u l=1.15u
XCA3S MA3 VSS cap_cmim w=1.600u l=1.600u
XMRA3 MA3 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA3 AUXA3 PA3 VDEC VSS quesar_drive_a
CWMA3 MA3 VSS 0.2f
CWPA3 PA3 VSS 0.3f
XCB3T TOP MB3 cap_cmim w=1.14u l=1.15u
XCB3B0 MB3 PB3 cap_cmim w=1.14u l=1.15u
XCB3B1 MB3 PB3 cap_cmim w=1.14u l=1.15u
XCB3S MB3 VSS cap_cmim w=1.600u l=1.600u
XMRB3 MB3 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB3 AUXB3 PB3 VDD VDEC VSS quesar_drive_b
CWMB3 MB3 VSS 0.2f
CWPB3 PB3 VSS 0.3f

* value 4: step 3, b2 != b1, b3 = b2, 0.067 Cu, with the binary step
XCA4T TOP MA4 cap_cmim w=1.14u l=1.15u
XCA4B0 MA4 PA4 cap_cmim w=1.14u l=1.15u
XCA4B1 MA4 PA4 cap_cmim w=1.14u l=1.15u
XCA4S MA4 VSS cap_cmim w=6.165u l=6.165u
XMRA4 MA4 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA4 AUXA4 PA4 VDEC VSS quesar_drive_a
CWMA4 MA4 VSS 0.2f
CWPA4 PA4 VSS 0.3f
XCB4T TOP MB4 cap_cmim w=1.14u l=1.15u
XCB4B0 MB4 PB4 cap_cmim w=1.14u l=1.15u
XCB4B1 MB4 PB4 cap_cmim w=1.14u l=1.15u
XCB4S MB4 VSS cap_cmim w=6.165u l=6.165u
XMRB4 MB4 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB4 AUXB4 PB4 VDD VDEC VSS quesar_drive_b
CWMB4 MB4 VSS 0.2f
CWPB4 PB4 VSS 0.3f

* value 5: step 3, b2 != b1, b3 != b2, 0.245 Cu, with the binary step
XCA5T TOP MA5 cap_cmim w=1.14u l=1.15u
XCA5B0 MA5 PA5 cap_cmim w=1.14u l=1.15u
XCA5B1 MA5 PA5 cap_cmim w=1.14u l=1.15u
XCA5S MA5 VSS cap_cmim w=2.640u l=2.640u
XMRA5 MA5 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA5 AUXA5 PA5 VDEC VSS quesar_drive_a
CWMA5 MA5 VSS 0.2f
CWPA5 PA5 VSS 0.3f
XCB5T TOP MB5 cap_cmim w=1.14u l=1.15u
XCB5B0 MB5 PB5 cap_cmim w=1.14u l=1.15u
XCB5B1 MB5 PB5 cap_cmim w=1.14u l=1.15u
XCB5S MB5 VSS cap_cmim w=2.640u l=2.640u
XMRB5 MB5 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB5 AUXB5 PB5 VDD VDEC VSS quesar_drive_b
CWMB5 MB5 VSS 0.2f
CWPB5 PB5 VSS 0.3f

* top-plate run through the auxiliary array
CWTOP TOP VSS 4f
.ends quesar_auxdac
