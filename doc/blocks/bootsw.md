# Bootstrapped sampling switch (quesar_bootsw)

The switch is one NMOS (XMS) whose gate is lifted to about VIN + VDD while TRK is high. In the hold phase the boost capacitor CB (97 fF cap_cmim) is charged to VDD between its top plate t and its grounded bottom plate b, the switch gate g is held at VSS through a cascoded pull-down, and the node n that drives the gate PMOS is tied to t.

When TRK rises, XMNS pulls n down to the bottom plate, XMTG connects t to the gate, and as the gate rises XMB1 connects the bottom plate to VIN. The gate then sits at VIN plus the voltage left on CB, 0.96 V to 1.02 V above VIN at tt. XMNB keeps n on the bottom plate when VIN is above VDD minus a threshold, so XMTG never sees more than VDD. The bottom plate is let go slowly (XO2N), so it stays grounded until XMB1 conducts and dips at most 0.1 V below VSS while the boost starts.

When TRK falls, the inverted TRK turns on XMGD and the gate falls through a stack of three devices. That edge is the sampling instant. The gate starts from up to VIN + VDD (2.03 V at ff_hot), more than one device can take, and a cascode whose gate is at VDD cannot keep its source above VDD minus a threshold. The top device XMGT therefore has its gate on the top plate t, which follows the switch gate down through XMTG. XMGT keeps its own gate-source voltage of the drop, the cascode XMGC the gate's excess over VDD, and XMGD what is left of VDD, so the nodes m and k follow the gate down. XMNT turns XMTG off once the gate has dropped, and the bottom plate is grounded only once TRKB is high and trk2 has fallen through the slow XI2N. This keeps the cell indifferent to 100 ps of skew between TRK and TRKB in either direction and grounds the plate only after the switch is off (below).

CB is about 5.5 times the whole gate node, which we estimate at 18 fF (the switch gate is 8.4 fF in track, and the rest is the other gates, junctions and wiring). That is 11 times the switch gate alone. With CB at about 5 times the switch gate, the charge that the gate node's parasitics to ground take grows with VIN, and the on-resistance rose from 300 ohm to 1340 ohm across the input range at tt.

The share cell (quesar_share) sits on the same top plate. Its 90 fF capacitor is charged to VDD while tracking and connected to the plate by a transmission gate during the SHR pulse, once a delayed copy of not-TRK (D1, D2) says that the sampling switch has opened.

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
| XMS | 5u / 0.13u, 4 fingers | hold leakage 73 uV per 400 ns at ff_hot, on-resistance under 600 ohm at ss_cold |
| XCB | 8u x 8u cap_cmim, 97 fF | gate drive nearly independent of VIN |
| XMB1 | 1u / 0.13u | carries only the bottom-plate charge |
| XMBD | 1u / 0.13u | grounds the bottom plate in hold |
| XMC | 0.3u / 0.5u | recharges CB over the 375 ns hold |
| XMTG | 0.5u / 0.13u | charges the gate at track start |
| XMNT | 0.3u / 0.5u | weak, because it shorts CB through XMNS while the boost starts |
| XMNS | 1u / 0.13u | overpowers XMNT at track start |
| XMNB | 0.3u / 0.13u | holds n on the bottom plate in track |
| XMGT | 2u / 0.13u, 2 fingers | switch off 0.26 ns after TRK at VIN = 0.2 V (ff_hot), where its gate is lowest |
| XMGC | 1u / 0.13u | cascode at VDD |
| XMGD | 1u / 0.13u | sets the sampling edge, gate within 0.4 V of VIN 0.10 ns (ff_hot) to 0.28 ns after TRK |
| XMGK | 0.3u / 0.13u | holds the cascode node at VDD in track |
| XMGKB, XCK | 0.45u / 0.13u PMOS on TRKB, 2.5u x 2.5u cap_cmim | k held at VDD before XMGD turns off, and the kick of trki's rise taken on k; 20 to 50 ps of sampling edge |
| XI1N, XI1P | 1u and 2u / 0.13u | one fast gate from TRK to the sampling edge |
| XI2N, XI2P, XCT2 | 0.15u / 0.25u, 0.3u / 0.13u, 3.3u x 3.3u cap_cmim | the capacitor sets the grounding delay, after the switch is off; the short XI2N puts little charge on trk2 |
| XI3N, XI3P | 0.3u and 0.15u / 0.13u | buffer TRKB, slow rise so XO1P and XO2N kick bp and bdrv less |
| XO1P, XO2P, XCBP | 0.3u and 0.6u / 0.13u, 1u x 1u cap_cmim | NOR pull-up, small channel charge on bp, and a MIM that takes the kick |
| XO1N, XO2N | 0.3u / 0.13u and 0.15u / 0.25u | release the plate, XO2N slowly at track start |

In the share cell the delay gates carry 2.5u and 4u square cap_cmim loads. The slow edges that are timed (D1 falling through the 0.3u-long PMOS) set the share delay, so the share switch closes at least 0.58 ns after the sampling switch opens at ff_hot, 0.82 ns at tt and 1.27 ns at ss_cold. The edges that are not timed use short devices, which put little channel charge on D1 and D2, and the capacitors take the kicks from TRK and EN. The PMOS of the NOR that D2 drives is 0.6u, next to EN, so little of EN's swing reaches D2.

Longer switch channels do not help the leakage in this kit: at ff_hot, Vgs = -0.2 V and Vds = 0.8 V, a 6u switch leaks 108 pA at L = 0.13u and 224 pA at L = 0.2u (one-off operating-point run on an earlier cut). The width was cut from 6u to 5u instead.

## Results

All figures are from the schematic with estimated wire loads, from `signoff sim` runs of the benches named in each table. TRK and TRKB reach the cell through kit inverters (sg13g2_inv_1) with 12 fF of wire.

- `bootsw` loads one switch with the 0.6 pF top plate (cap_cmim) and a share cell, drives VIN through 100 ohm and runs five frames of the 1 us frame timing with the input tracked at 0.6, 1.0, 0.2, 1.0 and 0.6 V. 30 ns after each sampling edge the input moves to the next level, so every hold sees the far end of the range. It prints the largest voltage across any two of gate, drain and source of every device of both cells (and across every capacitor) over the whole run, and names the worst device.
- `bootsw_track` holds five input levels, kicks the plate by 0.4 V at every tracking start as the DAC reset does, draws 20 uA from the plate for 100 ns in mid-track to read the on-resistance, and moves VIN to the far end of the range right after sampling. It runs three times, with TRKB 100 ps early, aligned and 100 ps late.
- `bootsw_sine` samples a 0.8 V peak differential sine at 468.75 kHz with a pair of switches, 32 conversions at 1 MS/s.

On-resistance, TRKB aligned (bootsw_track):

| VIN | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| tt | 193 ohm | 205 ohm | 238 ohm | 260 ohm | 306 ohm |
| ss_cold | 274 ohm | 299 ohm | 377 ohm | 429 ohm | 557 ohm |
| ff_hot | 180 ohm | 188 ohm | 207 ohm | 219 ohm | 243 ohm |

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| on-resistance over all skews, max | 315 ohm | 586 ohm | 246 ohm | bootsw_track |
| settling to 0.35 mV after a 0.4 V kick, worst | 3.0 ns | 5.4 ns | 2.3 ns | bootsw_track |
| pedestal (charge injection), range over VIN and skew | -7.6 to -8.9 mV | -5.9 to -7.5 mV | -9.3 to -10.3 mV | bootsw_track |
| hold leakage over 400 ns, worst | 2.1 uV | 0.4 uV | 73 uV | bootsw_track |
| feedthrough of a 0.8 V input step in hold | 2.2 uV | 1.5 uV | 20.5 uV | bootsw_track |
| top plate against the input at the end of tracking | under 1 uV | under 1 uV | 1.4 uV | bootsw |
| settling from the previous held value to 0.35 mV | 2.3 ns | 3.9 ns | 1.7 ns | bootsw |
| gate boost over VIN in mid-track, least | 0.958 V | 0.872 V | 1.026 V | bootsw |
| differential held gain | 0.9979 | 0.9976 | 0.9980 | bootsw_sine |
| distortion of the held values, rms | 13.2 uV | 11.1 uV | 15.7 uV | bootsw_sine |
| third harmonic | 3.9 uV | 2.8 uV | 4.2 uV | bootsw_sine |

The runs are `signoff sim signoff/quesar.toml BENCH --corner CORNER` with the output in build/signoff/h2_track_{tt,ss,ff}, h2_sine_{tt,ss,ff} and h2_bootsw_{tt,ss_cold,ff_hot}. The `bootsw` bench prints "under 1 uV" as 0, because the plate and the input agree to the solver's resolution at tt and ss_cold.

Settling needs well under 1 % of the 625 ns tracking phase, and the distortion is under a sixth of the 100 uV budget. The on-resistance at ss_cold (586 ohm over all skews) stays under the 600 ohm limit, 14 ohm higher than before the pull-down stack was added, because XMGT puts one more drain on the gate node. The pedestal is about 5 fC into the plate and is common to both sides. What differs between the sides makes the 0.2 % gain loss above, and the rest of its signal dependence is in the distortion figure. A TRKB that falls 100 ps early releases the bottom plate before tracking starts, CB then loses a little more charge through XMNT and XMNS, and the on-resistance is up to 5 % higher.

The leakage is the charge that the switch itself passes during the hold, measured through a zero-volt source, over 0.6 pF. The worst case is a plate held at 0.2 V with VIN at 1.0 V, or the reverse. The held plate drifts more than that in bootsw_track (up to 114 uV at ff_hot), because the comparator load stays in reset and its tail node relaxes slowly. A clocked comparator pulls that node down on every decision, so the bench prints that drift apart as held_drift_worst_uv.

The distortion is the rms of what is left when a sine, cosine and offset are fitted to the 32 held differential values, so it includes every harmonic.

## Sampling edge timing

From the `bootsw` runs, in time after the TRK source edge:

| event | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch gate below VIN + 0.3 V | 0.24 to 0.31 ns | 0.35 to 0.41 ns | 0.21 to 0.26 ns |
| bottom plate grounded (bdrv at 0.4 V) | 0.41 to 0.43 ns | 0.63 to 0.67 ns | 0.33 to 0.35 ns |
| share switch closes (EN at 0.3 V) | 1.01 to 1.06 ns | 1.43 to 1.47 ns | 0.83 to 0.84 ns |

When the bottom plate is grounded the switch gate is at most 0.05 V above VIN (VIN = 0.2 V, ff_hot) and below VIN elsewhere, so XMB1 is off. The share switch closes at least 0.57 ns after the sampling switch opens. These times were read from node waveforms that the bootsw deck wrote in its `signoff sim` runs at each corner while the cell was being changed, with the final devices. The committed deck does not write them. The share then settles to 0.1 mV within 12 ns of the 15.6 ns SHR pulse at ss_cold (mid-scale, where the transmission gate is weakest).

## Stress

The project row frontend_stress holds `bootsw.max_terminal_v`, the largest voltage across any two of gate, drain and source of every device of quesar_bootsw and quesar_share, and across their capacitors, at any instant of the `bootsw` run, to the specification's highest supply, 1.32 V. The bench also prints the same figure for its own kit inverters (kit_driver_max_v), whose edges reach TRK, TRKB and SHR.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| max_terminal_v | 1.278 V (XMNS) | 1.206 V (XMNS) | 1.354 V (XCK, node k) |
| XMGC, XMGT | 1.207 V, 1.208 V | 1.094 V, 1.085 V | 1.323 V, 1.344 V |
| XMS | 1.137 V | 1.070 V | 1.197 V |
| kit inverters on TRK, TRKB, SHR | 1.235 V | 1.137 V | 1.343 V |
| any terminal to the bulk | 1.98 V | 1.90 V | 2.06 V |

These come from `signoff sim signoff/quesar.toml bootsw --corner CORNER` with the output in build/bs_tt, build/bs_ss_cold and build/bs_ff, with the final devices.

Before the pull-down stack the cascode XMGC reached 1.65 V drain-source at tt and ss_cold and 1.61 V at ff_hot, and the floating node bp and the share cell's D2 put 1.5 V to 1.6 V on the NOR and delay devices at ff_hot (see the failure notes). At tt and ss_cold the row is met.

At ff_hot the supply is itself 1.32 V, so every device that holds a rail across it in a steady state is at the limit, and each fast edge pushes a node a few tens of millivolts past a rail through gate-drain capacitance or channel charge. The kit's own inverter that drives TRK in the bench reaches 1.343 V by the same mechanism, and TRK's overshoot appears directly across XI1N and XMNS, so no design of these cells can meet 1.32 V with this bench. We cut the kicks on the weakly driven nodes (D1, D2, trk2, bp, bdrv and k) with shorter and smaller devices and small MIMs, which took the figure from 1.405 V to 1.354 V, 11 mV above the kit inverters. The row stays open at ff_hot with those figures and its three attempts in `signoff/pending`.

### Against the kit's rating

The 1.32 V of frontend_stress is the supply's ceiling, not what the devices are rated for, and the figure it judges is the peak of a switching edge (at ff_hot node k is above 1.32 V for at most 141 ps an edge and SHR for at most 172 ps, from the waveforms read in the review of 2026-12-24). The project row frontend_rating holds the same `bootsw` run to the kit's own limits:

| limit | value | where the kit gives it |
|---|---|---|
| drain to source | 1.5 V | header of the lv MOS model parameters ("Maximum drain-source voltage") |
| gate to source, gate to drain | 1.6 V | VGS_MAX and VGD_MAX of the lv MOS model parameters (VDS_MAX there is also 1.6 V) |
| across a cap_cmim | 1.6 V | none: the SG13G2 Process Specification (Rev. 1.2, section 2.12, MIM Capacitor) gives only the breakdown voltage BVMIM, at least 15 V, so we hold the capacitors to the MOS gate limit |

For every device the bench takes the largest drain-source voltage and the larger of the gate-source and gate-drain voltages over the run, and for every capacitor the voltage across its plates. It prints the largest of each and rating_margin_v, the least margin to its limit over all devices, which the row holds at 0 or more.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| max_vds_v | 1.237 V | 1.145 V | 1.354 V |
| max_vgs_vgd_v | 1.278 V | 1.206 V | 1.349 V |
| max_capacitor_v | 1.237 V | 1.119 V | 1.354 V |
| rating_margin_v (tightest device) | 0.263 V (XI1N) | 0.355 V (XI1N) | 0.146 V (XMGD) |

These come from `signoff sim signoff/quesar.toml bootsw --corner CORNER -j 2` on 2026-12-24 (build/dev_bootsw_tt, build/dev_bootsw_ss_cold and build/dev_bootsw_ff_hot), which gave the same max_terminal_v as the table above. The row is met at every corner.

The bulk is another matter. The NMOS devices on the boosted nodes (XMS, XMB1, XMNB, XMGT) and the n-well of the three PMOS on the top plate sit at up to VIN + VDD, 2.04 V above VSS at ff_hot. For the gates this is across an inverted channel at VIN, so the oxide sees about VDD. For the drains and the n-well it is a reverse-biased junction. The schematic uses the kit's sg13_lv_nmos with its bulk at VSS, so no isolated p-well is assumed. Neither row includes the bulk, although the same model parameters give VDB_MAX and VSB_MAX of 1.6 V, which the 1.98 V to 2.06 V above exceed.

## Crossings

Run once outside CI with `signoff sim benches/crossings.toml bootsw --corner NAME` (ff_hot with `--at vdd=1.08`), output in build/signoff/h2_x_bootsw_{ssc,ffl,ssb,ffw}:

| crossing | max_terminal_v (worst device) | settling | boost, least | frontend_stress |
|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.08 V, wcs) | 1.218 V (XMNS) | 3.9 ns | 0.872 V | met |
| ff_hot at 1.08 V (ff, 105 C, bcs) | 1.149 V (XMGC) | 2.4 ns | 0.824 V | met |
| ss_cold_bcs (ss, -40 C, 1.08 V, bcs) | 1.218 V (XMGD) | 3.9 ns | 0.835 V | met |
| ff_hot_wcs (ff, 105 C, 1.32 V, wcs) | 1.396 V (XO2P) | 1.9 ns | 1.069 V | missed, as at ff_hot |

The bcs passives give about 10 % less capacitance, so CB is smaller and the boost least at ss_cold_bcs. The switch tracks at every crossing, and the stress row fails only where the supply is 1.32 V, for the reason above.

## Open points

- The boosted nodes put up to 2.06 V between drain or source and bulk at ff_hot (max_to_bulk_v), above the 1.6 V of VDB_MAX and VSB_MAX in the kit's lv MOS parameters. No row holds it.
- frontend_stress is missed at ff_hot (1.354 V) by the rail overshoot of the logic nodes. Meeting it at a 1.32 V supply needs edges slow enough that no node passes a rail, including the pins driven by kit cells, which reach 1.343 V in the bench.
- At ss_cold the bench's operating point does not converge (gmin and source stepping fail) and ngspice falls back to a transient operating point, which signoff notes. The same happened with the cells before the changes of attempt 3 (`signoff sim` at ss_cold on that tree). The first frame starts 100 ns into the run and every figure is taken from the five frames, but a node that floats at the start is not excluded.
- The leakage margin at ff_hot is 27 %, and the comparator's own gate current (up to 50 pA per input in reset at ff_hot) drains the same plate.
- The share settles to 0.1 mV in 11.8 ns of the 15.6 ns pulse at ss_cold and mid-scale. A wider transmission gate would add charge injection on the plate.
- The disturbance that the start of tracking puts on VIN (the bottom plate is charged from it) was not measured. It settles long before sampling but is seen by the driver.
