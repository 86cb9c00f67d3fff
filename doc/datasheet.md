# quesar datasheet

quesar converts a differential input of 1.6 V peak-to-peak (common mode 0.6 V) to 10 bits once
every 32 cycles of a 32 MHz clock. The input is tracked for 20 cycles and converted in 11
decisions. The DAC draws its charge from a 12 pF reservoir (VDEC) that a switched source of about
12.5 uA (25 uA from empty) tops up to VREF during tracking; a crossing detector stops it. An
auxiliary DAC of thirteen attenuator values corrects steps 2, 3 and 4 for the reservoir's droop.

Every figure below comes from the CI run of 2026-12-24, 23:49 UTC (`.ci/run` on a clean clone, 8 cores) unless it says
otherwise, and names the bench that made it. Each figure is marked as the model's, the
schematic's or the extracted layout's. The pre-charger and detector are drawn and simulated
extracted everywhere, the main configuration included; the other blocks are schematics with
estimated wire loads.

```
 VINP ─[bootsw]─┬─ TOPP ─[share]─[cdac P + aux P]═╗          VREF ─────────────┐
                │                                 ║ VDEC                       │
 VINN ─[bootsw]─┼─ TOPN ─[share]─[cdac N + aux N]═╣◄── CDEC (cap_cmim, 12 pF)  │
                │                                 ║      ▲ 12.5 uA, switched   │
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

The share capacitors scale the held input by about 0.817, so the DAC's range covers the 1.6 V
full scale with margin: the ends of the range, +-0.784 V, read 10 to 17 and 1006 to 1013 in the
whole ADC (`dc_codes`).

## Spectra and error budget (`model`, model)

A coherent 4096-point record at bin 1999 (488.0 kHz) and -1 dBFS, with every noise source and a
fixed draw of capacitor mismatch (error-and-noise model note, "Spectra"). The error terms are
referred to the input, in uV rms, and their sum in quadrature stands beside the total that the
record's SNDR gives.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR (sndr, at least 55 dB) | 57.49 dB | 58.09 dB | 57.28 dB |
| SFDR (stretch row sfdr, 72 dB) | 68.73 dB | 71.47 dB | 68.19 dB |
| SFDR with COMP_OFF high | 51.99 dB | 52.83 dB | 52.55 dB |
| SFDR gain (sfdr_gain, at least 8 dB) | 16.75 dB | 18.64 dB | 15.64 dB |
| SNDR, worst and median of 20 mismatch draws (sndr_seeds, at least 55 dB) | 56.47, 57.87 dB | 56.36, 58.18 dB | 56.28, 57.64 dB |
| SFDR, worst and median of the same draws | 65.15, 70.55 dB | 63.35, 70.93 dB | 63.05, 70.04 dB |
| quantization at the circuit's full scale | 459.6 (1.630 V) | 462.3 (1.640 V) | 457.1 (1.621 V) |
| kT/C of the top plates | 111.8 | 94.7 | 131.1 |
| share capacitors | 76.7 | 65.3 | 89.4 |
| comparator (estimate from `.noise`) | 166.4 | 118.0 | 234.9 |
| detector, through VDEC (estimate from `.noise`) | 87.8 | 65.4 | 113.1 |
| distortion, harmonics 2 to 50 | 403.9 | 351.7 | 397.6 |
| sum in quadrature | 654.3 | 607.3 | 678.4 |
| total | 669.2 | 619.1 | 689.8 |

The worst corner is ff_hot for SNDR, SFDR and the SFDR gain. Without compensation the third
harmonic (bin 1901) is the largest spur at every corner; with it, a high harmonic of the droop left
in steps 5 to 10. The auxiliary couplings are the midpoints of the three corners' ideal weights
(`tools/aux_weights.py`), at most 0.018 Cu from the ideal ones at any corner in this run. SFDR
misses the 72 dB stretch row and SNDR the 58 dB that the linearity work aimed at, both listed in
`signoff/pending` (sfdr_stretch, sndr_58db).

![spectrum](plots/spectrum_model.png)

## Conversion against the model (`dc_codes`, `sweep`, transistors)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code at 0, 0, -0.4, +0.784, -0.784 V in successive frames after reset (circuit) | 512, 511, 257, 1010, 14 | not marked, 511, 259, 1006, 17 | 512, 511, 255, 1013, 10 |
| the same from the model | 511, 511, 257, 1010, 14 | 512, 511, 260, 1006, 18 | 512, 512, 255, 1013, 10 |
| largest code difference (codes_match, at most 1.5 LSB) | 1 | 1 | 1 |
| largest residue difference before a decision, model taking the circuit's decisions | 0.65 mV | 0.62 mV | 0.83 mV |
| eight inputs from -0.75 to +0.65 V, compensation on and off (converts_tt) | 1 LSB, residues within 0.55 mV | | |
| held input gain (model's block frames) | 0.8166 | 0.8167 | 0.8163 |
| change of the held input as the share switches open | +0.96 % | +0.77 % | +1.11 % |
| transistor load on each top plate | 32.0 fF | 31.9 fF | 31.9 fF |
| VDEC at the sampling instant after a converted frame (circuit) | 802.73 to 802.77 mV | 802.11 to 802.36 mV | 804.51 to 804.53 mV |
| the same in the model | 802.74 mV | 802.31 mV | 804.50 mV |

At ss_cold the reservoir charged from 0 V does not reach VREF within the first tracking phase,
so the first frame after reset is not marked by DRDY; every later frame is (frames_marked, 0 at
every corner). No end input clips (no_clipping, 0 at every corner).

![codes against the model](plots/codes_vs_model.png)

## Auxiliary DAC on transistors (`sweep`, tt)

The sweep's eight inputs fall one in each b1 b2 b3 case, and each is converted with compensation
on and then off, with the RTL driving the transistor CDAC and aux arrays. The correction of an
aux value is its step with compensation less the same step without, in LSB (step 1 is 256 LSB).
The model takes the circuit's decisions, so both sides switch the same plates. Step 4 has no
value for the pattern in which b2, b3 and b4 each differ from the decision before.

| aux value | step | inputs | correction, circuit | correction, model |
|---|---|---|---|---|
| 0 | 2 | 4 | +0.597 LSB | +0.604 LSB |
| 1 | 2 | 4 | -0.978 LSB | -0.989 LSB |
| 2 | 3 | 2 | +0.275 LSB | +0.274 LSB |
| 3 | 3 | 2 | -1.497 LSB | -1.529 LSB |
| 4 | 3 | 2 | +0.273 LSB | +0.274 LSB |
| 5 | 3 | 2 | +0.854 LSB | +0.866 LSB |
| 6 | 4 | 1 | +0.152 LSB | +0.148 LSB |
| 7 | 4 | 1 | -1.128 LSB | -1.151 LSB |
| 8 | 4 | 1 | -0.501 LSB | -0.505 LSB |
| 9 | 4 | 1 | +0.404 LSB | +0.410 LSB |
| 10 | 4 | 1 | +0.300 LSB | +0.302 LSB |
| 11 | 4 | 1 | +0.482 LSB | +0.483 LSB |
| 12 | 4 | 1 | +0.513 LSB | +0.519 LSB |

All eight b1 b2 b3 cases and all seven step-4 values were converted (aux_cases, 8; aux4_values,
7), every correction is within 0.032 LSB of the model, and steps 2, 3 and 4 themselves are within
0.216 LSB of the model's (aux_steps, at most 0.5 LSB).

## Static linearity (model)

![DNL and INL](plots/linearity_model.png)

DNL and INL of the model at each corner, with the spectrum's draw of capacitor mismatch and no
noise, from a slow ramp of 16 points per LSB with compensation on (rows static_inl, static_dnl
and static_missing_codes, from the `model` bench; the plot is drawn by `tools/plots.py` from the
fitted designs that the bench saved).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL, end points fixed | -1.34 to +1.39 LSB | -1.25 to +1.31 LSB | -1.27 to +1.27 LSB |
| DNL | -0.63 to +0.55 LSB | -1.00 to +0.78 LSB | -0.75 to +0.56 LSB |
| missing codes | none | 63 | none |

The droop of steps 5 to 10, up to about 1.5 % of their size and different in each b1 b2 b3 case,
is not compensated and sets the INL; the rows' limits (INL within 0.5 LSB, DNL above -0.5 LSB, no
missing code) are not met and stand in `signoff/pending` with their attempts. The specification
itself sets no limit on INL, DNL or missing codes.

## Reservoir, pre-charger and detector (`pcd`, `vdec`, `startup`, `reset_vdec`, `leakage`, extracted blocks)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| droop of the largest-droop frame before recharge | 30.1 mV | 29.4 mV | 31.0 mV |
| overshoot of VDEC above VREF after the recharge | 6.06 mV | 6.02 mV | 7.14 mV |
| detector delay, crossing to CHG low | 5.18 ns | 9.39 ns | 3.38 ns |
| VDEC - VREF at the sampling instant | 2.42 mV | 2.07 mV | 4.02 mV |
| pre-charge-done after tracking starts, largest droop of a converted frame (pcd_in_tracking, at most 625 ns) | 69.96 ns | 96.31 ns | 54.85 ns |
| the same on the pre-charger, detector and reservoir drawn under one cell (`quesar_pcd_pair`, largest-droop frames) | 69.99 ns | 96.35 ns | 54.87 ns |
| VDEC at the sampling instants of three equal frames, spread | 0.001 mV | 0.001 mV | 0 mV |
| CHG pulses in each frame | 1 | 1 | 1 |
| VDEC - VREF at the sampling instant after a 30 mV droop, detector alone (`quesar_xdet`, crossing_offset, at most 8 mV) | 2.69 mV | 2.14 mV | 5.39 mV |
| the same on the drawn pair (`quesar_pcd_pair`) | 2.85 mV | 2.24 mV | 5.74 mV |
| sigma of VDEC - VREF, 30 fixed seeds | 2.25 mV | | 2.56 mV at 1.08 V |
| bias start-up after VDD is up | 0.038 us | 0.131 us | 0.023 us (0.013 us at 1.08 V) |
| least VDS - VDSAT in the bias and its mirrors | 32.7 mV | 20.7 mV | 44.9 mV (36.8 mV at 1.08 V) |
| VDEC after 2 us of reset from 1.25 V | 0.015 mV | 0.001 mV | 0.158 mV |
| net leakage into VDEC, arrays and blocks idle (at most 15 nA) | | | 13.47 nA |

At ss_cold the frame after the unmarked first frame after reset raises PCD later, still within
tracking: 377.4 ns after TRK rises in frame 2 of `dc_codes` (`signoff sim signoff/quesar.toml
dc_codes --corner ss_cold`, run of 2026-12-25, 21:12 UTC; PCD's and TRK's rising crossings read
off the run's saved waveforms).

The pre-charger's output source was halved to 12.5 uA at tt so that the drawn detector, which
stops about 2 ns later than its schematic at ff_hot, overshoots less (design review, D2); the
crossing offset at ff_hot fell from 13.62 mV to 5.39 mV, and pre-charge-done after the largest
droop of a converted frame still comes within 97 ns of the 625 ns of tracking. The model takes
VDEC at the sampling instant from the same extracted blocks, so the offset is a gain error of the
converter, not a difference between circuit and model.

![VDEC over the frames of the tt run](plots/vdec_frames_tt.png)

## Power (`power`, tt, transistors)

From the clean-clone CI run of 2026-12-25, 09:22 UTC, after the logic's placement density went
from 0.75 to 0.60 (conversion logic note); the CI run of 2026-12-24, 23:49 UTC, gave 84.81 uW in
all and 55.16 uW of logic.

| figure | value |
|---|---|
| total (at most 100 uW) | 86.05 uW |
| analog supply, whole-ADC run, frames 2 and 3 after reset | 29.66 uW |
| logic supply, logic alone as kit cells at transistor level, one frame (routed netlist with its clock tree, port buffers and extracted wire capacitance) | 56.39 uW |
| rising edges of any DAC or aux control per frame | 1 |

The comparator takes about 4.4 uW at tt (comp_resolve, a design run named in the comparator
note), the detector 11.1 to 11.8 uW (`vdec`, the first three tt samples).

## Sampling front end (`bootsw`, transistors)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest voltage across two terminals of any device or capacitor (frontend_stress, at most 1.32 V) | 1.277 V | 1.206 V | 1.354 V |
| the same on the bench's own kit driver inverters | 1.235 V | 1.137 V | 1.343 V |
| least margin to the kit's rating (frontend_rating: VDS 1.5 V, VGS and VGD 1.6 V) | 0.263 V | 0.355 V | 0.146 V |
| settling of the switch | 2.17 ns | 3.62 ns | 1.64 ns |

At ff_hot the bench's own kit inverters reach 1.343 V, so frontend_stress is out of reach with this
bench and stays open in `signoff/pending` with three attempts; the peak is an edge of at most
172 ps. VGS, VGD and VDS of every device stay within the kit's rating. The boosted nodes exceed
the kit's 1.6 V limits from gate, drain and source to the grounded bulk (VGB_MAX, VDB_MAX,
VSB_MAX), which no row holds (sampling-switch note).

## Area

Drawn blocks (signoff's figures of the same run): pre-charger 10001 um2, detector 6324 um2, the
pre-charger, detector and reservoir under one top cell 30004 um2. The arrays, comparator,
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
  COMP_OFF low less the SFDR with it high; the model gives 15.6 to 18.6 dB.
- PCD against frames: count PCD pulses and DRDY pulses over a record. Every frame after the first
  one after reset has one PCD pulse during its tracking phase and one DRDY pulse.
- A missing PCD means the reservoir did not reach VREF in that tracking phase (a droop too large
  or a bias that has not started). The frame's code is not marked by DRDY and must be discarded;
  a recurring miss points at the supply or at VREF.

## Known limits of this cut

- The model's static ramp has an INL of 1.27 to 1.39 LSB and misses code 63 at ss_cold (static
  linearity above); SFDR misses the 72 dB stretch row at every corner.
- Values 0 and 2 of the auxiliary DAC need different couplings at different corners; one drawn
  coupling leaves up to 0.018 Cu at the worst corner, part of the distortion above.
- The routed logic draws 56.39 uW, above the 35 uW that the plan gave logic and clock (conversion
  logic note). The total stays within the 100 uW row.
- frontend_stress is met at tt and ss_cold only (sampling front end above).
