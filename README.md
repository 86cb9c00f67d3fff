# quesar

quesar is a 10-bit, 1 MS/s SAR ADC hard macro on IHP SG13G2 for supply-droop and sensor
monitoring. It needs no reference buffer. The capacitor DAC draws its charge from a 12 pF
cap_cmim reservoir (VDEC) that a discrete-time pre-charger tops up to VREF while the input is
tracked, and an auxiliary DAC cancels the code-dependent droop of switching steps 2 and 3, as in
"SAR ADC with a DAC-compensated discrete-time reference driver" (Section II-D). Redundancy (a
second weight of 8) absorbs the droop of the later steps.

```
 VINP ─[bootsw]─┬─ TOPP ─[share]─[cdac P + aux P]═╗          VREF ─────────────┐
                │                                 ║ VDEC                       │
 VINN ─[bootsw]─┼─ TOPN ─[share]─[cdac N + aux N]═╣◄── CDEC (cap_cmim, 12 pF)  │
                │                                 ║      ▲ about 25 uA, switched│
             [comp] StrongARM                     ║ [precharge] ◄─CHG─ [xdet] OTA + gates ─► PCD
                │ OUTP/OUTN                       ║  beta mult. ─IB, BRDY─►  ▲ ARM, DETEN
 CLK, RST_N, COMP_OFF ─► [quesar_ctrl] ───────────╨─ DX/DY/MX/MY, AX/AY, TRK, SHR, CLKC ─► DOUT[9:0], DRDY
```

## Results

<!-- results: written by tools/results.py; do not edit by hand -->
Every figure below comes from the CI run of 2026-12-23, 22:53 UTC (`.ci/run` on a clean clone, 1521 s wall and 166 min CPU on 8 cores): the worst value at each corner, as `signoff run` printed it. A row without figures is not built yet; its reason is in `signoff/pending`.

| configuration | row | limit | tt | ss_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|---|
| quesar | codes_match | at most 1.5 LSB | 1 | 0 | 1 | transistors, schematic with estimated wiring | met |
| quesar | converts_tt | at most 1.5 LSB | 1 |  |  | transistors, schematic with estimated wiring | met |
| quesar | sndr | at least 55 dB | not built |  |  | model | open, in signoff/pending |
| quesar | sfdr_gain | at least 8 dB | not built |  |  | model | open, in signoff/pending |
| quesar | pcd_in_tracking | at most 625 ns | 49.96 | 62.96 | 42.5 | transistors, schematic with estimated wiring | met |
| quesar | vdec_offset | at most 3 mV | 1.893 (sigma of 30 samples) |  |  | transistors, schematic with estimated wiring | met |
| quesar | power | at most 100 uW | 57.97 |  |  | transistors, schematic with estimated wiring | met |
| quesar | startup | at most 10 us | 0.007195 | 0.03281 | 0 | transistors, schematic with estimated wiring | met |
| quesar | logic_bench | at most 0 | 0 |  |  | RTL | met |
| quesar | logic_reset | at most 0 | 0 |  |  | RTL | met |
| quesar | flow_routed | at most 0 | 0 |  |  | routed logic | met |
| quesar | flow_setup | at least 0 ns | 1.41 |  |  | routed logic | met |
| quesar | flow_hold | at least 0 ns | 0.127 |  |  | routed logic | met |
| quesar | flow_derate | at least 5 % | 5 |  |  | routed logic | met |
| quesar | no_clipping | at most 0 | 0 | 0 | 0 | transistors, schematic with estimated wiring | met |
| quesar | frames_marked | at most 0 | 0 | 0 | 0 | transistors, schematic with estimated wiring | met |
| quesar | reset_discharge | at most 10 mV | 0.01559 | 0.01185 | 0.1758 | transistors, schematic with estimated wiring | met |
| quesar | vdec_leakage | at most 15 nA |  |  | 9.197 | transistors, schematic with estimated wiring | met |
| quesar | one_recharge | at least 1, at most 1 | 1 | 1 | 1 | transistors, schematic with estimated wiring | met |
| quesar | repeat_spread | at most 1 mV | 0.001 | 0.005 | 0.006 | transistors, schematic with estimated wiring | met |
| quesar | one_rise | at most 1 | 1 |  |  | transistors, schematic with estimated wiring | met |
| quesar | vdec_offset_ff_low | at most 3 mV |  |  | 2.216 (vdd=1.08, sigma of 30 samples) | transistors, schematic with estimated wiring | met |
| quesar | bias_saturated | at least 0 mV | 35.41 | 21.95 | 46.92 | transistors, schematic with estimated wiring | met |
| quesar | bias_saturated_ff_low | at least 0 mV |  |  | 36.64 (vdd=1.08) | transistors, schematic with estimated wiring | met |
| quesar | frontend_stress | at most 1.32 V | 1.303 | 1.217 | 1.405 | transistors, schematic with estimated wiring | open, in signoff/pending |
| quesar_pcd_pair | pcd_in_tracking | at most 625 ns | 49.9 | 63.04 | 42.58 | transistors, extracted | met |
| quesar_precharge | startup_extracted | at most 10 us | 0.03263 | 0.1189 | 0.01419 | transistors, extracted | met |
| quesar_xdet | crossing_offset | at most 8 mV | 8.336 | 6.545 | 13.62 | transistors, extracted | open, in signoff/pending |

Stretch rows: quesar: stretch row sfdr, not measured: there is no [[bench]] named model yet.
<!-- end of results -->

![codes against the model](doc/plots/codes_vs_model.png)
![VDEC over the frames of the tt run](doc/plots/vdec_frames_tt.png)

The first plot shows circuit code less model code for every frame that DRDY marked in
`dc_codes` and `sweep`. The second shows VDEC over the five frames of the `dc_codes` run at tt:
the reservoir charges from empty in the first tracking phase, droops by about 30 mV over each
conversion and the reset of the plates, and is topped up to about 2 mV above VREF. Both are made
by `tools/plots.py` from the same CI run; the table is written into this file by
`tools/results.py` from that run's `build/signoff/*/report.json` and `spec/values.csv`.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic supply, same range as VDD |
| VSS | supply | ground |
| VREF | input | reference, 0.8 V; drawn from only while the detector compares |
| VINP, VINN | input | differential input, common mode 0.6 V, 1.6 V peak-to-peak differential full scale |
| CLK | input | 32 MHz clock; a frame is 32 cycles (20 tracking, 11 decisions, 1 spare) |
| RST_N | input | asynchronous reset, released synchronously; hold at least 10 us after VDD is up |
| COMP_OFF | input | compensation off (aux DAC idle), taken at the start of each frame |
| PCD | output | pre-charge done: the reservoir reached VREF in this tracking phase |
| DOUT9..DOUT0 | output | conversion result, updated at cycle 0 |
| DRDY | output | one-cycle pulse at cycle 0 marking DOUT valid (its frame's recharge finished in time) |

## Use

The main job converts mid-scale, quarter-scale and both ends of the range with the whole ADC at
transistor level (logic as RTL in ngspice's d_cosim) at the typical corner, and prints each
frame's code beside the error-and-noise model's, with the model's parameters from its block runs:

    make demo

The tests (unit tests of the measurement code, the RTL ramp test, the sizing tables, the layouts,
and `signoff run` on every configuration in signoff/) are run by:

    make test

The project needs ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts, KLayout, Magic, Netgen,
the IHP SG13G2 PDK and the `signoff` command, which judges every row of the specification and
runs every bench. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. What is not
met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints with its
wall and CPU time. Design runs of one bench go through
`signoff sim signoff/quesar.toml BENCH --corner X`; the crossings of `doc/corners.md` through
`benches/crossings.toml`.

## Where this departs from the specification's text

- The pre-charger's output source is about 25 uA at tt, not "about 0.4 mA". A 0.4 mA source
  overshoots VREF by more than the smallest droop, so the next frame would skip its recharge
  (review finding F2 in `doc/design_review.rst`). No row holds the current.
- The datasheet asks for 10 us of reset after VDD is up. The whole-ADC benches hold reset for
  0.5 us after a 0.31 us ramp (0.31 us in the sweep and power runs), to keep CI's CPU time down;
  the bias starts within 0.04 us at every corner (`startup`).
- The auxiliary DAC's drawn couplings are the model's ideal weights at tt from an earlier cut;
  `dc_codes` prints each corner's ideal weights beside them. Choosing them from all three corners
  comes with the model's spectra.
- The pre-charger and detector are drawn, and their own configurations and the pair's simulate
  the extracted netlists. The main configuration still simulates their schematics with estimated
  wire loads (`signoff/pending`, extracted_in_main).

## Tester procedure

DOUT is valid on the cycle-0 edge at which DRDY is high. A frame whose reservoir did not reach
VREF in its own tracking phase is not marked, so after reset the first marked code may come from
the second frame (at ss_cold it does). COMP_OFF high switches the auxiliary DAC off for whole
frames, so a test can record a spectrum with and without the compensation and compare their SFDR.
PCD high during tracking shows that the pre-charger and detector finished; a tester can count
PCD pulses against frames to check that no frame skipped its recharge.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, each device with its sizing reason |
| rtl/ | conversion control in SystemVerilog and its testbenches |
| logic/ | synthesis to sg13g2 cells, the SPICE netlist writer, the d_cosim wrapper, the flow |
| layout/ | the gdstk script that draws the pre-charger, the detector and the pair |
| model/ | the error-and-noise model (Python) and the decks of the block runs it takes its parameters from |
| benches/ | signoff decks and command benches; benches/blocks/ holds each block's own benches |
| tools/ | the gm/ID and delay tables (`make tables`) and the datasheet plots |
| doc/ | datasheet, block notes, design failures, corners and crossings, the review table |
| signoff/ | the configurations, the locked limits and the pending list |
