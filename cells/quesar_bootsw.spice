.subckt quesar_bootsw VIN VOUT TRK TRKB VDD VSS

* SAMPLING SWITCH
XMS VOUT g VIN VSS sg13_lv_nmos w=5u l=0.13u ng=4 as=1.275p ad=0.85p ps=9.54u pd=6.36u ; 73 uV hold leakage in 400 ns at ff_hot, under 600 ohm at ss_cold

* BOOST CAPACITOR
* CB is 97 fF, about 5.5 times the whole gate node (18 fF) and 11 times the switch gate alone.
* The gate node's wiring and junctions to ground take charge in proportion to VIN, so a smaller
* CB makes the on-resistance climb with the input.
XCB t b cap_cmim w=8u l=8u

* BOTTOM PLATE
XMB1 b g VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only the bottom-plate charge
XMBD b bdrv VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds the plate within a few ns of the 375 ns hold

* TOP PLATE CHARGE
XMC VDD g t t sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak: the hold gives it 375 ns

* GATE DRIVE
* MNT pulls N up to the top plate once the gate falls, which turns MTG off for the hold. It is
* kept weak because it shorts CB through MNS while the boost starts.
XMTG g n t t sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; plate settles in 5.4 ns at ss_cold
XMNT n g t t sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, see above
XMNS n TRK b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; overpowers MNT at track start, narrow so that n falls gently into b
XMNB n g b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps N on the bottom plate above VDD - Vth

* GATE PULL-DOWN
* The gate starts from VIN + VDD, which no single device with its gate at VDD can take. MGT has
* its gate on the top plate, which follows the switch gate down through MTG, so the stack splits
* the drop: MGT keeps its own VGS, MGC the gate's excess over VDD, MGD what remains of VDD.
* XMGKB on TRKB restores k before trki falls at track start, so the channel charge of XMGD does
* not pull k and the gate below ground, and the rising gate hardly charges k through XMGC. At
* the sampling edge it turns off one gate delay before XMGD turns on.
XMGT g t m VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; gate within 50 mV of VIN = 0.2 V 0.27 ns after TRK at ff_hot
XMGC m VDD k VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode at VDD
XMGD k trki VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sampling edge, gate within 0.4 V of VIN 0.10 to 0.28 ns after TRK
XMGK k trki VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the cascode node at VDD in track
XMGKB k TRKB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; on before XMGD turns off, and charges XCK before the gate rises
XCK k VSS cap_cmim w=2.5u l=2.5u ; takes the kick of trki's rise through XMGD, and costs 20 to 50 ps of sampling edge

* HOLD PHASES
* The bottom plate is released once TRK or TRKB says track, and grounded only once TRKB is high
* and trk2 has fallen through the slow XI2N, so 100 ps of skew either way never grounds it under
* a conducting switch. At track start XO2N lets it go slowly, so it is held until XMB1 conducts.
* trk2 rises late for the same reason: bp then follows bdrv down before XO2P turns off, and
* does not float above VDD through the track.
XI1N trki TRK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one fast gate from TRK to the sampling edge
XI1P trki TRK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XI1N
XI2N trk2 trki VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short for little channel charge onto trk2 as trki falls, and XCT2 sets the delay
XI2P trk2 trki VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; rises after bdrv has fallen
XCT2 trk2 VSS cap_cmim w=3.3u l=3.3u ; sets both trk2 delays and takes the kick from bdrv
XI3N trkbn TRKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; buffers TRKB
XI3P trkbn TRKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; slow rise, so XO1P and XO2N kick bp and bdrv less at track start
XO1P bp trkbn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; turns off first at track start, small to put little charge on bp
XCBP bp VSS cap_cmim w=1u l=1u ; takes the kick from XO1P as trkbn rises
XO2P bdrv trk2 bp VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small channel charge on bp
XO1N bdrv trk2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; release once trk2 rises
XO2N bdrv trkbn VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; slow release keeps b grounded until XMB1 conducts, short for little channel charge onto bdrv

* WIRE LOADS
CWG g VSS 2f
CWT t VSS 3f ; n-well of the three PMOS on the top plate, and wire
CWB b VSS 4f
CWN n VSS 1f
.ends quesar_bootsw
