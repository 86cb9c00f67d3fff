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
