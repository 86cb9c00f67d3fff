quesar CDAC, one side alone: top-plate steps of the MSB halves and of all halves, with the top plate floating
.include $ROOT/cells/quesar_drive_a.spice
.include $ROOT/cells/quesar_drive_b.spice
.include $ROOT/cells/quesar_cdac.spice

* SUPPLY AND RESERVOIR
* VDEC is held by the bench so that every plate swings by exactly vref.
VDD VDD 0 {vdd}
VDEC VDEC 0 {vref}

* TOP PLATE
* 1 Gohm sets the operating point and leaves the plate floating for the 100 ns of the first run.
* The second run ties the plate through 1 kohm and steps it by 0.1 V at 105 ns, and the charge
* that flows gives the plate's whole capacitance.
VTB TB 0 pwl(0 0.6 105n 0.6 105.1n 0.7)
RTB TB TOP 1G

* CONTROLS
* Sources are inverted because each drives its pins through a kit inverter. The A half of the
* MSB falls at 20 ns and the other A halves at 40 ns, the B half of the MSB rises at 60 ns and
* the other B halves at 80 ns. The reset switch holds the series midpoint at VDEC (TRKB low).
VA7 SA7 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
VA SA 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
VB7 SB7 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
VB SB 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
XIA7 DA7 SA7 VDD 0 sg13g2_inv_1
XIA DA SA VDD 0 sg13g2_inv_1
XIB7 DB7 SB7 VDD 0 sg13g2_inv_1
XIB DB SB VDD 0 sg13g2_inv_1
XIM DM VDD VDD 0 sg13g2_inv_1
XITRKB TRKB VDD VDD 0 sg13g2_inv_1
XITRK TRK 0 VDD 0 sg13g2_inv_1

XDAC TOP VDEC VDD 0 TRK TRKB DA7 DA DA DA DA DA DA DA DB7 DB DB DB DB DB DB DB DM DM quesar_cdac

.option method=gear reltol=1e-4
.control
set num_threads=1
save TOP VDEC
tran 0.1n 100n
meas tran v0 avg TOP from=15n to=19n
meas tran v1 avg TOP from=35n to=39n
meas tran v2 avg TOP from=55n to=59n
meas tran v3 avg TOP from=75n to=79n
meas tran v4 avg TOP from=95n to=99n
meas tran swing avg VDEC from=15n to=99n

* FIGURES
* Each step over the plate swing is that part's share of all the capacitance on TOP. The MSB's
* two halves hold half of the 256 units of the halves. The 258 units on TOP are the halves with
* the monotonic unit and the upper unit of the Cu/2 pair, whose lower plate the reset switch
* holds, so the parasitic follows from the halves' share.
let share_a7 = (v0 - v1) / swing
let share_a = (v0 - v2) / swing
let share_b7 = (v3 - v2) / swing
let share_b = (v4 - v2) / swing
let share = share_a + share_b
let msb = ((share_a7 + share_b7) / share / 0.5 - 1) * 100
let par = ((256 / 258) / share - 1) * 100
let ab = (share_a / share_b - 1) * 100
let step = (v0 - v1) * 1000
echo "msb_step_mv = $&step"
echo "halves_share = $&share"
echo "msb_weight_pct = $&msb"
echo "ab_pct = $&ab"
echo "par_pct = $&par"

* WHOLE CAPACITANCE
alter RTB = 1k
save TOP vtb#branch
tran 0.1n 120n
meas tran charge integ vtb#branch from=104n to=120n
let total = -charge / 0.1 * 1e15
echo "top_ff = $&total"
.endc
.end
