# Crossing detector design failures

## Symmetrical OTA too slow within the power budget

The first cut was a symmetrical OTA (NMOS pair, PMOS diode loads, mirrored output) at 15 uA, which is what 12 uW allows at a duty cycle of 21/32. Against a 3.3 mV/ns ramp its output crossed mid-supply 8.7 ns after VDEC crossed VREF, about 29 mV of overshoot. The diode loads need area for matching and the high-impedance output had to slew from a rail. The amplifier now runs only from DETEN until done, about 8 % of the frame, so it can take about 110 uA while on. Its first stage has rppd loads, and the output node is held at the sense inverter's trip point by a self-biased copy of that inverter.

## Turn-off charge on VDEC

Turning the amplifier off at done moved the input pair's gate charge into VDEC. VDEC rose by a further 2.1 mV at tt and 3.4 mV at ff_hot after the source had stopped (vdec, compared with a copy that stays on). A 20 fF cap_cmim from the enable node en to VDEC takes back about the same charge when en falls. The residue is corner dependent and is included in every VDEC figure.

## Re-enable hazard at the sampling instant

With the enable taken as DETEN and not done, ARM falling a little before DETEN would clear done and switch the amplifier on again for the skew. That would put its turn-on charge on VDEC at the sampling instant. A separate off latch is now set by done and cleared only by DETEN low, so the amplifier stays off until the next frame.

## Offset sigma at the budget limit

Thirty mismatch samples at tt give sigma(VDEC - VREF) of 2.16 mV, which meets the specification's 3 mV but misses the 2 mV budget. Runs with mismatch on one group at a time (12 samples each) put 1.5 mV in the second stage, 0.9 mV in the threshold inverters, 0.7 mV in the input pair and 0.6 mV in the pre-charger. Quadrupling the area of the second-stage loads and mirrors took that share to 1.0 mV but slowed the detector from 1.8 ns to 2.8 ns, so it was not kept.

## Input pair in triode at ff, 1.08 V, 105 C

The tails are mirrored from the PTAT bias current, so the 17 kohm loads dropped 0.45 V at ff, 1.08 V, 105 C against 0.35 V at tt. With VDEC at 0.8 V the input pair was 39 mV short of saturation, the first-stage gain fell to 2.5 and the offset sigma rose to 3.19 mV, so offset plus 3 sigma reached 18.6 mV against the 15 mV budget (a copy of the vdec bench with the previous detector, 30 samples). The loads are now 11 kohm (0.29 V there) and the pair 40u / 2u, which gives 78 mV of margin, a sigma of 2.22 mV and 14.5 mV for offset plus 3 sigma.

## Second stage squeezed by the smaller first-stage drop

The second stage's input sits one load drop below VDD, and its PMOS diode loads took 0.6 V, so cutting the drop to 0.23 V at tt put M3 and M4 about 0.1 V into triode. The loads and mirrors are now four times wider (8u / 0.5u and 16u / 0.5u). The detector's delay at tt grew from 1.8 ns to 2.1 ns, which the lower offset more than pays for. Loads only twice as wide were 0.3 ns faster but left M3 in triode at every corner.

## Turn-off charge grows with the pair

The 40u pair pushes more charge into VDEC at turn-off, and more when fast and hot (about 30 fC at ss_cold, 70 fC at ff108). The compensation capacitor from en to VDEC is now about 60 fF, sized for ff108 where VDEC ends highest, and overcompensates by about 2 mV at ss_cold.

## VDEC deck charged from 0 V at ss_cold on the extracted blocks

With the pre-charger and detector extracted, the `vdec` deck's operating point failed at ss_cold
(gmin and source stepping both failed). ngspice then took a transient operating point, which
dropped the deck's initial VDEC, so the run charged the reservoir from 0 V, VDEC peaked at
748 mV and PCD never rose. The model bench's reservoir deck at 45 mV of droop failed the same way.
The deck now sets `.option rshunt=1e12`, a 1 Tohm shunt on every node that draws under 1 pA at
0.8 V; its operating point converges at every corner and crossing, and the other crossings gave
the same figures to four digits (tt offset 8.7607 mV before and after). The model bench uses 25
and 35 mV of droop.

## Overshoot of the drawn detector

With the detector extracted, VDEC ended 8.34 mV above VREF at tt, 6.54 mV at ss_cold and 13.62 mV at ff_hot against the 8 mV of crossing_offset (xdet_crossing). The drawn wiring adds about 2.1 ns of delay at ff_hot, most of it on the output node (27 fF) and in a 7.5 fF coupling between sn and i1, and at the 3.7 mV/ns ramp of the 25 uA source that delay is the whole miss. Three earlier sizing and floorplan attempts did not recover it. The pre-charger's output source is now 12.5 uA at tt, which halves the ramp, and the row reads 2.69 mV, 2.14 mV and 5.39 mV (xdet_crossing, 2026-12-24). The same row on the drawn pair reads 5.74 mV at ff_hot (pcd_pair_crossing). The detector itself is unchanged.
