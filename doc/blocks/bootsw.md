# Bootstrapped sampling switch (quesar_bootsw)

The switch is one NMOS (XMS) whose gate is lifted to about VIN + VDD while TRK is high. In the hold phase the boost capacitor CB (97 fF cap_cmim) is charged to VDD between its top plate t and its grounded bottom plate b, the switch gate g is held at VSS through a cascoded pull-down, and the node n that drives the gate PMOS is tied to t.

When TRK rises, XMNS pulls n down to the bottom plate, XMTG connects t to the gate, and as the gate rises XMB1 connects the bottom plate to VIN. The gate then sits at VIN plus the voltage left on CB, 0.9 V to 1.0 V above VIN at tt. XMNB keeps n on the bottom plate when VIN is above VDD minus a threshold, so XMTG never sees more than VDD.

When TRK falls, the inverted TRK turns on XMGD and the gate falls through the cascode XMGC. That edge is the sampling instant. XMNT turns XMTG off once the gate has dropped, and the bottom plate is grounded only after two more gate delays and only once TRKB is high. This makes the cell indifferent to 100 ps of skew between TRK and TRKB in either direction.

CB is about 5.5 times the whole gate node, which we estimate at 18 fF (the switch gate is 8.4 fF in track, and the rest is the other gates, junctions and wiring). That is 11 times the switch gate alone. With CB at about 5 times the switch gate, the charge that the gate node's parasitics to ground take grows with VIN, and the on-resistance rose from 300 ohm to 1340 ohm across the input range at tt.

## Ports

| port | direction | function |
|---|---|---|
| VIN | in | input, 0.2 V to 1.0 V, driven from 100 ohm |
| VOUT | out | DAC top plate, 0.6 pF plus the comparator input |
| TRK | in | high tracks; its falling edge is the sampling instant |
| TRKB | in | complement of TRK from its own flip-flop, up to 100 ps of skew |
| VDD, VSS | supply | |

## Sizing

| device | size | reason |
|---|---|---|
| XMS | 5u / 0.13u, 4 fingers | hold leakage 72 uV per 400 ns at ff_hot, on-resistance under 600 ohm at ss_cold |
| XCB | 8u x 8u cap_cmim, 97 fF | gate drive nearly independent of VIN |
| XMB1 | 1u / 0.13u | carries only the bottom-plate charge |
| XMBD | 1u / 0.13u | grounds the bottom plate in hold |
| XMC | 0.3u / 0.5u | recharges CB over the 375 ns hold |
| XMTG | 0.5u / 0.13u | charges the gate at track start |
| XMNT | 0.3u / 0.5u | weak, because it shorts CB through XMNS while the boost starts |
| XMNS | 1u / 0.13u | overpowers XMNT at track start |
| XMNB | 0.3u / 0.13u | holds n on the bottom plate in track |
| XMGC, XMGD | 1u and 2u / 0.13u | cascoded gate pull-down, sets the sampling edge |
| XMGK | 0.3u / 0.13u | holds the cascode node at VDD in track |

Longer switch channels do not help the leakage in this kit: at ff_hot, Vgs = -0.2 V and Vds = 0.8 V, a 6u switch leaks 108 pA at L = 0.13u and 224 pA at L = 0.2u (one-off operating-point run). The width was cut from 6u to 5u instead.

## Results

All figures are from the schematic with estimated wire loads. bootsw_track holds five input levels, kicks the plate by 0.4 V at every tracking start as the DAC reset does, draws 20 uA from the plate for 100 ns in mid-track to read the on-resistance, and moves VIN to the far end of the range right after sampling. It runs three times, with TRKB 100 ps early, aligned and 100 ps late. bootsw_sine samples a 0.8 V peak differential sine at 468.75 kHz with a pair of switches, 32 conversions at 1 MS/s.

On-resistance, TRKB aligned (bootsw_track):

| VIN | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| tt | 195 ohm | 206 ohm | 238 ohm | 261 ohm | 304 ohm |
| ss_cold | 276 ohm | 303 ohm | 375 ohm | 430 ohm | 545 ohm |
| ff_hot | 181 ohm | 190 ohm | 208 ohm | 220 ohm | 242 ohm |

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| on-resistance over all skews, max | 313 ohm | 572 ohm | 246 ohm | bootsw_track |
| settling to 0.35 mV after a 0.4 V kick, worst | 2.8 ns | 5.1 ns | 2.2 ns | bootsw_track |
| pedestal (charge injection), range over VIN and skew | -7.2 to -8.8 mV | -5.8 to -7.5 mV | -8.8 to -10.0 mV | bootsw_track |
| hold leakage over 400 ns, worst | 2.1 uV | 0.4 uV | 72 uV | bootsw_track |
| feedthrough of a 0.8 V input step in hold | 2.9 uV | 1.9 uV | 19 uV | bootsw_track |
| largest voltage across gate, drain and source, steady state | 1.20 V | 1.08 V | 1.32 V | bootsw_track |
| largest voltage to the bulk, steady state | 1.95 V | 1.87 V | 2.02 V | bootsw_track |
| differential held gain | 0.9977 | 0.9975 | 0.9978 | bootsw_sine |
| distortion of the held values, rms | 12.6 uV | 11.5 uV | 15.7 uV | bootsw_sine |
| third harmonic | 5.0 uV | 6.5 uV | 9.7 uV | bootsw_sine |

Settling needs well under 1 % of the 625 ns tracking phase, and the distortion is under a sixth of the 100 uV budget. The pedestal is about 5 fC into the plate and is common to both sides. What differs between the sides makes the 0.23 % gain loss above, and the rest of its signal dependence is in the distortion figure. Skew moves the pedestal by at most 0.12 mV. A TRKB that falls 100 ps early releases the bottom plate before tracking starts, CB then loses a little more charge through XMNT and XMNS, and the on-resistance is up to 5 % higher (572 ohm against 545 ohm at ss_cold and 1.0 V).

The leakage is the charge that the switch itself passes during the hold, measured through a zero-volt source, over 0.6 pF. The worst case is a plate held at 0.2 V with VIN at 1.0 V, or the reverse. The held plate drifts more than that in the bench (up to 112 uV at ff_hot), because the comparator load stays in reset and its tail node relaxes slowly. A clocked comparator pulls that node down on every decision, so the bench prints that drift apart as held_drift_worst_uv.

The distortion is the rms of what is left when a sine, cosine and offset are fitted to the 32 held differential values, so it includes every harmonic. On an earlier cut of the cell, loosening reltol from 1e-5 to 1e-4 moved it by 0.5 uV at tt.

## Stress

In the steady state of track and hold, no device has more than VDD between any two of gate, drain and source, and the boost capacitor has no more than VDD across it, at every corner and skew. At ff_hot the worst is 1.32 V (the hold-state devices and the cascode).

The bulk is another matter. The NMOS devices on the boosted node (XMS, XMB1, XMNB and the drain of XMGC) and the n-well of the three PMOS on the top plate sit at up to VIN + VDD, 2.02 V above VSS at ff_hot. For the gates this is across an inverted channel at VIN, so the oxide sees VDD. For the drains and the n-well it is a reverse-biased junction. The schematic uses the kit's sg13_lv_nmos with its bulk at VSS, so no isolated p-well is assumed.

## Crossings

These were run once by hand outside CI, with the corner table of tools/sim.py extended in a throwaway script.

| crossing | on-resistance max | settling worst | leakage worst | distortion rms | stress, gate/drain/source |
|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, passives bcs | 726 ohm | 6.3 ns | 0.4 uV | 14.1 uV | 1.08 V |
| ff, 105 C, 1.08 V, passives bcs | 411 ohm | 3.4 ns | 71 uV | 13.2 uV | 1.08 V |
| ff, 105 C, 1.08 V, passives wcs | 361 ohm | 3.1 ns | 71 uV | 11.3 uV | 1.08 V |

The bcs passives give 10 % less capacitance, so CB is smaller and the on-resistance is highest at ss with bcs.

## Open points

- The leakage margin at ff_hot is 28 %, and the comparator's own gate current (up to 50 pA per input in reset at ff_hot) drains the same plate.
- Only steady-state stress is checked. Edges were not searched for overshoot.
- The disturbance that the start of tracking puts on VIN (the bottom plate is charged from it) was not measured. It settles long before sampling but is seen by the driver.
