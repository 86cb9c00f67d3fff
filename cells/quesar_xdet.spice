.subckt quesar_xdet VDD VSS VDEC VREF IB DETEN ARM BRDY CHG PCD

* BIAS AND ENABLE
XMB0 IB IB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; IB diode
XMT1 t1 IB e1 VSS sg13_lv_nmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 32x IB: 40 uA preamp tail
XME1 e1 en VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; enable
XMT2 t2 IB e2 VSS sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 16x IB: 20 uA
XME2 e2 en VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enable

* PREAMP
* The input pair pushes 30 fC to 70 fC into VDEC when the tail turns off, more when fast and hot.
* This capacitor takes about 60 fC back on the falling edge of en, and the opposite on its
* rising edge. It is sized for ff at 1.08 V, where VDEC ends highest, so it overcompensates
* by a few millivolts when slow and cold.
XCK VDEC en cap_cmim w=6.4u l=6.4u ; about 60 fF
XM1 x1 VDEC t1 VSS sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; WL 80 um2, gm/ID 18 at 21 uA (tt), 13 at 30 uA (ff, 1.08 V)
XM2 x2 VREF t1 VSS sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* The tail is PTAT, so the load drop is largest when hot. The loads are sized for 0.29 V at ff,
* 1.08 V, 105 C, which keeps the pair saturated there with VDEC at 0.8 V.
XR1 VDD x1 VSS rppd w=0.5u l=21u ; 11 kohm: 0.23 V drop and gain 4.1 at tt
XR2 VDD x2 VSS rppd w=0.5u l=21u

* SECOND STAGE
XM3 y1 x1 t2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; second-stage offset is divided by the first-stage gain
XM4 y2 x2 t2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XML1 y1 y1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; diode loads, VSG 0.52 V at ss_cold: M3 stays saturated under the smaller first-stage drop
XML2 y2 y2 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMO1 out y1 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 2x ML1: out swings only around the trip point
XMO2 z y2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 2x ML2
XMN3 z z VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; mirror for the other side
XMN4 out z VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* THRESHOLD
* The output is loaded by a self-biased copy of the sense inverter, so it rests at the
* sense trip point and never has to slew from a rail.
XMLP out out VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; self-biased load, same ratio as the sense inverter
XMLN out out f1 VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLF f1 en VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off with the amplifier
XMSP sn out VDD VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 2x the load: faster edge, same trip point
XMSN sn out f2 VSS sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSF f2 VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; always on, matches XMLF
XMI1N i1 sn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P i1 sn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N set i1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P set i1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATES
XMARBN armb ARM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMARBP armb ARM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDTBN detb DETEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDTBP detb DETEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNABP1 nab ARM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNABP2 nab BRDY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNABN1 nab ARM nabn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNABN2 nabn BRDY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCHGP1 chgp1 nab VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMCHGP2 chgp2 done chgp1 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMCHGP3 CHG set chgp2 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMCHGN1 CHG nab VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCHGN2 CHG done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCHGN3 CHG set VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; set pulls CHG down through one device
XMDONP1 donp1 armb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDONP2 done qb donp1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDONN1 done armb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDONN2 done qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDQBP1 dqbp1 set VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDQBP2 qb done dqbp1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDQBN1 qb set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDQBN2 qb done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFFP1 offp1 detb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFFP2 off offb offp1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFFN1 off detb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFFN2 off offb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFBP1 ofbp1 done VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFBP2 offb off ofbp1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFBN1 offb done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFBN2 offb off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENAP1 enap1 detb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENAP2 en off enap1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENAN1 en detb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENAN2 en off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC1N pcdb done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC1P pcdb done VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC2N PCD pcdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PCD drives 10 fF and a wire
XMPC2P PCD pcdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
CWX1 x1 VSS 2f
CWX2 x2 VSS 2f
CWY1 y1 VSS 1f
CWY2 y2 VSS 1f
CWOUT out VSS 1f
CWEN en VSS 3f
CWCHG CHG VSS 5f
CWPCD PCD VSS 5f
.ends
