.subckt quesar_bootsw VIN VOUT TRK TRKB VDD VSS

* SAMPLING SWITCH
XMS VOUT g VIN VSS sg13_lv_nmos w=5u l=0.13u ng=4 as=1.275p ad=0.85p ps=9.54u pd=6.36u ; 72 uV hold leakage at ff_hot, under 600 ohm at ss_cold

* BOOST CAPACITOR
* CB is 97 fF, about 5.5 times the whole gate node (18 fF) and 11 times the switch gate alone.
* The gate node's wiring and junctions to ground take charge in proportion to VIN, so a smaller
* CB makes the on-resistance climb with the input.
XCB t b cap_cmim w=8u l=8u

* BOTTOM PLATE
XMB1 b g VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only the bottom-plate charge
XMBD b bdrv VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TOP PLATE CHARGE
XMC VDD g t t sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak: the hold gives it 375 ns

* GATE DRIVE
* MNT pulls N up to the top plate once the gate falls, which turns MTG off for the hold. It is
* kept weak because it shorts CB through MNS while the boost starts.
XMTG g n t t sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNT n g t t sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS n TRK b VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overpowers MNT at track start
XMNB n g b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps N on the bottom plate above VDD - Vth

* GATE PULL-DOWN
XMGC g VDD k VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode: VDS stays under VDD
XMGD k trki VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets the sampling edge
XMGK k trki VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the cascode node at VDD in track

* HOLD PHASES
* The bottom plate is released as soon as TRK or TRKB says track, and grounded only once TRKB is
* high and the gate has had two gate delays to fall, so 100 ps of skew either way never grounds
* it under a conducting switch.
XI1N trki TRK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1P trki TRK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI2N trk2 trki VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P trk2 trki VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI3N trkbn TRKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3P trkbn TRKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XO1P bp trk2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XO2P bdrv trkbn bp VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XO1N bdrv trk2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2N bdrv trkbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
CWG g VSS 2f
CWT t VSS 3f ; n-well of the three PMOS on the top plate, and wire
CWB b VSS 4f
CWN n VSS 1f
.ends quesar_bootsw
