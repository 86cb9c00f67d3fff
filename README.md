# quesar

quesar is a 10-bit, 1 MS/s SAR ADC hard macro on IHP SG13G2 for supply-droop and sensor
monitoring. It needs no reference buffer. The capacitor DAC draws its charge from a 12 pF
cap_cmim reservoir (VDEC) that a discrete-time pre-charger tops up to VREF while the input is
tracked, and an auxiliary DAC cancels the code-dependent droop of switching steps 2, 3 and 4, as
in "SAR ADC with a DAC-compensated discrete-time reference driver" (Section II-D). Redundancy (a
second weight of 8) absorbs wrong decisions, not wrong step sizes: steps 5 to 10 keep a droop of up
to about 1.5 % of their size, which sets the INL of about 1.3 LSB.

```
 VINP ─[bootsw]─┬─ TOPP ─[share]─[cdac P + aux P]═╗          VREF ─────────────┐
                │                                 ║ VDEC                       │
 VINN ─[bootsw]─┼─ TOPN ─[share]─[cdac N + aux N]═╣◄── CDEC (cap_cmim, 12 pF)  │
                │                                 ║      ▲ 12.5 uA, switched    │
             [comp] StrongARM                     ║ [precharge] ◄─CHG─ [xdet] OTA + gates ─► PCD
                │ OUTP/OUTN                       ║  beta mult. ─IB, BRDY─►  ▲ ARM, DETEN
 CLK, RST_N, COMP_OFF ─► [quesar_ctrl] ───────────╨─ DX/DY/MX/MY, AX/AY, TRK, SHR, CLKC ─► DOUT[9:0], DRDY
```

## Results

<!-- results: written by tools/results.py; do not edit by hand -->
Every figure below comes from the CI run of 2026-12-25, 09:22 UTC (`.ci/run` on a clean clone, 2202 s wall and 274 min CPU on 8 cores), as `signoff run` wrote it for each configuration: the worst value over the corners, where it occurred, and the least and greatest. A row without figures is not built yet; its reason is in `signoff/pending`.

`signoff/quesar.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole-ADC codes of four held inputs against the model (transistors) | at most 1.5 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| whole-ADC codes of eight held inputs, compensation on and off, against the model (transistors) | at most 1.5 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| SNDR, -1 dBFS near Nyquist (model) | at least 55 | 57.283 | dB | ff_hot | 57.283 | 58.088 | met on the schematic |
| SFDR gain of compensation over the compensation-off pin (model) | at least 8 | 15.64 | dB | ff_hot | 15.64 | 18.641 | met on the schematic |
| SFDR, -1 dBFS near Nyquist (model) | at least 72 | 68.194 | dB | ff_hot | 68.194 | 71.474 | missed on the schematic (stretch) |
| pre-charge-done after the largest droop, from tracking start (extracted) | at most 625 | 96.309 | ns | ss_cold | 51.448 | 96.309 | met on the schematic |
| static offset of VDEC from VREF, untrimmed (transistors) | at most 3 | 2.2515 | mV | tt, sigma of 30 samples | 2.2515 | 2.2515 | met |
| total power, logic included (transistors) | at most 100 | 86.05 | uW | tt | 86.05 | 86.05 | met on the schematic |
| beta-multiplier start-up after VDD reaches its corner value (transistors) | at most 10 | 0.13131 | us | ss_cold | 0.022956 | 0.13131 | met |
| self-checking RTL bench failures (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset (RTL, Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations (routed logic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, derated (routed logic) | at least 0 | 1.354 | ns | tt | 1.354 | 1.354 | met |
| worst hold slack, slow and fast corners, derated (routed logic) | at least 0 | 0.116 | ns | tt | 0.116 | 0.116 | met |
| on-chip-variation derate used by the flow (routed logic) | at least 5 | 5 | % | tt | 5 | 5 | met |
| end inputs of dc_codes that read 0 or 1023 (review case R1: a clipped end hides gain and droop errors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| frames after the first one after reset that DRDY did not mark (review finding C8; the first frame charges the reservoir from empty and may go unmarked) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| VDEC after 2 us of reset from 1.25 V on a running pre-charger (review case R4) | at most 10 | 0.15792 | mV | ff_hot | 0.00083515 | 0.15792 | met on the schematic |
| net leakage into VDEC with the arrays, pre-charger and detector idle, the budget that keeps VDEC within 0.8 mV from pre-charge-done to sampling (review case F4) | at most 15 | 13.472 | nA | ff_hot | 13.472 | 13.472 | met on the schematic |
| CHG pulses in each frame of the pcd deck (review finding F2) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VDEC at the sampling instants of three frames of the largest droop (review finding F2) | at most 1 | 0.001 | mV | tt | 0 | 0.001 | met on the schematic |
| b1 b2 b3 cases converted with compensation by the RTL on the transistor CDAC and aux arrays (review case R2) | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| step-4 aux values converted with compensation by the RTL on the transistor CDAC and aux arrays (review of the fourth compensated step) | at least 7 | 7 |  | tt | 7 | 7 | met on the schematic |
| largest difference of steps 2, 3 and 4 between the whole ADC and the model over the sweep's frames, with the model taking the circuit's decisions (review case R2) | at most 0.5 | 0.216 | LSB | tt | 0.216 | 0.216 | met on the schematic |
| rising edges of any DAC or aux control within one frame, logic at transistor level (review finding F6) | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| SNDR at -1 dBFS near Nyquist, worst of 20 fixed capacitor mismatch draws, compensation on (model) | at least 55 | 56.277 | dB | ff_hot | 56.277 | 56.471 | met on the schematic |
| missing codes on a static ramp of 16 points per LSB, compensation on, the spectrum's mismatch draw (model) | at most 0 | 1 |  | ss_cold | 0 | 1 | missed on the schematic |
| least DNL on the same static ramp (model) | at least -0.5 | -1 | LSB | ss_cold | -1 | -0.6279 | missed on the schematic |
| largest INL magnitude on the same static ramp, end points fixed (model) | at most 0.5 | 1.3904 | LSB | tt | 1.2706 | 1.3904 | missed on the schematic |
| static offset of VDEC from VREF at ff, 1.08 V, 105 C, 30 fixed-seed samples: the PTAT tail's load drop once pushed the input pair into triode there (transistors) | at most 3 | 2.561 | mV | ff_hot vdd=1.08, sigma of 30 samples | 2.561 | 2.561 | met |
| least VDS - VDSAT over the beta multiplier and its cascoded mirrors, from the transient after start-up (transistors) | at least 0 | 20.695 | mV | ss_cold | 20.695 | 44.911 | met |
| least VDS - VDSAT over the beta multiplier and its cascoded mirrors at ff, 1.08 V, 105 C (transistors) | at least 0 | 36.777 | mV | ff_hot vdd=1.08 | 36.777 | 36.777 | met |
| largest voltage across gate, drain and source of any device, or across any capacitor, of the sampling switch and share cell over track and hold frames at both ends and mid-scale (transistors) | at most 1.32 | 1.354 | V | ff_hot | 1.2059 | 1.354 | missed on the schematic |
| least margin to the kit's rating over every device of the sampling switch and share cell, track and hold frames at both ends and mid-scale: VDS at most 1.5 V, VGS and VGD at most 1.6 V, capacitors at most 1.6 V since the kit gives cap_cmim only a breakdown of at least 15 V (transistors) | at least 0 | 0.14603 | V | ff_hot | 0.14603 | 0.35517 | met on the schematic |

`signoff/quesar_pcd_pair.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pre-charge-done after the largest droop, from tracking start (extracted pre-charger, detector and reservoir) | at most 625 | 96.349 | ns | ss_cold | 54.868 | 96.349 | met |
| VDEC - VREF at the sampling instant after a 30 mV droop: the 15 mV budget for overshoot plus 3 sigma of offset, less 3 x 2.3 mV (extracted pre-charger, detector and reservoir) | at most 8 | 5.7397 | mV | ff_hot | 2.2437 | 5.7397 | met |

`signoff/quesar_precharge.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| beta-multiplier start-up after VDD reaches its corner value, IB into the detector's diode (extracted) | at most 10 | 0.1243 | us | ss_cold | 0.015213 | 0.1243 | met |

`signoff/quesar_xdet.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDEC - VREF at the sampling instant after a 30 mV droop, pre-charger switch gate as load: the 15 mV budget for overshoot plus 3 sigma of offset, less 3 x 2.3 mV (extracted detector) | at most 8 | 5.3871 | mV | ff_hot | 2.1365 | 5.3871 | met |
<!-- end of results -->

In `signoff/quesar.toml` the pre-charger and the detector are simulated from their extracted
layouts and every other block (CDEC among them) from its schematic, so signoff writes "on the
schematic" for every row of that configuration, including pcd_in_tracking, whose pre-charger and
detector are extracted there. The rows judged with every block of their bench extracted are those
of the drawn configurations: pcd_in_tracking and crossing_offset in `quesar_pcd_pair` (pre-charger,
detector and reservoir under one drawn top cell), crossing_offset in `quesar_xdet` and startup in
`quesar_precharge`.

![codes against the model](doc/plots/codes_vs_model.png)
![VDEC over the frames of the tt run](doc/plots/vdec_frames_tt.png)

The first plot shows circuit code less model code for every frame that DRDY marked in
`dc_codes` and `sweep`. The second shows VDEC over the five frames of the `dc_codes` run at tt:
the reservoir charges from empty in the first tracking phase, droops by about 30 mV over each
conversion and the reset of the plates, and is topped up to about 6 mV above VREF by the extracted
detector, which stops late, then settles 2.4 mV above VREF by the sampling instant. Both are made
by `tools/plots.py` (which needs the packages of requirements-plots.txt) from the same CI run, as
is the model's spectrum in `doc/datasheet.md`. The table is written into this file by `tools/results.py`,
which copies the table that `signoff run` wrote for each configuration
(`build/signoff/*/spec/table.md`). Per-corner figures are in `doc/datasheet.md`.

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

The error-and-noise model's spectra, error terms and SFDR gain at one corner:

    signoff sim signoff/quesar.toml model --corner tt

The tests (unit tests of the measurement code, the RTL ramp test, the sizing tables, the layouts,
and `signoff run` on every configuration in signoff/) are run by:

    make test

Two records are too long for CI and are run by hand, their results kept in doc/: whole-ADC codes
of four inputs about each of four b1 b2 b3 case boundaries at tt, circuit against model (about
40 minutes of CPU; whole-ADC runs about the case boundaries, `doc/boundary_runs.md`), and the
comparator's trip point over 30 fixed seeds at tt:

    make boundary
    make mismatch

The project needs ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts, KLayout, Magic, Netgen,
the IHP SG13G2 PDK and the `signoff` command, which judges every row of the specification and
runs every bench. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. What is not
met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints with its
wall and CPU time. Design runs of one bench go through
`signoff sim signoff/quesar.toml BENCH --corner X`; the crossings of `doc/corners.md` through
`benches/crossings.toml`.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. CI passes
only if the check named below turns from pass to fail on that copy.

| fault | slip | caught by |
|---|---|---|
| startup_injector_gate | the start-up injector's gate wired to VSS, in the schematic and the layout script | row startup, main configuration |
| aux_value1_shunt | aux value 1's shunt capacitors drawn at value 4's size | the design test of the aux array (`tests/test_aux_design.py`): the model, from the cells' capacitors, finds value 1 0.16 Cu off the weight that makes step 2 binary; in the model bench it took sfdr_gain at ff_hot to 5.1 dB against 8 dB (`signoff sim` on a faulted copy, 2026-12-24, 19:00 UTC) |
| layout_short_source | the pre-charger's output source drawn one unit short (4 of 5) | LVS of quesar_precharge |
| aux_step3_swapped | the two comparisons that pick step 3's aux value exchanged in the RTL | logic_bench |

## Where this departs from the specification's text

- The pre-charger's output source is 12.5 uA at tt, with a 25 uA boost while VDEC is below about
  0.45 V after reset, not "about 0.4 mA". A 0.4 mA source overshoots VREF by more than the
  smallest droop, so the next frame would skip its recharge (review finding F2 in
  `doc/design_review.rst`), and the drawn detector needs the slower charge to stop within its
  crossing budget (finding D2). No row holds the current.
- CDEC is 18.3 times the total top-plate capacitance, not about 20 times. The attenuators of the
  fourth compensated step and the larger share capacitor that keeps the input range added to the
  top plate after CDEC was sized; the droop that remains is what the auxiliary DAC corrects, and
  the model takes CDEC from the cell.
- The specification's compensation covers the first three switching steps and names a fourth as
  later work. Step 4 is compensated too, because the model showed that it removes the missing
  codes 126 and 897 at the case boundaries and lowers the INL from about 2.1 to 1.4 LSB, where
  reconstruction weights by case cost SNDR (error-and-noise model note, "Correcting the droop left
  after step 3"). Code 63 is still missing at ss_cold (`signoff/pending`).
- The datasheet asks for 10 us of reset after VDD is up. The whole-ADC benches hold reset for
  0.5 us after a 0.31 us ramp (0.31 us in the sweep and power runs), to keep CI's CPU time down;
  the bias starts within 0.13 us at every corner (`startup`, extracted pre-charger). The power
  bench's logic-only run, whose supply is up from the start, holds its asynchronous reset over
  one clock edge (37.5 ns).
- In the whole-ADC benches the logic's clock comes from a pulse source with 100 ps edges through
  100 ohm, which the RTL senses without a receiver. The clock reaches only the logic, which runs
  as RTL there, and buffered edges had cost those runs most of their time steps
  (`doc/failures/ci.md`). The logic-only run of the power bench keeps its kit clock buffer.

## Tester procedure

DOUT is valid on the cycle-0 edge at which DRDY is high. A frame whose reservoir did not reach
VREF in its own tracking phase is not marked, so after reset the first marked code may come from
the second frame (at ss_cold it does; at tt and ff_hot the boost from empty marks the first). COMP_OFF high switches the auxiliary DAC off for whole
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
| model/ | the error-and-noise model (Python): charge network, conversion, noise and mismatch, spectra, linearity |
| benches/ | signoff decks and command benches; benches/blocks/ holds each block's own benches, benches/quesar_sim/ the simulation pool, runner, netlist reader and the deck generators of the block runs the model takes its parameters from |
| tools/ | the gm/ID and delay tables (`make tables`) and the datasheet plots |
| doc/ | datasheet, block notes, design failures, corners and crossings, the review table |
| signoff/ | the configurations, the locked limits and the pending list |
