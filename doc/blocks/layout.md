# Layout of the pre-charger and the crossing detector

The pre-charger and the crossing detector are drawn by one gdstk script, `layout/draw.py`, which writes build/layout/quesar_precharge.gds, build/layout/quesar_xdet.gds and build/layout/quesar_pcd_pair.gds. The third holds both blocks and the 12 pF reservoir under the top cell quesar_pcd_pair, wired as in quesar_adc. Every device is drawn by the script itself, no kit PCell is called, and Magic recognises all of them.

## Drawing style

The script draws five things:

- a MOSFET strip: one active with a row of gates, every S/D stripe contacted, gate contacts on poly heads above the active;
- an rppd strip of 0.5 um with the kit's end heads (PolyRes, SalBlock, EXTBlock, pSD as the kit's PCell draws them);
- a cap_cmim with its Vmim array, a TopMetal1 tab to a TopVia1 on a Metal5 island for the top plate, and a Metal5 tab for the bottom plate;
- a 0.3 um tap ring, P+ to the substrate or N+ in an NWell;
- via stacks and straight wires.

Devices stand side by side in rows, and each row has its own tap ring (N+ in an NWell around PMOS rows, P+ around NMOS and passive rows). A second P+ ring surrounds the whole block. Between two rows lies a routing channel of Metal3 tracks. Stubs from the row below reach it on Metal2 and stubs from the row above on Metal4, so a net between neighbouring rows needs one track. A net that lands in more than one channel gets a vertical Metal5 spine over the rows, placed near the middle of its own stubs. Ports are labelled on their Metal5 spines at the top edge of each block, and on Metal3 tracks in the pair.

All dimensions are integer nanometres on the 5 nm grid. Contacts sit 0.14 um from the gate at every width, as the kit's PCell draws them under 0.3 um, so narrow and wide devices share one pitch.

## Floorplans

The pre-charger (69 um x 145 um, 10001 um2) has eleven rows, from the bottom:

| row | devices |
|---|---|
| NMOS | the weak pull-down stack MNB1 to MNB6, in two strips of three 0.15u / 10u gates |
| NMOS | switch-gate NAND3 (MGN1 to MGN3), MIN, MR1N, MR2N, discharge pair MND1 and MND2, injector MNI |
| NMOS | cascodes MN3, MN4 and MN6, 2 um fingers |
| NMOS | mirror array: MN1, MN2, MN5, MNS and MNR as thirteen 2u / 2u units with a dummy at each end |
| passive | RS (5 x 26 um) and RP (4 x 20 um) as rppd strips in series, a dummy strip at each end, and XCG |
| PMOS | MP1, MP2 and MP5 as 1u / 2u units ordered MP1 MP2 MP5 MP5 MP2 MP1, dummies at the ends, then MPX and MPY |
| PMOS | cascodes MP3, MP4 and MP6, sixteen 2 um fingers each |
| PMOS | output source: five MPO units beside the MPD unit, five MPB units at each end, one dummy at each end |
| PMOS | switches MSW1 and MSW2, boost switch MSWB, MEP1, MBP, switch-gate NAND3 (MGP1 to MGP3), MIP, MR1P, MR2P |
| NMOS | boost sense MEN1 and MBN |
| PMOS | weak pull-up stack MPU1 to MPU3 |

The detector (49 um x 128 um, 6320 um2) has eight rows, from the bottom: tail mirrors and enables (MT1, MT2, MB0, ME1, ME2), the input pair, the rppd loads with XCK, the second-stage pair M3 and M4, the output loads with the threshold and sense inverters (PMOS), the output mirror with the threshold and sense inverters and the CHG pull-downs (NMOS, flipped so that its gates face the PMOS row), then the PMOS and the NMOS gates of the latches.

The pair (133 um x 226 um) places the pre-charger and the detector side by side, eleven Metal3 port tracks above them, and the two 63.2 um cap_cmim of quesar_cdec above the tracks.

## Matching

- Input pair XM1 and XM2: one active of 16 fingers of 5u / 2u, pairs of fingers around a shared drain in the order ABBAABBA (common centroid in one dimension), with a dummy gate at each end tied to the tail t1 so that the dummy is shorted.
- Loads XR1 and XR2: two 21 um strips between two dummy strips tied to VSS, each load with one dummy and one load beside it.
- Second stage: M3 and M4 as ABBA around a shared tail, MN3 and MN4 as ABBA around shared VSS, each with shorted end dummies. ML1 with MO1 and ML2 with MO2 interleave their finger pairs as copy, diode, copy, copy, diode, copy.
- Beta multiplier and mirrors: the NMOS units are ordered MN2 MN5 MN2 MNS MN2 MN2 MN1 MN2 MN2 MNR MN2 MN5 MN2, so MN1 sits at the centre of MN2 and MN5 is symmetric about it. MP1, MP2 and MP5 are split into two 1 um fingers each and ordered common-centroid.
- Output source: sixteen equal 3u / 0.5u units. MPD has two MPO units on one side and three on the other, and the ten MPB units sit outside them, five at each end.

Dummies are not in the schematics. Each one has all its terminals on one net, so LVS drops it.

## Sign-off results

Each configuration is of kind analog, with the corners tt, ss_cold and ff_hot of the project's limits. All runs are `signoff run signoff/NAME.toml -j 2` of the named configuration on the layouts written by the present script (2026-12-24), and each gave SIGNOFF PASS.

| configuration | DRC (kit deck) | LVS | wiring | rows | verdict |
|---|---|---|---|---|---|
| quesar_precharge | 0 errors | 53 devices, 7 ports match | 628 fF | startup_extracted, at most 10 us (worst 0.124 us, ss_cold) | PASS |
| quesar_xdet | 0 errors | 66 devices, 10 ports match | 458 fF | crossing_offset, at most 8 mV (worst 5.39 mV, ff_hot) | PASS |
| quesar_pcd_pair | 0 errors | 121 devices, 11 ports match | 1148 fF | pcd_in_tracking, at most 625 ns (worst 94.8 ns, ss_cold); crossing_offset, at most 8 mV (worst 5.74 mV, ff_hot) | PASS |

The detector's layout did not change. Device counts are after parallel fingers are merged and dummies dropped. The planted fault layout_short_source (MPO drawn with four units) is caught by LVS of quesar_precharge (W = 12 um against 15 um).

LVS compares each layout with a copy of the schematic that the script writes without the `CW` wire-load lines, because signoff refuses ideal elements. The devices and nets are those of the cells.

## Extracted against schematic

The schematic figures come from `signoff sim ... --schematic` of the same bench (schematic without wire loads), the extracted ones from `signoff sim` of the bench, all on 2026-12-24 with the 12.5 uA source. xdet_crossing always simulates the pre-charger's schematic with its wire loads.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias within 10 % after VDD is up (us), schematic | precharge_startup | 0.0003 | 0.023 | 0 |
| bias within 10 % after VDD is up (us), extracted | precharge_startup | 0.027 | 0.124 | 0.015 |
| IB into the detector's diode (uA), schematic / extracted | precharge_startup | 1.242 / 1.229 | 0.842 / 0.834 | 1.880 / 1.859 |
| VDEC - VREF at sampling (mV), schematic | xdet_crossing | -0.81 | -0.97 | 0.86 |
| VDEC - VREF at sampling (mV), extracted | xdet_crossing | 2.69 | 2.14 | 5.39 |
| overshoot (mV), schematic / extracted | xdet_crossing | -1.76 / 1.02 | -1.68 / 0.65 | -0.64 / 2.95 |
| delay, crossing to CHG (ns), schematic / extracted | xdet_crossing | 1.53 / 5.14 | 3.60 / 9.17 | 0.80 / 3.42 |
| VDEC - VREF at sampling (mV), extracted | pcd_pair_crossing | 2.85 | 2.24 | 5.74 |
| pre-charge-done after the largest droop (ns), extracted | pcd_pair | 69.0 | 94.8 | 54.1 |
| VDEC - VREF at sampling, largest droop (mV), extracted | pcd_pair | 2.52 | 2.09 | 4.59 |

Every frame of pcd_pair had exactly one CHG pulse, and three frames of the largest droop agree within 5 uV. On the schematic the slower ramp leaves VDEC under VREF at tt and ss_cold. The turn-off compensation is sized for ff108 and takes back more charge than the pair puts in at the slower corners (Crossing detector, Sizing), and the schematic's short delay leaves too little overshoot to cover that.

The pre-charger holds its row with a wide margin. IB moves by 1 % or less, partly because RS is drawn as five strips in series and each strip adds its two heads (about 70 ohm each).

## Detector speed after extraction

With the 25 uA source the detector missed its row at tt (8.34 mV) and at ff_hot (13.62 mV). The row's 8 mV is the budget of 15 mV for overshoot plus three sigma of offset (Architecture and budgets, Budgets), less three times the largest offset sigma of 2.3 mV. The schematic carried 1 fF to 5 fF of estimated wire load per node, and the extracted nodes carry much more:

| node | x1 | x2 | y1 | y2 | z | out | en | sn | i1 | set | CHG |
|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted wiring (fF) | 28.8 | 26.4 | 33.6 | 28.9 | 32.3 | 27.2 | 21.9 | 19.3 | 18.1 | 20.8 | 8.5 |

We added these capacitances to the schematic one group at a time (xdet_crossing at ff_hot, outside CI). The sense chain (sn, i1, set, CHG) adds 1.05 ns of delay, the output node 0.16 ns, the second stage 0.22 ns and the first stage 0.22 ns. With all of them the schematic read 12.3 mV. Tripling MI1, MI2 and XMCHGN3 gave 11.9 mV, and tripling the threshold and sense inverters together with MI1 gave 13.4 mV, so neither sizing step recovered the row. The pre-charger's source was then halved to 12.5 uA at tt, which halves the ramp that the delay turns into overshoot, and the row is met at every corner (see the table above). The detector's delay is unchanged at about 3.4 ns at ff_hot and grows to 9.2 ns at ss_cold, where the slower ramp gives the amplifier less overdrive.

## Notes for the benches

- The detector's off latch has no defined state if DETEN is already high while VDD comes up. The pcd deck raises DETEN 50 ps into the run. On the extracted pair the latch came up set at tt and ff_hot, the amplifier stayed off, and VDEC ran to about 1.2 V in the first frame. pcd_pair therefore holds DETEN low until cycle 31 of the first frame, as the logic does through reset. The schematic pcd deck will meet the same case once the blocks are extracted in the main configuration.
- The operating point of xdet_crossing failed at ss_cold on the extracted detector, and ngspice's transient fallback dropped the initial VDEC. The deck now gives nodesets for the idle latches.

## Open points

- Mismatch was run on the extracted blocks only in the vdec bench (Crossing detector, Mismatch), not in the crossing rows of the drawn configurations.
- Wire resistance is not extracted (capacitance only).
