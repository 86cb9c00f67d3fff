# Pre-charger design failures

## BRDY high while VDD was below a threshold

The first cut took BRDY as the inverse of the start-up sense node su, which a weak PMOS pulls up while the core is off. Below about 0.5 V of VDD that PMOS cannot pull su up, so BRDY followed VDD and read high with no current in the core (startup at tt showed BRDY at 0.42 us). BRDY is now taken from its own node rdy, which an NMOS-side copy of the core has to pull up against a weak NMOS, so rdy stays low whenever the core does not conduct.

## BRDY raised by the start-up injector

A PMOS copy on the core's gate line pg was tried next for rdy. The injector pulls pg to VSS to start the core, which turned that copy fully on and raised BRDY before the core ran. The copy is now an NMOS device on ng feeding a separate PMOS mirror (px), which the injector cannot reach.

## Source leakage above budget at ff_hot

A single 8 um, L 0.13 um switch between the output source and VDEC leaked 32 nA into VDEC at ff_hot with CHG low (precharge_leak), and the discharge switch pulled 11 nA the other way. Both are now stacked pairs with longer channels (PMOS L 0.25 um, NMOS L 1 um), which gives 5 nA and 4 nA and a net 1.3 nA at ff_hot.

## Overshoot depended on the droop at ff_hot

With 45 mV and 25 mV droops, VDEC at sampling differed by 1.7 mV at ff_hot (precharge_frames). When the switch closes, the source's drain falls from VDD to VDEC and its channel charge pulls the gate line vgo down, so the current stays about 10 % high for 6 ns and a short recharge crosses VREF while it is still high. A 1 pF cap_cmim from vgo to VDD holds the gate line, and the spread fell to 0.2 mV.

## Overshoot at ff_hot with a 40 uA source

The beta-multiplier current is proportional to absolute temperature over the rppd resistance, so the source gives 1.6 times its tt current at ff_hot, and CDEC is 10 % lower there. With 40 uA at tt the ramp reached 5.5 mV/ns at ff_hot and VDEC ended 15.7 mV above VREF at ff, 1.08 V, 105 C (vdec). The source is now 25 uA at tt, which still recharges the largest droop in 36 ns at ss_cold but no longer recharges 12 pF from 0 V within one tracking phase there.

## Devices longer than the kit allows

The weak start-up pull-up (0.15u / 30u) and the BRDY pull-down (0.15u / 60u) were single devices, beyond the 10 um the kit allows for sg13_lv devices. They are now stacks of 0.15u / 10u devices with common gates, three and six in series, which carry the same currents within 2 % at tt, ss_cold and ff_hot.

## Cascodes in triode at ff_hot

The NMOS mirror was a wide-swing cascode, so MN1 and its cascode MN3 shared VGS of MN1. At ff_hot that is 0.24 V, while their saturation voltages add up to 0.32 V. MN3 had 37 mV across it against 166 mV of VDSAT, and MP4 on the PMOS side was 3 mV short as well (startup with VDS and VDSAT printed). MN3 is now a diode stacked on MN1. The PMOS side stays wide-swing, with RP cut from 140 kohm to 42 kohm and the cascodes MP3, MP4 and MP6 made 32u / 0.5u so that their low VSG leaves MP1 and MP2 saturated at ss_cold. The startup bench now prints the least VDS - VDSAT of the bias devices, and rows hold it at every corner and at ff_hot with VDD = 1.08 V.

## MN4 short of saturation at ss_cold_bcs

With MN4 four times MN3, b2 sat about n Ut ln 4 above ng. At the crossing ss, -40 C, 1.08 V with bcs resistors the core current is 30 % higher than at ss_cold, and MN4 was 14 mV short of saturation under pc (startup at the crossing ss_cold_bcs). MN4 is now three times MN3 and RP is 42 kohm rather than 68 kohm, which leaves MN4 16 mV at that crossing and MN2 37 mV at ff_hot with VDD = 1.08 V.

## Charge from empty with the halved source

Halving the source for the drawn detector's overshoot would have slowed the charge of CDEC from 0 V after reset. The 25 uA design reached 0.73 V by the end of the first tracking phase at ss_cold (reset_vdec, ss_cold), so 8 uA there gives about 0.37 V a frame, and the second frame after reset would have gone unmarked, which frames_marked does not allow. This is an estimate, and the halved source alone was not run in reset_vdec. A boost branch of 25 uA now joins the source while VDEC is below 0.40 V to 0.50 V, and the second frame raises PCD 227 ns after tracking starts at ss_cold (reset_vdec).

## Boost sense on the switch gate

The first boost sense was switched by swg, so that it drew current only while the source was on. That raised the extracted capacitance of swg in the drawn block from 30 fF to 51 fF, which slowed the source's turn-off, and the pair's crossing offset at ff_hot rose from 5.7 mV to 6.9 mV (pcd_pair_crossing). The sense is now left on and draws 0.125 uA at tt.

## Gate leakage of the boost sense

A 0.3u / 4u sense device with its gate on VDEC raised the net leakage out of VDEC at ff_hot from 9.21 nA to 9.80 nA (leakage, ff_hot), because its 1.2 um2 of thin gate oxide leaks about 0.5 nA there. The device is now 0.15u / 2u with the same W/L, and the leakage is 9.44 nA.
