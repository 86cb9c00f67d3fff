# Bootstrapped switch failures

## Boost lost at the start of tracking

In the first cut the pull-up of n to the top plate (XMNT) was 0.5u/0.13u. At track start it stayed on until the gate rose, so with XMNS it shorted CB from top to bottom plate, and CB kept only 0.54 V at VIN = 1.0 V. XMNT is now 0.3u/0.5u. It only has to finish turning XMTG off after the gate has fallen.

## Gate drive falling with VIN

With CB at 6u x 6u (55 fF) the gate node, with about 10 fF of wiring and junctions to ground, left 0.78 V on CB at VIN = 0.2 V and 0.64 V at 1.0 V. The on-resistance went from 300 ohm to 1340 ohm at tt (bootsw_track). CB is now 8u x 8u (97 fF), and the cascode and the bottom-plate switch were narrowed to take junction area off the gate. The on-resistance is 195 ohm to 304 ohm at tt.

## Floating node in the bottom-plate pull-down

Two series NMOS (gates TRKB and a delayed inverse of TRK) left their middle node floating in track. At ss_cold it coupled below ground, and the upper device saw 1.23 V with VDD at 1.08 V (bootsw_track stress figures). A NOR gate now drives a single pull-down, and every device stays within VDD.

## Hold leakage near the limit at ff_hot

The 6u switch passed 91 uV of leakage in 400 ns at ff_hot, with the plate at 0.2 V and VIN at 1.0 V. A longer channel leaks more in this kit, so the width went to 5u and the leakage to 72 uV.

## Comparator load hid the leakage

The held plate drifted by 65 uV at tt with the comparator as load, while the switch alone leaked 2 uV. The unclocked comparator's tail node relaxes and couples into its input. The bench now measures the switch's charge through a zero-volt source and prints the plate drift apart.

## Gate pull-down cascode over VDD on the sampling edge

The bootsw bench, which follows every device through whole frames, showed XMGC at 1.65 V drain-source at tt and ss_cold and 1.61 V at ff_hot. XMGD pulled k to ground while the gate was still at VIN + VDD. A weaker XMGD does not cure it at ss_cold, because a cascode whose gate is at VDD cannot hold its source above VDD minus a threshold, and the gate starts up to 0.9 V above VDD. XMGT now sits above XMGC with its gate on the top plate, which follows the gate down through XMTG. It keeps its own gate-source voltage of the drop, and XMGC peaks at 1.235 V at tt, 1.117 V at ss_cold and 1.345 V at ff_hot.

## Floating node of the bottom-plate NOR above VDD

The middle node bp of the NOR's PMOS stack floats through the whole track. At track start the device next to VDD turned off last, its channel charge lifted bp to 1.52 V at ff_hot, and it stayed there. The device gated by trkbn, which rises first, is now next to VDD, and trk2 rises later (XCT2), so bp follows bdrv down before it is cut off. bp still gets a kick of about 45 mV over VDD at ff_hot from the fast trkbn edge.

## Bottom plate below VSS at track start

XMBD let the bottom plate go before XMB1 connected it to VIN, and the charge that the gate takes from CB pulled it to -0.165 V at ff_hot (XMNS at 1.41 V gate-source). XO2N is now 0.5 um long, so the plate is released only after XMB1 conducts. The plate now dips by at most 0.1 V.

## Bottom plate grounded under a conducting switch

With the three-device pull-down the gate falls more slowly, and the two fast gate delays no longer covered it. At tt bdrv reached 0.4 V 0.26 ns after TRK while the gate was still at 1.2 V to 1.5 V, which would have shorted VIN through XMB1 and XMBD at the sampling instant. XI2N is now 0.15u / 0.5u and trk2 carries a 2u square cap_cmim, so the plate is grounded 0.33 ns to 0.67 ns after TRK, once the gate is no more than 0.05 V above VIN.

## Share delay node pushed past the rails

In the share cell, D2 is driven by a 0.15u / 0.5u inverter and drives the NOR that makes EN. EN's edges, coupled through the NOR's gates, pushed D2 to -0.29 V at ff_hot (1.62 V across XMD2P). D1 and D2 now carry small cap_cmim loads, and the PMOS that D2 drives next to EN is 0.3u. Moving D2 to the upper PMOS instead left EP floating above VDD through the track (1.33 V across XMEP2 at tt), so that order was not kept.

## Share switch too slow below the common mode at ss_cold

In the whole-ADC run at ss_cold the -0.4 V input was held 1.5 % large (-350.6 mV at the first
decision against -345.3 mV from the gain at the ends), while mid-scale and both ends were right.
With -0.4 V the P plate shares with its capacitor near 0.48 V, where neither device of the 1u
transmission gate is strong at 1.08 V and -40 C, and that plate was still moving when the share
pulse ended. The ends share near 1.0 V and 0.32 V, where one of the two devices is strong, and at
mid-scale both plates lag alike, so only inputs between them showed it. The switch devices are
now 3u with two fingers, and the enable and its complement are driven harder; the same run gives
-344.1 mV against -344.2 mV from the model.
