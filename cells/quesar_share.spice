.subckt quesar_share TOP SHR TRK TRKB VDD VSS

* Share capacitor: about 0.22 CT (137 fF). Charged to VDD while tracking and shared with the top plate
* just after sampling, it scales the held input by CT / (CT + CX) so that the 1.6 V full scale
* fits inside the DAC's range; it is released again before the first DAC step. The sixteen
* attenuators of step 4's compensation add about 16 Cu to each top plate and shrink the DAC's
* range by 5 %, so CX grew from 7.7u to keep the ends at codes 12 and 1011 for +-0.784 V.
XCX X VSS cap_cmim w=9.45u l=9.45u

* precharge to VDD while tracking
XMPRE X TRKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; recharges CX within the 625 ns of tracking

* enable: SHR and a delayed not-TRK, so the share switch never closes before the sampling switch opens
* D1 and D2 carry MIM loads, which set the delay and keep the kicks from the edges of TRK and EN
* off the weak delay gates.
XMD1N D1 TRK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short for little channel charge onto D1 as TRK falls, and the fall of D1 is not timed
XMD1P D1 TRK VDD VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; delay: share closes 0.58 ns after the switch opens at ff_hot
XCD1 D1 VSS cap_cmim w=2.5u l=2.5u ; delay load, takes the kick from TRK
XMD2N D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; strong enough for the 4u XCD2, which takes the kick from EN
XMD2P D2 D1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; D2 rises at track start, which is not timed
XCD2 D2 VSS cap_cmim w=4u l=4u ; delay load, takes the kick from EN
XMSBN SB SHR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; small: slow SB edges kick EN less
XMSBP SB SHR VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XMSBN

* EN = NOR(SB, D2)
* D2 drives the PMOS next to EN. SB turns the upper one off at the end of the share pulse, and EP
* then follows EN down, so EP rests low through the track instead of floating above VDD.
XMEN1 EN SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; ends the share within a gate delay
XMEN2 EN D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMEN1
XMEP1 EP SB VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; EN rises fast into the 3u NMOS of the share switch
XMEP2 EN D2 EP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small: little of EN's swing reaches D2
XMENBN ENB EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the 3u PMOS of the share switch
XMENBP ENB EN VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as XMENBN

* share switch
* Transmission gate. A plate held 0.2 V below the common mode shares near 0.48 V, where neither
* device is strong at ss_cold: with 1u devices that side had not settled by the end of the pulse
* and the -0.4 V input read 1.5 % large.
XMSN TOP EN X VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 as=0.9p ad=0.9p ps=7.6u pd=7.6u ; 4.5 times the 1u that missed the pulse at ss_cold, 1.5 times the 3u that settled a 90 fF CX
XMSP TOP ENB X VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 as=0.9p ad=0.9p ps=7.6u pd=7.6u ; as XMSN

* wire loads
CWX X VSS 2f
CWD D1 VSS 0.5f
CWE EN VSS 0.5f
.ends quesar_share
