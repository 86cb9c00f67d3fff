.subckt quesar_precharge VDD VSS VDEC CHG IB BRDY RST

* BETA MULTIPLIER
XMP1 a1 pg VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 11, L 2u: 1.2 % mirror match
XMP2 a2 pg VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 11, L 2u
XMP3 nc pc a1 VDD sg13_lv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; cascode, weak inversion: its low VSG leaves MP1 saturated at ss_cold
XMP4 pg pc a2 VDD sg13_lv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; cascode, as MP3
* The NMOS cascode is a diode stacked on MN1. A wide-swing bias left MN1 and MN3 only VGS(MN1),
* 0.25 V at ff_hot, which is less than the two saturation voltages.
XMN3 nc nc ng VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; cascode diode, weak inversion: nc 0.74 V at ss_cold leaves room for MP1 and MP3
XMN1 ng ng VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion, gm/ID 17
XMN4 pc nc b2 VSS sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 3x MN3: b2 sits n Ut ln 3 above ng, enough for MN2 at ff_hot and low enough under pc at ss_cold
XMN2 b2 ng rs VSS sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8x MN1: I = n Ut ln 8 / RS
XRS rs VSS VSS rppd w=0.5u l=130u ; 68 kohm: 1.27 uA at tt
XRP pg pc VSS rppd w=0.5u l=80u ; 42 kohm, 40 mV at ss_cold to 70 mV at ff_hot: MP2 and MP4 both saturated

* START-UP AND READY
XMPU1 su VSS u1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, three in series: 0.15u / 30u, 0.2 uA
XMPU2 u1 VSS u2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L 10u, the kit's longest
XMPU3 u2 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNS su ng VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1x copy, holds su low once the core runs
XMNI pg su VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; injector, weak so it cannot latch the core high
XMNR px ng VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1x copy from the NMOS side
XMPX px px VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; separate line, the injector cannot reach it
XMPY rdy px VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1 rdy VDD n1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-down, six in series: 0.15u / 60u, 0.4 uA
XMNB2 n1 VDD n2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L 10u, the kit's longest
XMNB3 n2 VDD n3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB4 n3 VDD n4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB5 n4 VDD n5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB6 n5 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR1N r1 rdy VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR1P r1 rdy VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMR2N BRDY r1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; BRDY drives two gates and a wire
XMR2P BRDY r1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* DETECTOR BIAS
XMP5 a5 pg VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; IB = 1x core current
XMP6 IB pc a5 VDD sg13_lv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; cascode, as MP3

* OUTPUT SOURCE
XMN5 b5 ng VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2x core: 2.5 uA reference
XMN6 vgo nc b5 VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 2x MN3: MN5 sees the drain voltage of MN1
XMPD vgo vgo VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 1/5 of MPO, 1/10 of MPB
* The decap holds vgo when the source's drain swings at turn-on, so the current at the
* crossing does not depend on how long ago CHG rose.
XCG vgo VDD cap_cmim w=25.8u l=25.8u ; 1 pF
XMPO d vgo VDD VDD sg13_lv_pmos w=15u l=0.5u ng=5 as=3.3p ad=3.3p ps=20.2u pd=20.2u ; 12.5 uA at tt: 1.8 mV/ns at ff_hot, which the drawn detector's delay turns into 2 to 3 mV
XMSW1 m swg d VDD sg13_lv_pmos w=10u l=0.25u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; stacked, L 0.25u: 5 nA off at ff_hot
XMSW2 VDEC swg m VDD sg13_lv_pmos w=10u l=0.25u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; about 40 mV on at ff 1.08 V (estimate)

* BOOST FROM EMPTY
* A further 25 uA joins the source while VDEC is below about 0.45 V, so that a reservoir charged
* from 0 V after reset is full within the second tracking phase at ss_cold. It is off far below
* the lowest VDEC of a running converter (VREF less 45 mV), so no recharge sees it.
XMPB db vgo VDD VDD sg13_lv_pmos w=30u l=0.5u ng=10 as=6.6p ad=5.7p ps=40.4u pd=33.8u ; 2x MPO
XMSWB db boostg d VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=0.95p ad=1.7p ps=5.76u pd=11.36u ; behind MSW1 and MSW2, so VDEC sees no new leakage path
XMEP1 empty vgo VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1/20 of MPD, 0.125 uA at tt; not switched, because a gate on swg slowed the turn-off
XMEN1 empty VDEC VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; W/L 0.075 puts the trip at 0.40 V to 0.50 V over the corners
XMBN boostg empty VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBP boostg empty VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SWITCH GATE
XMIN rstb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP rstb RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGP1 swg CHG VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; swg rises 70 ps after CHG falls at tt
XMGP2 swg BRDY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGP3 swg rstb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMGN1 swg CHG g1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGN2 g1 BRDY g2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGN3 g2 rstb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET DISCHARGE
XMND1 VDEC RST k VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stacked, L 1u: 4 nA off at ff_hot
XMND2 k RST VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 12 pF from 1.25 V to 0 in under 2 us

* WIRE LOADS
CWPG pg VSS 3f
CWNG ng VSS 3f
CWNC nc VSS 3f
CWVGO vgo VSS 5f
CWD d VSS 5f
CWDB db VSS 5f
CWEMPTY empty VSS 2f
CWBOOSTG boostg VSS 2f
CWSWG swg VSS 3f
CWM m VSS 2f
CWIB IB VSS 10f
.ends
