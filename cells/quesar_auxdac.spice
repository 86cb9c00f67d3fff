.subckt quesar_auxdac TOP VDEC VDD VSS TRK TRKB AUXA12 AUXA11 AUXA10 AUXA9 AUXA8 AUXA7 AUXA6 AUXA5 AUXA4 AUXA3 AUXA2 AUXA1 AUXA0
+ AUXB12 AUXB11 AUXB10 AUXB9 AUXB8 AUXB7 AUXB6 AUXB5 AUXB4 AUXB3 AUXB2 AUXB1 AUXB0

* Each value is an attenuator: Cu from the top plate to a middle node, 2 Cu from the middle
* node to the driven plate, and a shunt to VSS that sets the coupling Cu*2Cu/(3Cu + shunt).
* While tracking, the middle node is set to the rest level of its plate (VDEC for A halves, VSS
* for B halves), so that it moves towards mid-rail when the plate switches and no junction
* on it is forward-biased. Values 0 and 1 serve step 2, 2 to 5 step 3 and 6 to 12 step 4. Each
* coupling is the midpoint of the model's ideal weights over the three corners (model bench,
* signoff sim at each corner on 2026-12-24, 16:50 UTC), so its worst corner is off by at most
* 0.016 Cu; tools/aux_weights.py sizes the shunts from those runs.

* value 0: step 2, b2 = b1, 0.191 Cu, with the binary step
XCA0T TOP MA0 cap_cmim w=1.14u l=1.15u
XCA0B0 MA0 PA0 cap_cmim w=1.14u l=1.15u
XCA0B1 MA0 PA0 cap_cmim w=1.14u l=1.15u
XCA0S MA0 VSS cap_cmim w=3.200u l=3.200u
XMRA0 MA0 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA0 AUXA0 PA0 VDEC VSS quesar_drive_a
CWMA0 MA0 VSS 0.2f
CWPA0 PA0 VSS 0.3f
XCB0T TOP MB0 cap_cmim w=1.14u l=1.15u
XCB0B0 MB0 PB0 cap_cmim w=1.14u l=1.15u
XCB0B1 MB0 PB0 cap_cmim w=1.14u l=1.15u
XCB0S MB0 VSS cap_cmim w=3.200u l=3.200u
XMRB0 MB0 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB0 AUXB0 PB0 VDD VDEC VSS quesar_drive_b
CWMB0 MB0 VSS 0.2f
CWPB0 PB0 VSS 0.3f

* value 1: step 2, b2 != b1, 0.262 Cu, against the binary step
XCA1T TOP MA1 cap_cmim w=1.14u l=1.15u
XCA1B0 MA1 PA1 cap_cmim w=1.14u l=1.15u
XCA1B1 MA1 PA1 cap_cmim w=1.14u l=1.15u
XCA1S MA1 VSS cap_cmim w=2.500u l=2.500u
XMRA1 MA1 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA1 AUXA1 PA1 VDEC VSS quesar_drive_a
CWMA1 MA1 VSS 0.2f
CWPA1 PA1 VSS 0.3f
XCB1T TOP MB1 cap_cmim w=1.14u l=1.15u
XCB1B0 MB1 PB1 cap_cmim w=1.14u l=1.15u
XCB1B1 MB1 PB1 cap_cmim w=1.14u l=1.15u
XCB1S MB1 VSS cap_cmim w=2.500u l=2.500u
XMRB1 MB1 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB1 AUXB1 PB1 VDD VDEC VSS quesar_drive_b
CWMB1 MB1 VSS 0.2f
CWPB1 PB1 VSS 0.3f

* value 2: step 3, b2 = b1, b3 = b2, 0.127 Cu, with the binary step
XCA2T TOP MA2 cap_cmim w=1.14u l=1.15u
XCA2B0 MA2 PA2 cap_cmim w=1.14u l=1.15u
XCA2B1 MA2 PA2 cap_cmim w=1.14u l=1.15u
XCA2S MA2 VSS cap_cmim w=4.215u l=4.215u
XMRA2 MA2 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA2 AUXA2 PA2 VDEC VSS quesar_drive_a
CWMA2 MA2 VSS 0.2f
CWPA2 PA2 VSS 0.3f
XCB2T TOP MB2 cap_cmim w=1.14u l=1.15u
XCB2B0 MB2 PB2 cap_cmim w=1.14u l=1.15u
XCB2B1 MB2 PB2 cap_cmim w=1.14u l=1.15u
XCB2S MB2 VSS cap_cmim w=4.215u l=4.215u
XMRB2 MB2 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB2 AUXB2 PB2 VDD VDEC VSS quesar_drive_b
CWMB2 MB2 VSS 0.2f
CWPB2 PB2 VSS 0.3f

* value 3: step 3, b2 = b1, b3 != b2, 0.403 Cu, against the binary step
XCA3T TOP MA3 cap_cmim w=1.14u l=1.15u
XCA3B0 MA3 PA3 cap_cmim w=1.14u l=1.15u
XCA3B1 MA3 PA3 cap_cmim w=1.14u l=1.15u
XCA3S MA3 VSS cap_cmim w=1.580u l=1.580u
XMRA3 MA3 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA3 AUXA3 PA3 VDEC VSS quesar_drive_a
CWMA3 MA3 VSS 0.2f
CWPA3 PA3 VSS 0.3f
XCB3T TOP MB3 cap_cmim w=1.14u l=1.15u
XCB3B0 MB3 PB3 cap_cmim w=1.14u l=1.15u
XCB3B1 MB3 PB3 cap_cmim w=1.14u l=1.15u
XCB3S MB3 VSS cap_cmim w=1.580u l=1.580u
XMRB3 MB3 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB3 AUXB3 PB3 VDD VDEC VSS quesar_drive_b
CWMB3 MB3 VSS 0.2f
CWPB3 PB3 VSS 0.3f

* value 4: step 3, b2 != b1, b3 = b2, 0.067 Cu, with the binary step
XCA4T TOP MA4 cap_cmim w=1.14u l=1.15u
XCA4B0 MA4 PA4 cap_cmim w=1.14u l=1.15u
XCA4B1 MA4 PA4 cap_cmim w=1.14u l=1.15u
XCA4S MA4 VSS cap_cmim w=6.140u l=6.140u
XMRA4 MA4 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA4 AUXA4 PA4 VDEC VSS quesar_drive_a
CWMA4 MA4 VSS 0.2f
CWPA4 PA4 VSS 0.3f
XCB4T TOP MB4 cap_cmim w=1.14u l=1.15u
XCB4B0 MB4 PB4 cap_cmim w=1.14u l=1.15u
XCB4B1 MB4 PB4 cap_cmim w=1.14u l=1.15u
XCB4S MB4 VSS cap_cmim w=6.140u l=6.140u
XMRB4 MB4 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB4 AUXB4 PB4 VDD VDEC VSS quesar_drive_b
CWMB4 MB4 VSS 0.2f
CWPB4 PB4 VSS 0.3f

* value 5: step 3, b2 != b1, b3 != b2, 0.245 Cu, with the binary step
XCA5T TOP MA5 cap_cmim w=1.14u l=1.15u
XCA5B0 MA5 PA5 cap_cmim w=1.14u l=1.15u
XCA5B1 MA5 PA5 cap_cmim w=1.14u l=1.15u
XCA5S MA5 VSS cap_cmim w=2.645u l=2.645u
XMRA5 MA5 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA5 AUXA5 PA5 VDEC VSS quesar_drive_a
CWMA5 MA5 VSS 0.2f
CWPA5 PA5 VSS 0.3f
XCB5T TOP MB5 cap_cmim w=1.14u l=1.15u
XCB5B0 MB5 PB5 cap_cmim w=1.14u l=1.15u
XCB5B1 MB5 PB5 cap_cmim w=1.14u l=1.15u
XCB5S MB5 VSS cap_cmim w=2.645u l=2.645u
XMRB5 MB5 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB5 AUXB5 PB5 VDD VDEC VSS quesar_drive_b
CWMB5 MB5 VSS 0.2f
CWPB5 PB5 VSS 0.3f

* value 6: step 4, b2 = b1, b3 = b2, b4 = b3, 0.101 Cu, with the binary step
XCA6T TOP MA6 cap_cmim w=1.14u l=1.15u
XCA6B0 MA6 PA6 cap_cmim w=1.14u l=1.15u
XCA6B1 MA6 PA6 cap_cmim w=1.14u l=1.15u
XCA6S MA6 VSS cap_cmim w=4.840u l=4.840u
XMRA6 MA6 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA6 AUXA6 PA6 VDEC VSS quesar_drive_a
CWMA6 MA6 VSS 0.2f
CWPA6 PA6 VSS 0.3f
XCB6T TOP MB6 cap_cmim w=1.14u l=1.15u
XCB6B0 MB6 PB6 cap_cmim w=1.14u l=1.15u
XCB6B1 MB6 PB6 cap_cmim w=1.14u l=1.15u
XCB6S MB6 VSS cap_cmim w=4.840u l=4.840u
XMRB6 MB6 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB6 AUXB6 PB6 VDD VDEC VSS quesar_drive_b
CWMB6 MB6 VSS 0.2f
CWPB6 PB6 VSS 0.3f

* value 7: step 4, b2 = b1, b3 = b2, b4 != b3, 0.320 Cu, against the binary step
XCA7T TOP MA7 cap_cmim w=1.14u l=1.15u
XCA7B0 MA7 PA7 cap_cmim w=1.14u l=1.15u
XCA7B1 MA7 PA7 cap_cmim w=1.14u l=1.15u
XCA7S MA7 VSS cap_cmim w=2.075u l=2.075u
XMRA7 MA7 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA7 AUXA7 PA7 VDEC VSS quesar_drive_a
CWMA7 MA7 VSS 0.2f
CWPA7 PA7 VSS 0.3f
XCB7T TOP MB7 cap_cmim w=1.14u l=1.15u
XCB7B0 MB7 PB7 cap_cmim w=1.14u l=1.15u
XCB7B1 MB7 PB7 cap_cmim w=1.14u l=1.15u
XCB7S MB7 VSS cap_cmim w=2.075u l=2.075u
XMRB7 MB7 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB7 AUXB7 PB7 VDD VDEC VSS quesar_drive_b
CWMB7 MB7 VSS 0.2f
CWPB7 PB7 VSS 0.3f

* value 8: step 4, b2 = b1, b3 != b2, b4 = b3, 0.155 Cu, against the binary step
XCA8T TOP MA8 cap_cmim w=1.14u l=1.15u
XCA8B0 MA8 PA8 cap_cmim w=1.14u l=1.15u
XCA8B1 MA8 PA8 cap_cmim w=1.14u l=1.15u
XCA8S MA8 VSS cap_cmim w=3.695u l=3.695u
XMRA8 MA8 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA8 AUXA8 PA8 VDEC VSS quesar_drive_a
CWMA8 MA8 VSS 0.2f
CWPA8 PA8 VSS 0.3f
XCB8T TOP MB8 cap_cmim w=1.14u l=1.15u
XCB8B0 MB8 PB8 cap_cmim w=1.14u l=1.15u
XCB8B1 MB8 PB8 cap_cmim w=1.14u l=1.15u
XCB8S MB8 VSS cap_cmim w=3.695u l=3.695u
XMRB8 MB8 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB8 AUXB8 PB8 VDD VDEC VSS quesar_drive_b
CWMB8 MB8 VSS 0.2f
CWPB8 PB8 VSS 0.3f

* value 9: step 4, b2 = b1, b3 != b2, b4 != b3, 0.149 Cu, with the binary step
XCA9T TOP MA9 cap_cmim w=1.14u l=1.15u
XCA9B0 MA9 PA9 cap_cmim w=1.14u l=1.15u
XCA9B1 MA9 PA9 cap_cmim w=1.14u l=1.15u
XCA9S MA9 VSS cap_cmim w=3.795u l=3.795u
XMRA9 MA9 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA9 AUXA9 PA9 VDEC VSS quesar_drive_a
CWMA9 MA9 VSS 0.2f
CWPA9 PA9 VSS 0.3f
XCB9T TOP MB9 cap_cmim w=1.14u l=1.15u
XCB9B0 MB9 PB9 cap_cmim w=1.14u l=1.15u
XCB9B1 MB9 PB9 cap_cmim w=1.14u l=1.15u
XCB9S MB9 VSS cap_cmim w=3.795u l=3.795u
XMRB9 MB9 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB9 AUXB9 PB9 VDD VDEC VSS quesar_drive_b
CWMB9 MB9 VSS 0.2f
CWPB9 PB9 VSS 0.3f

* value 10: step 4, b2 != b1, b3 = b2, b4 = b3, 0.080 Cu, with the binary step
XCA10T TOP MA10 cap_cmim w=1.14u l=1.15u
XCA10B0 MA10 PA10 cap_cmim w=1.14u l=1.15u
XCA10B1 MA10 PA10 cap_cmim w=1.14u l=1.15u
XCA10S MA10 VSS cap_cmim w=5.570u l=5.570u
XMRA10 MA10 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA10 AUXA10 PA10 VDEC VSS quesar_drive_a
CWMA10 MA10 VSS 0.2f
CWPA10 PA10 VSS 0.3f
XCB10T TOP MB10 cap_cmim w=1.14u l=1.15u
XCB10B0 MB10 PB10 cap_cmim w=1.14u l=1.15u
XCB10B1 MB10 PB10 cap_cmim w=1.14u l=1.15u
XCB10S MB10 VSS cap_cmim w=5.570u l=5.570u
XMRB10 MB10 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB10 AUXB10 PB10 VDD VDEC VSS quesar_drive_b
CWMB10 MB10 VSS 0.2f
CWPB10 PB10 VSS 0.3f

* value 11: step 4, b2 != b1, b3 = b2, b4 != b3, 0.141 Cu, with the binary step
XCA11T TOP MA11 cap_cmim w=1.14u l=1.15u
XCA11B0 MA11 PA11 cap_cmim w=1.14u l=1.15u
XCA11B1 MA11 PA11 cap_cmim w=1.14u l=1.15u
XCA11S MA11 VSS cap_cmim w=3.935u l=3.935u
XMRA11 MA11 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA11 AUXA11 PA11 VDEC VSS quesar_drive_a
CWMA11 MA11 VSS 0.2f
CWPA11 PA11 VSS 0.3f
XCB11T TOP MB11 cap_cmim w=1.14u l=1.15u
XCB11B0 MB11 PB11 cap_cmim w=1.14u l=1.15u
XCB11B1 MB11 PB11 cap_cmim w=1.14u l=1.15u
XCB11S MB11 VSS cap_cmim w=3.935u l=3.935u
XMRB11 MB11 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB11 AUXB11 PB11 VDD VDEC VSS quesar_drive_b
CWMB11 MB11 VSS 0.2f
CWPB11 PB11 VSS 0.3f

* value 12: step 4, b2 != b1, b3 != b2, b4 = b3, 0.163 Cu, with the binary step
XCA12T TOP MA12 cap_cmim w=1.14u l=1.15u
XCA12B0 MA12 PA12 cap_cmim w=1.14u l=1.15u
XCA12B1 MA12 PA12 cap_cmim w=1.14u l=1.15u
XCA12S MA12 VSS cap_cmim w=3.575u l=3.575u
XMRA12 MA12 TRKB VDEC VDEC sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDA12 AUXA12 PA12 VDEC VSS quesar_drive_a
CWMA12 MA12 VSS 0.2f
CWPA12 PA12 VSS 0.3f
XCB12T TOP MB12 cap_cmim w=1.14u l=1.15u
XCB12B0 MB12 PB12 cap_cmim w=1.14u l=1.15u
XCB12B1 MB12 PB12 cap_cmim w=1.14u l=1.15u
XCB12S MB12 VSS cap_cmim w=3.575u l=3.575u
XMRB12 MB12 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDB12 AUXB12 PB12 VDD VDEC VSS quesar_drive_b
CWMB12 MB12 VSS 0.2f
CWPB12 PB12 VSS 0.3f

* top-plate run through the auxiliary array, past 26 attenuator tops
CWTOP TOP VSS 9f
.ends quesar_auxdac
