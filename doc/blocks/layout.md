# Layout

Each drawn block has its own floorplan script under `layout/`, and `layout/draw.py` writes every GDS into build/layout together with the LVS copies of the schematics. No kit PCell is called and nothing is placed or routed by search: devices stand in rows along the signal path, gates are strapped on poly and metal 1 inside each device, and every net's route is written by hand in its block's function. Differential halves are drawn and routed as mirror images.

| block | script | size (um) | area (um2) | drawn wiring (fF) | schematic estimate (fF) |
|---|---|---|---|---|---|
| quesar_precharge | layout/precharge.py | 57.1 x 124.4 | 7098 | 271 | 43 |
| quesar_xdet | layout/xdet.py | 63.1 x 40.9 | 2578 | 207 | 20 |
| quesar_comp | layout/comp.py | 23.0 x 42.8 | 984 | 54 | 9 |
| quesar_cdac | layout/cdac.py | 63.0 x 77.8 | 4907 | 716 | 35 |
| quesar_auxdac | layout/auxdac.py | 54.8 x 78.1 | 4282 | 244 | 22 |
| quesar_pcd_pair | layout/draw.py | 136.2 x 205.3 | 27963 | | |

Areas are signoff's figures and wiring is the sum of the extracted wire capacitance on signal nets as `tools/wiring.py` prints it (runs of 2026-12-25 listed below). Each block's own spacing check (`Sheet.check` in layout/xdet.py, `Floor.shorts` in layout/precharge.py) runs before its cell is written.

## Shared primitives

`layout/draw.py` holds the layers, rectangles and via stacks, the rppd strip with the kit's end heads, the cap_cmim with its Vmim array and plate tabs, the tap ring, and the pair's top cell. Device classes live with the floorplan that introduced them: `Fingers` and `Sheet` in layout/xdet.py (used by the CDAC and aux arrays too), `Strip` and `Floor` in layout/precharge.py (used by the aux drivers). All dimensions are integer nanometres on the 5 nm grid.

## Pre-charger

Eleven rows, each in its own tap ring, from the bottom: the weak pull-down chain, the ready inverters, the weak pull-up with MPX and the ready stage's PMOS, the NMOS mirror array, the NMOS cascodes, the passive row (RS and RP as rppd strips, XCG), the PMOS mirror, the PMOS cascodes, the output source, the switches with the switch-gate NAND, and the discharge and boost-sense devices. Each row carries metal 2 rails for the nets its devices take out, S/D stripes go down on metal 1 to the rails below and gates up to the rails above, and nets cross between rows on metal 3 risers placed per net. VSS and VDD run up on metal 3 over the ring sides. Shifts line up devices that share a riser (MN3 over MN1, MPD under the decap's top plate, the switches over MPD).

- NMOS mirror: thirteen 2u / 2u units ordered MN2 MN5 MN2 MNS MN2 MN2 MN1 MN2 MN2 MNR MN2 MN5 MN2 with a dummy at each end, so MN1 sits at the centre of MN2 and MN5 is symmetric about it.
- PMOS mirror: MP1, MP2 and MP5 as 1u / 2u units ordered MP1 MP2 MP5 MP5 MP2 MP1, dummies at the ends.
- Output source: sixteen 3u / 0.5u units, MPD between two and three MPO units, five MPB units at each end, a dummy at each end.
- The start-up node su runs on its own rail and riser with no neighbour on CHG or swg.

## Crossing detector

Five rows from the bottom: the first tail with its enable and the IB diode (MT1, ME1, MB0), the input pair, the rppd loads, the second stage with the threshold and sense devices and the NMOS of the latches (flipped, gates up), and the PMOS row above it. The gates and latches are columns, each NMOS under its PMOS with the inputs in the same order.

- Input pair: one active of sixteen 5u / 2u fingers in pairs around shared drains, ABBAABBA, with a dummy gate on t1 at each end.
- Loads: two straight 21 um strips, x1 and x2 at the inner ends and VDD at the outer ends. x1 and x2 are mirror images with the same bar length and risers at +-4.46 um.
- Second stage: M3 and M4 each as two fingers placed symmetrically about the axis, MN3 and MN4 sharing VSS. ML1/MO1 on the left and ML2/MO2 on the right interleave as copy, diode, copy, copy, diode, copy, so the two sides mirror each other.
- Dummies stand on their own islands tied to VSS, so no junction is added to y1, y2 or z.
- Threshold load and sense inverter are built from unit fingers: the sense inverter is two fingers of the load's size.

Dummies are not in the schematics. Each one has all its terminals on one net, so LVS drops it.

## Comparator

From the bottom: the tail XMT as two 0.5 um fingers on the axis, the input pair, the NMOS row (XM3, XM4 and the output stage's NMOS), a channel of six metal 3 tracks, the PMOS row (XM5, XM6, the resets XR1 to XR4 and the output stage's PMOS), and XCX1 and XCX2 side by side about the axis at the top, furthest from the inputs. Side 1 (x1, y1, s1, OUTN) is on the left and side 2 is its mirror, drawn by one code path with the nets swapped.

- Input pair: XM1 and XM2 each as four 4 um fingers, ABBA with two fingers around each shared drain and a dummy on the tail at each end. x1 and x2 run on full-width bars with the tail bar between them and rise on metal 4 at +-1.65 um.
- y1 and y2, and OUTN and OUTP, each take two tracks and swap them at the axis, so each twin sees the same neighbours over the same length.
- INP and INN leave on metal 3 at +-2.82 um at the bottom edge, OUTN and OUTP on metal 4 at +-5.9 um at the top, and CLKC runs on metal 5 along the axis.

## Capacitor DAC

One side of the split DAC is a 17 x 16 array of unit sites at 2.55 um x 2.56 um, 258 units on TOP and fourteen free sites whose plates are tied to VSS. Every element is point-symmetric about the array centre, so its centroid is the array's:

| column (and its mirror) | upper half / lower half |
|---|---|
| 0 (16) | A7 / B7 |
| 1 (15) | B6 / A6 |
| 2 (14) | B7 / A7 |
| 3 (13) | A7 / B7 |
| 4 (12) | A6 / B6 |
| 5 (11) | B7 / A7 |
| 6 (10) | A5 / B5 |

The mirror column holds the same element at row 15 - r. Columns 7 to 9 hold bits 4 to 0 and the monotonic units, with the free sites at their top and bottom ends, where TOP leaves the array. A ring of dummy units 3.74 um out has every plate on VSS.

- Top plate: one TopMetal1 sheet over the array, reaching half a gap past the outer plates so that outer units match inner ones.
- Shield: metal 4 strips on VSS exactly under the gaps between the metal 5 bottom plates, solid under the ring. Bottom-plate wiring runs below it (metal 3 drops, metal 2 column tracks, one metal 3 bus line per net, A lines apart from B lines), so every unit has the same 0.22 fF to TOP.
- Drivers: three rows below the bus (PMOS in the VDD well, NMOS, PMOS in the VDEC well with the reset switch).
- P side: the same cell reflected about a vertical axis; with the point-symmetric map every element keeps its centroid, TOP stays at the top middle and the controls at the bottom edge. The ADC-level pair is not drawn yet.

## Auxiliary DAC

Thirteen value rows between a dummy row at the top and one at the bottom. The A and B halves are mirror images about a TopMetal1 spine that carries TOP over a metal 4 shield on VSS. Each half-row holds, from the spine outwards, the top cap, the middle node's TopVia1 with the reset switch under its plate, the shunt, the two series caps and the plate's driver. The series pair follows its own shunt, so the middle node's TopMetal1 is as short as the shunt allows.

## Pair under one top cell

quesar_pcd_pair places the pre-charger and the detector side by side, eleven metal 3 port tracks above them and the two 63.2 um cap_cmim of quesar_cdec above the tracks, wired as in quesar_adc. The reservoir slides right until each of its terminals drops to its track 1 um clear of every block spine, whatever the blocks' widths.

## Sign-off results

All runs are `signoff run signoff/NAME.toml -j 2` (the pair with `-j 3`) on the layouts written by the present scripts, 2026-12-25 between 01:20 and 02:55 UTC, and each gave SIGNOFF PASS with DRC clean on the kit deck and LVS matched.

| configuration | row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| quesar_precharge | startup_extracted (us) | 0.0099 | 0.046 | 0 | at most 10 |
| quesar_xdet | crossing_offset (mV) | -0.18 | -0.43 | 2.05 | at most 8 |
| quesar_pcd_pair | pcd_in_tracking (ns) | 71.3 | 98.3 | 55.6 | at most 625 |
| quesar_pcd_pair | crossing_offset (mV) | -0.57 | -0.77 | 1.69 | at most 8 |
| quesar_comp | trip_offset, sigma of 30 fixed-seed samples (mV) | 2.57 | | | at most 3 (tt) |
| quesar_cdac | msb_weight (%) | -0.039 | -0.036 | -0.043 | within +-0.05 |
| quesar_auxdac | aux_settling_extracted (ns) | 0.91 | 1.15 | 0.78 | at most 12 |

The CDAC's MSB bound comes from the cap-mismatch line of 200 uV rms (Architecture and budgets, Budgets): an MSB weight error e adds a square wave of 256 e LSB rms to a full-scale sine, and 200 uV is 0.124 LSB. The comparator's bound is the specification's 3 mV sigma for the untrimmed offset of VDEC (Binding rows), which shifts every code alike as the comparator's offset does; the architecture's budgets have no line for comparator offset. The aux settling bound is the 12 ns that the conversion frame gives the DAC, to a quarter LSB. Stretch rows, printed and gating nothing:

| configuration | figure | tt | ss_cold | ff_hot | schematic |
|---|---|---|---|---|---|
| quesar_cdac | top-plate parasitic over the array (%) | 4.38 | 4.04 | 4.77 | 3.25 with its 18 fF estimate (tt) |
| quesar_cdac | whole top-plate capacitance (fF) | 634 | 685 | 583 | 551 without wire loads (tt) |
| quesar_auxdac | worst coupling deviation from the heading (Cu) | 0.032 | 0.029 | 0.034 | within 0.008 |

On the pcd_pair bench every frame had one CHG pulse, and the three frames of the largest droop agree within 20 uV. The detector's delay from the crossing to CHG is 1.98, 4.51 and 1.27 ns at tt, ss_cold and ff_hot.

## Drawn wiring

The redraw took the pre-charger from 628 fF to 271 fF of signal wiring and the detector from 458 fF to 207 fF. The couplings that the review of the plan named are gone: x1 to x2 is 0.26 fF (was 6.6), sn to i1 0.65 fF (was 7.5), and su has no coupling to CHG (was 7.7). The pair's first stage is balanced, x1 10.5 fF against x2 10.8 fF and y1 8.9 fF against y2 8.9 fF. The largest couplings left are b2 to rs (7.8 fF) and b2 to b5 (6.4 fF) in the pre-charger's mirror row, both bias nodes at DC.

The drawn comparator's twin nodes are balanced within 0.1 fF (x1 9.08 fF against x2 8.99 fF, y1 6.98 fF against y2 6.90 fF, OUTN 7.72 fF against OUTP 7.73 fF). With no mismatch its trip point is +0.13 mV at tt (+0.11 mV at ss_cold, +0.17 mV at ff_hot) against -0.01 mV for the schematic, left by the input gate bars on two levels (INP 1.80 fF to VSS, INN 2.15 fF). Over the same 30 seeds the schematic gives 3.00 mV of sigma at tt and the extracted comparator 2.57 mV, but each finger of the drawn pair is a device with its own draw, so the two are different samples, and 30 samples leave the sigma uncertain by about 13 %. On comp_resolve at ss_cold (a run outside CI) the extracted comparator resolved its worst decision in 6.11 ns against 4.49 ns for the schematic, within the 12 ns budget, with no wrong decision.

The arrays carry far more wiring than their schematics estimate. The CDAC's MSB plates carry 166 fF each, 53 fF of it to VSS and 36 fF between PA7 and PB7, against 3.2 fF estimated; at every reset the reservoir supplies the plate-to-VSS charge. In the aux array each middle node carries 3.5 fF to 4.5 fF (0.2 fF estimated) and TOP 22 fF (9 fF estimated). The minimum TopMetal1 width makes each top cap's TopMetal1 overhang its MIM on the way to the spine, which adds 0.38 fF to 0.49 fF between TOP and each middle node, and the extracted couplings lie 0.013 Cu to 0.034 Cu above their headings. The shunts are sized by tools/aux_weights.py against a wire load to VSS only and have not been re-chosen with these couplings.

The main configuration simulates the pre-charger and the detector extracted. It still simulates the CDAC, the aux array and the comparator from their schematics with the estimated wire loads, so no whole-ADC figure includes the arrays' drawn wiring yet (signoff/pending).

## The arrays extracted in the whole ADC (trial, not taken)

A trial branch simulated both arrays extracted in the main configuration, with the model reading the extracted netlists (A and B halves averaged, the largest difference 0.010 Cu, and every plate-to-VSS, plate-to-plate and middle-node coupling as a capacitor of its own). Only tt was run (`signoff sim signoff/quesar.toml model` and `dc_codes`, 2026-12-25 between 02:40 and 03:30 UTC). Circuit and model still agree, but the converter does not meet its rows:

| figure at tt | schematic arrays (CI run of 2026-12-24, 23:49 UTC) | extracted arrays (trial) |
|---|---|---|
| codes_match, largest code difference (circuit against model) | 1 LSB | 1 LSB |
| codes at +0.784 V and -0.784 V (circuit) | 1010, 14 | 1023, 0 (clipped) |
| droop before recharge (circuit block frame, budget 45 mV) | about 30 mV | 80.4 mV |
| SNDR (model) | 57.49 dB | 48.22 dB |
| SFDR gain of the compensation (model, at least 8 dB) | 16.75 dB | 5.84 dB |
| largest aux weight error (model) | 0.018 Cu | 0.698 Cu |
| full scale (model) | 1.630 V | 1.558 V |

The cause is the CDAC's bottom-plate wiring: each MSB half carries 53 fF to VSS and 36 fF to the other half, and the MSB and bit-6 halves 29 fF to each other, against 3.2 fF estimated, so VDEC falls about 29 mV during a conversion and the later steps shrink by about 3 %. The aux array cannot make up for it, since values 3 and 7 would need -0.88 Cu and -1.02 Cu against the about 0.69 Cu that an attenuator reaches. The fix belongs in the CDAC's floorplan: bottom-plate routes far shorter than the present column tracks and bus, and no A line beside a B line. The trial also left two questions open: the circuit droops 12.5 mV to 13.2 mV in step 1 against 8.4 mV in the model (about 58 fC of each frame not accounted for, while steps 2 to 10 agree within 0.1 mV), and extraction adds 0.22 fF between TOP and each unit's plate beside the cap_cmim device itself, which may count the MIM's edge twice.

## Open points

- Mismatch was not run on any drawn block's own configuration.
- Wire resistance is not extracted (capacitance only), and antenna and density rules are not run.
- The P and N sides of the arrays and the macro's floorplan are not drawn.
