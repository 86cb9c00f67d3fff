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

## Nodes kicked past the rails at ff_hot

The bootsw bench read 1.405 V at ff_hot (`signoff sim signoff/quesar.toml bootsw --corner ff_hot`),
against the 1.32 V of frontend_stress. No device carries more than VDD by design. Weakly driven
nodes were kicked some tens of mV past a rail by fast edges, through the overlap and channel charge
of the devices on them, and the figure adds the kick to the full swing. The kit inverters that drive
TRK, TRKB and SHR overshoot in the same way (kit_driver_max_v 1.343 V), and XI1N and XI1P see that
directly, so the row stays out of reach with this bench. We brought every node as close to that
floor as we could:

- D2 was pulled to -85 mV by EN at the end of the share pulse, and D1 to -70 mV by TRK. XCD2 is now
  4u square with XMD2N at 0.3u / 0.25u, XCD1 2.5u square with XMD1P at 0.15u / 0.3u, and XMD1N is
  0.13 um long. The share switch still closes at least 0.58 ns after the sampling switch opens at
  ff_hot, and later than before at tt and ss_cold.
- trk2 dipped 38 mV below ground from the channel charge of the 0.5 um XI2N. XI2N is now 0.25 um
  long and XCT2 3.3u square, which grounds the plate no sooner after the gate edge than before.
- bp and bdrv were lifted by 64 mV and 51 mV by XO1P and XO2N as trkbn rose in 60 ps. XI3P and XO2N
  are now minimum width, XO2N is 0.25 um long, XO1P is 0.3u, and bp has a 1u square cap_cmim (XCBP).
- k rose 65 mV over VDD through the overlap of XMGD on the sampling edge, and at track start the
  channel charge of XMGD pulled k, m and the gate below ground while the top plate was high. k now
  has a 2.5u square cap_cmim (XCK) and a second keeper, XMGKB, gated by TRKB, which is on before
  XMGD turns off. XCK delays the sampling edge by 20 ps at ff_hot and 50 ps at ss_cold, evenly over
  the input range.
- n discharged into b at track start and lifted b and the top plate. XMNS is now 0.6u.

A first version of this change (attempt 2) had XMBD at 2u. It held b at ff_hot, but its overlap with
the falling bdrv pulled b to -0.17 V at ss_cold, and XMNS rose to 1.248 V there. XMBD is back at 1u,
and XMGKB at 0.45u charges XCK before the gate rises, so the rising gate takes little charge from CB
for it. At track start the plate now dips less than before at every corner (-0.13 V at ss_cold
against -0.14 V). At the start of the hold it dips further than before (-0.21 V at ff_hot, -0.26 V
at tt and -0.24 V at ss_cold, against -0.19 V, -0.23 V and -0.19 V), because it is grounded later.

| Run | ff_hot | tt | ss_cold | Worst device at ff_hot |
|---|---|---|---|---|
| before | 1.405 V | 1.303 V | 1.217 V | xshr.xmd2p |
| attempt 2 | 1.350 V | 1.304 V | 1.248 V | xdut.xmgd |
| attempt 3 (in the cells) | 1.354 V | 1.278 V | 1.206 V | xdut.xmgd |

At ff_hot the devices at 1.346 V or more are now XMGD (k, 1.354 V), XMEP2 (1.349 V), XO2P and XO1N
(1.348 V) and XMGK (1.346 V). The functional figures of the same runs held or improved:

| Corner | Track error | Settling | Least boost |
|---|---|---|---|
| ff_hot | 3.6 to 3.5 uV | 1.695 to 1.644 ns | 1.026 to 1.047 V |
| tt | 0 to 0 uV | 2.269 to 2.170 ns | 0.958 to 0.976 V |
| ss_cold | 0 to 0 uV | 3.876 to 3.610 ns | 0.872 to 0.889 V |

The bench names its devices, and the three new ones (XCK, XCBP and XMGKB) were added to its list.
With them the figure is the same 1.354 V at ff_hot, now taken on XCK, which sits on node k with
XMGD (`signoff sim ... bootsw --corner ff_hot --out build/bs_ff`).
