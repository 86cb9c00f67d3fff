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

The figures below come from the CI run of this commit (`signoff run`, on schematics with
estimated wire loads); `doc/datasheet.md` has the per-corner detail.

| row | limit | tt | ss_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|
| codes_match: whole-ADC codes against the model | 1.5 LSB | 2 | 3 | 3 | transistors | pending |
| converts_tt: eight inputs, compensation on and off | 1.5 LSB | 2 | | | transistors | pending |
| sndr at -1 dBFS near Nyquist | 55 dB | not built | | | model | pending |
| sfdr_gain of compensation | 8 dB | not built | | | model | pending |
| pcd_in_tracking | 625 ns | 48.9 | 61.0 | 42.0 | transistors (schematic) | met on the schematic; the row asks for extracted blocks (pending layouts) |
| vdec_offset, sigma of 30 seeds | 3 mV | 2.16 | | | transistors | met |
| power (analog 28.9, logic 32.2) | 100 uW | 61.1 | | | transistors, logic as Yosys cells without a clock tree | met |
| startup | 10 us | 0 | 0.007 | 0 | transistors | met |
| logic_bench failures | 0 | 0 | | | RTL | met |
| logic_reset unknown outputs | 0 | 0 | | | RTL | met |
| flow: route violations, setup and hold slack, derate | 0, 0 ns, 0 ns, 5% | 0, 1.444, 0.083, 5 | | | routed logic | met |

Rows of the project's own, from review cases: no end input of `dc_codes` clips (0 clipped at
every corner), VDEC after a 2 us reset from 1.25 V (0.014, 0.011 and 0.168 mV), one CHG pulse
in every frame of the pcd deck (1 at every corner), VDEC at the sampling instants of three
equal frames within 1 mV (about 0.005 mV), and at most one rise of any DAC or aux control per
frame (1 at tt).

![codes against the model](doc/plots/codes_vs_model.png)
![VDEC over three frames](doc/plots/vdec_frames_tt.png)

The first plot shows circuit code less model code for the four inputs of `dc_codes` at each
corner. The second shows VDEC over the first three frames after reset at tt with +0.784 V held:
the reservoir charges from empty in the first tracking phase, droops by about 30 mV over each
conversion and reset, and is topped up to about 5 mV above VREF. Both are made by
`tools/plots.py` from `dc_codes` runs outside CI, made before the logic's outputs were moved from
kit buffers to kit inverters (at tt those runs read one LSB further from the model than CI's).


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

The main job converts a few held inputs with the whole ADC at transistor level (logic as RTL in
ngspice's d_cosim) at the typical corner, and prints each code beside the error-and-noise model's:

    make demo

The tests (unit tests of the measurement code, the RTL ramp test, and `signoff run` on every
configuration in signoff/) are run by:

    make test

The project needs ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts, the IHP SG13G2 PDK and
the `signoff` command, which judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. What is not met or not built yet is listed, with
its reason, in `signoff/pending`, which CI prints.

## Tester procedure

DOUT is valid on the cycle-0 edge at which DRDY is high. A frame whose reservoir did not reach
VREF in its own tracking phase is not marked, so after reset the first marked code may come from
the second frame. COMP_OFF high switches the auxiliary DAC off for whole frames, so a test can
record a spectrum with and without the compensation and compare their SFDR. PCD high during
tracking shows that the pre-charger and detector finished; a tester can count PCD pulses against
frames to check that no frame skipped its recharge.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, each device with its sizing reason |
| rtl/ | conversion control in SystemVerilog and its testbenches |
| logic/ | synthesis to sg13g2 cells, the SPICE netlist writer, the d_cosim wrapper, the flow |
| model/ | the error-and-noise model (Python), which takes its parameters from block simulations |
| benches/ | signoff decks and command benches; benches/blocks/ holds each block's own benches |
| tools/ | the corner runner and the gm/ID and delay table builder (`make tables`) |
| doc/ | block notes, design failures, the review table |
| signoff/ | the configuration, the locked limits and the pending list |
