# quesar datasheet

quesar converts a differential input of 1.6 V peak-to-peak (common mode 0.6 V) to 10 bits once
every 32 cycles of a 32 MHz clock. The input is tracked for 20 cycles and converted in 11
decisions. The DAC draws its charge from a 12 pF reservoir (VDEC) that a switched source of about
25 uA tops up to VREF during tracking; a crossing detector stops it. An auxiliary DAC of six
attenuator values corrects steps 2 and 3 for the reservoir's droop.

Every figure below comes from the CI run of 2026-12-24, 07:44 UTC (`.ci/run` on a clean clone,
1790 s wall, 132 min CPU on 8 cores) unless it says otherwise, and names the bench that made it.
The run of 06:55 UTC, before the power bench moved to the routed logic, gave the same figures
except power.
Each figure is marked as the model's, the schematic's or the extracted layout's. The pre-charger
and detector are drawn and simulated extracted everywhere, the main configuration included; the
other blocks are schematics with estimated wire loads.

```
 VINP ─[bootsw]─┬─ TOPP ─[share]─[cdac P + aux P]═╗          VREF ─────────────┐
                │                                 ║ VDEC                       │
 VINN ─[bootsw]─┼─ TOPN ─[share]─[cdac N + aux N]═╣◄── CDEC (cap_cmim, 12 pF)  │
                │                                 ║      ▲ about 25 uA, switched│
             [comp] StrongARM                     ║ [precharge] ◄─CHG─ [xdet] OTA + gates ─► PCD
                │ OUTP/OUTN                       ║  beta mult. ─IB, BRDY─►  ▲ ARM, DETEN
 CLK, RST_N, COMP_OFF ─► [quesar_ctrl] ───────────╨─ DX/DY/MX/MY, AX/AY, TRK, SHR, CLKC ─► DOUT[9:0], DRDY
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic supply, same range as VDD |
| VSS | supply | ground |
| VREF | input | reference, 0.8 V; drawn from only while the detector compares |
| VINP, VINN | input | differential input, common mode 0.6 V, 1.6 V peak-to-peak differential full scale |
| CLK | input | 32 MHz clock |
| RST_N | input | asynchronous reset, released synchronously; hold at least 10 us after VDD is up |
| COMP_OFF | input | compensation off (aux DAC idle), taken at the start of each frame |
| PCD | output | pre-charge done: the reservoir reached VREF in this tracking phase |
| DOUT9..DOUT0 | output | conversion result, updated at cycle 0 |
| DRDY | output | one-cycle pulse at cycle 0 marking DOUT valid |

## Frame timing

| phase | cycles | what happens |
|---|---|---|
| tracking | 0 to 19 | bootstrapped switches track the input, plates at rest, the reservoir is recharged (ARM from cycle 1) |
| sampling | 20 (rising edge) | switches open; the share capacitors (precharged to VDD) join the top plates for half a cycle |
| conversion | 20 to 30 | comparator decides at mid-cycle; the next rising edge captures and switches |
| output | 0 of the next frame | DOUT updates, DRDY pulses if PCD rose during the frame's own tracking |

The share capacitors scale the held input by about 0.86, so the DAC's range covers the 1.6 V full
scale with margin: the ends of the range, +-0.784 V, read 15 to 19 and 1004 to 1008.

## Spectra and error budget (`model`, model)

A coherent 4096-point record at bin 1999 (488.0 kHz) and -1 dBFS, with every noise source and a
fixed draw of capacitor mismatch (`doc/blocks/model.md`).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR (sndr, at least 55 dB) | 56.87 dB | 56.59 dB | 56.52 dB |
| SFDR (stretch row sfdr, 72 dB) | 66.85 dB | 65.56 dB | 66.30 dB |
| SFDR with COMP_OFF high | 52.40 dB | 51.62 dB | 52.67 dB |
| SFDR gain (sfdr_gain, at least 8 dB) | 14.45 dB | 13.94 dB | 13.63 dB |
| quantization, uV rms at the input | 451.1 | 451.1 | 451.1 |
| kT/C | 114.8 | 97.2 | 134.6 |
| comparator (estimate from `.noise`) | 157.6 | 111.6 | 222.5 |
| detector, through VDEC (estimate from `.noise`) | 87.8 | 65.4 | 113.1 |
| distortion | 305.9 | 367.7 | 338.4 |
| total | 715.0 | 734.7 | 746.3 |

The worst corner is ff_hot for SNDR and the SFDR gain and ss_cold for SFDR. With compensation the
largest spur at every corner is the 21st harmonic, which folds to bin 1019 (250 kHz); a
code-dependent step error makes such high harmonics. Without it the third harmonic (bin 1901) is
the largest. The auxiliary couplings are the midpoints of the three corners' ideal weights
(`tools/aux_weights.py`, from the CI run of 01:24 UTC), at most 0.036 Cu from the ideal ones at any
corner.

![spectrum](plots/spectrum_model.png)

## Conversion against the model (`dc_codes`, `sweep`, transistors)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code at 0, 0, -0.4, +0.784, -0.784 V in successive frames after reset (circuit) | 511, 512, 258, 1007, 16 | not marked, 511, 259, 1004, 19 | 511, 512, 258, 1008, 15 |
| the same from the model | 511, 511, 258, 1007, 17 | 511, 511, 260, 1004, 20 | 511, 511, 258, 1008, 15 |
| largest code difference (codes_match, at most 1.5 LSB) | 1 | 1 | 1 |
| largest residue difference before a decision, model taking the circuit's decisions | 0.66 mV | 0.51 mV | 0.85 mV |
| eight inputs from -0.77 to +0.77 V, compensation on and off (converts_tt) | 1 LSB, residues within 0.53 mV | | |
| held input gain (model's block frames) | 0.8623 | 0.8626 | 0.8618 |
| change of the held input as the share switches open | +0.65 % | +0.61 % | +0.75 % |
| transistor load on each top plate | 30.6 fF | 30.8 fF | 30.6 fF |
| VDEC at the sampling instant after a converted frame (circuit) | 808.3 mV | 806.1 to 806.7 mV | 812.7 to 812.8 mV |
| the same in the model | 808.2 mV | 806.6 mV | 812.6 mV |

At ss_cold the reservoir charged from 0 V does not reach VREF within the first tracking phase,
so the first frame after reset is not marked by DRDY; every later frame is (frames_marked, 0 at
every corner). No end input clips (no_clipping, 0 at every corner).

![codes against the model](plots/codes_vs_model.png)

## Auxiliary DAC on transistors (`sweep`, tt)

The sweep's eight inputs fall one in each b1 b2 b3 case, and each is converted with compensation
on and then off, with the RTL driving the transistor CDAC and aux arrays. The correction of an
aux value is its step with compensation less the same step without, in LSB (step 1 is 256 LSB).
The model takes the circuit's decisions, so both sides switch the same plates.

| aux value | step | cases | correction, circuit | correction, model |
|---|---|---|---|---|
| 0 | 2 | b2 = b1 (four inputs) | +0.615 LSB | +0.627 LSB |
| 1 | 2 | b2 != b1 (four inputs) | -0.970 LSB | -0.982 LSB |
| 2 | 3 | b2 = b1, b3 = b2 | +0.298 LSB | +0.302 LSB |
| 3 | 3 | b2 = b1, b3 != b2 | -1.479 LSB | -1.509 LSB |
| 4 | 3 | b2 != b1, b3 = b2 | +0.270 LSB | +0.272 LSB |
| 5 | 3 | b2 != b1, b3 != b2 | +0.855 LSB | +0.867 LSB |

All eight cases were converted (aux_cases, 8), every correction is within 0.03 LSB of the model,
and steps 2 and 3 themselves are within 0.24 LSB of the model's (aux_steps, at most 0.5 LSB).

## Static linearity (model)

![DNL and INL](plots/linearity_model.png)

DNL and INL of the model at each corner, with its fixed draw of capacitor mismatch, from a slow
ramp of 16 points per LSB with compensation on and VDEC as after a converted frame
(`tools/plots.py`, from the fitted designs that the model bench of the CI run saved). INL spans
-2.04 to +2.10 LSB over the corners (ss_cold), DNL -1.00 to +0.85 LSB, and the model misses code
126 at every corner and code 897 at tt and ss_cold. The steps sit at the b1 b2 b3 case boundaries, every 128
codes. The aux DAC adds one fixed correction per case to an error that grows smoothly with the
code, so it halves the INL but leaves a step at each boundary. At tt the best-fit INL is 0.41 LSB
rms with compensation and 0.98 LSB rms with COMP_OFF high, whose DNL stays within -0.38 and
+0.23 LSB. Without the mismatch draw no code is missing but the DNL still reaches -0.94 LSB
(design runs of the same fitted model, 2026-12-24). The specification sets no limit on DNL or
missing codes.

## Reservoir, pre-charger and detector (`pcd`, `vdec`, `startup`, `reset_vdec`, `leakage`, extracted blocks)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| droop of the largest-droop frame before recharge | 24.9 mV | 25.7 mV | 23.1 mV |
| overshoot of VDEC above VREF after the recharge | 11.7 mV | 10.5 mV | 15.2 mV |
| detector delay, crossing to CHG low | 5.06 ns | 8.03 ns | 3.73 ns |
| pre-charge-done after tracking starts, worst frame | 49.88 ns | 63.00 ns | 42.55 ns |
| the same on the pre-charger, detector and reservoir drawn under one cell (`quesar_pcd_pair`, largest-droop frames) | 49.92 ns | 63.05 ns | 42.59 ns |
| VDEC at the sampling instants of three equal frames, spread | 0.001 mV | 0.009 mV | 0.001 mV |
| CHG pulses in each frame | 1 | 1 | 1 |
| sigma of VDEC - VREF, 30 fixed seeds | 2.02 mV | | 2.24 mV at 1.08 V |
| bias start-up after VDD is up | 0.043 us | 0.127 us | 0.022 us |
| least VDS - VDSAT in the bias and its mirrors | 32.7 mV | 20.7 mV | 44.9 mV (36.8 mV at 1.08 V) |
| VDEC after 2 us of reset from 1.25 V | 0.015 mV | 0.012 mV | 0.157 mV |
| net leakage into VDEC, arrays and blocks idle | | | 9.21 nA |

The extracted detector stops later than its schematic, so VDEC ends 6.5 to 12.5 mV above VREF
at the sampling instant in `pcd`. On the detector alone (`quesar_xdet`) the crossing offset is
8.34, 6.54 and 13.62 mV extracted against 2.30, 1.34 and 5.70 mV on the schematic. The model takes
VDEC at the sampling instant from the same extracted blocks, so this is a gain error of the
converter, not a difference between circuit and model. The detector's own row, crossing_offset (8 mV), is open in
`signoff/pending` with three recorded attempts.

![VDEC over the frames of the tt run](plots/vdec_frames_tt.png)

## Power (`power`, tt, transistors)

| figure | value |
|---|---|
| total | 75.41 uW |
| analog supply, whole-ADC run, frames 2 and 3 after reset | 26.87 uW |
| logic supply, logic alone as kit cells at transistor level, one frame (routed netlist with its clock tree, port buffers and extracted wire capacitance) | 48.55 uW |
| rising edges of any DAC or aux control per frame | 1 |

The comparator takes about 4.4 uW at tt with its doubled input pair (comp_resolve, a design run
named in `doc/blocks/comp.md`), the detector about 10 uW (`vdec`, 9.8 to 10.6 uW over the first three tt samples).

## Sampling front end (`bootsw`, transistors)

The largest voltage across any two terminals of a device of the sampling switch and share cell
is 1.278 V at tt and 1.206 V at ss_cold, within 1.32 V, and 1.354 V at ff_hot. At ff_hot the
bench's own kit inverters reach 1.343 V, so the row is out of reach with this bench and stays open
in `signoff/pending` with three attempts. The switch settles within 2.17 ns at tt, 3.61 ns at
ss_cold and 1.64 ns at ff_hot.

## Area

Drawn blocks (signoff's figures of the CI run): pre-charger 9472 um2, detector 6324 um2, the
pre-charger, detector and reservoir under one top cell 28986 um2. The arrays, comparator,
sampling switches and the logic are not drawn.

![pre-charger](plots/layout_precharge.png)
![detector](plots/layout_xdet.png)

## Tester procedure

- DOUT is valid on the cycle-0 edge at which DRDY is high. After reset the first marked code may
  come from the second frame, because a frame whose reservoir did not reach VREF in its own
  tracking phase is not marked (at ss_cold the first frame is not).
- SFDR gain: record a coherent spectrum (for example 4096 samples of a sine near Nyquist at
  -1 dBFS) with COMP_OFF low, then the same record with COMP_OFF high. COMP_OFF is taken at the
  start of a frame, so drop the first frame after each change. The SFDR gain is the SFDR with
  COMP_OFF low less the SFDR with it high; the model gives 13.6 to 14.5 dB.
- PCD against frames: count PCD pulses and DRDY pulses over a record. Every frame after the first
  one after reset has one PCD pulse during its tracking phase and one DRDY pulse.
- A missing PCD means the reservoir did not reach VREF in that tracking phase (a droop too large
  or a bias that has not started). The frame's code is not marked by DRDY and must be discarded;
  a recurring miss points at the supply or at VREF.

## Known limits of this cut

- Values 0 and 2 of the auxiliary DAC need 0.165 to 0.229 Cu and 0.104 to 0.163 Cu over the
  corners, so one drawn coupling leaves up to 0.036 Cu at the worst corner, part of the
  distortion above. SFDR stays short of the 72 dB stretch row.
- The model misses codes at the case boundaries (static linearity above).
- The routed logic draws 48.55 uW, above the 35 uW that the plan gave logic and clock
  (`doc/blocks/logic.md`). The total stays within the 100 uW row.
