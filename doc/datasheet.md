# quesar datasheet

quesar converts a differential input of 1.6 V peak-to-peak (common mode 0.6 V) to 10 bits once
every 32 cycles of a 32 MHz clock. The input is tracked for 20 cycles and converted in 11
decisions. The DAC draws its charge from a 12 pF reservoir (VDEC) that a switched source of about
25 uA tops up to VREF during tracking; a crossing detector stops it. An auxiliary DAC of six
attenuator values corrects steps 2 and 3 for the reservoir's droop.

Every figure below comes from the CI run of 2026-12-23, 22:53 UTC (`.ci/run` on a clean clone,
1521 s wall, 166 min CPU on 8 cores) unless it says otherwise, and names the bench that made it.
The pre-charger and detector are drawn: their rows in their own configurations and the pair's
(`quesar_precharge`, `quesar_xdet`, `quesar_pcd_pair`) simulate the extracted netlists; the main
configuration simulates every block's schematic with estimated wire loads.

## Operation

| phase | cycles | what happens |
|---|---|---|
| tracking | 0 to 19 | bootstrapped switches track the input, plates at rest, the reservoir is recharged (ARM from cycle 1) |
| sampling | 20 (rising edge) | switches open; the share capacitors (precharged to VDD) join the top plates for half a cycle |
| conversion | 20 to 30 | comparator decides at mid-cycle; the next rising edge captures and switches |
| output | 0 of the next frame | DOUT updates, DRDY pulses if PCD rose during the frame's own tracking |

The share capacitors scale the held input by about 0.86, so that the DAC's range covers the
specification's 1.6 V full scale with margin: the ends of the range, +-0.784 V, read 22 to 26 and
997 to 1001.

## Conversion against the model (`dc_codes`, `sweep`)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code at 0, 0, -0.4, +0.784, -0.784 V in successive frames after reset (circuit) | 511, 512, 262, 999, 24 | not marked, 512, 263, 997, 26 | 511, 512, 261, 1001, 22 |
| the same from the model | 511, 511, 262, 1000, 24 | 512, 512, 263, 997, 26 | 512, 512, 260, 1001, 21 |
| largest code difference (codes_match, at most 1.5 LSB) | 1 | 0 | 1 |
| largest residue difference before a decision, model taking the circuit's decisions | 0.69 mV | 0.51 mV | 0.86 mV |
| eight inputs from -0.77 to +0.77 V, compensation on and off (converts_tt) | 1 LSB, residues within 0.55 mV | | |
| held input gain (model's block frames) | 0.8601 | 0.8606 | 0.8594 |
| change of the held input as the share switches open | +0.54 % | +0.43 % | +0.69 % |
| VDEC at the sampling instant after a converted frame (circuit) | 802.25 mV | 801.27 to 801.45 mV | 804.90 to 804.96 mV |

At ss_cold the reservoir charged from 0 V does not reach VREF within the first tracking phase,
so the first frame after reset is not marked by DRDY; every later frame is (frames_marked, 0 at
every corner). No end input clips (no_clipping, 0 at every corner). `dc_codes` also prints the
auxiliary weights that the model finds ideal at each corner beside the drawn ones: at tt
0.213, -0.256, 0.148, -0.388, 0.065 and 0.245 Cu against 0.241, -0.241, 0.165, -0.346, 0.062 and
0.233 Cu drawn.

## Reservoir, pre-charger and detector (`pcd`, `vdec`, `startup`, `reset_vdec`, `leakage`)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| droop of the largest-droop frame before recharge | 31.0 mV | 30.7 mV | 30.9 mV |
| overshoot of VDEC above VREF after the recharge | 5.5 mV | 5.1 mV | 7.4 mV |
| detector delay, crossing to CHG low | 2.06 ns | 3.55 ns | 1.51 ns |
| pre-charge-done after tracking starts, worst frame (schematic) | 49.96 ns | 62.96 ns | 42.50 ns |
| the same on the extracted pre-charger, detector and reservoir (`quesar_pcd_pair`) | 49.90 ns | 63.04 ns | 42.58 ns |
| VDEC at the sampling instants of three equal frames, spread | 0.001 mV | 0.005 mV | 0.006 mV |
| CHG pulses in each frame | 1 | 1 | 1 |
| sigma of VDEC - VREF, 30 fixed seeds | 1.89 mV | | 2.22 mV at 1.08 V |
| bias start-up after VDD is up (schematic) | 0.007 us | 0.033 us | 0 us |
| the same on the extracted pre-charger (`quesar_precharge`) | 0.033 us | 0.119 us | 0.014 us |
| least VDS - VDSAT in the bias and its mirrors | 35.4 mV | 21.9 mV | 46.9 mV (36.6 mV at 1.08 V) |
| VDEC after 2 us of reset from 1.25 V | 0.016 mV | 0.012 mV | 0.176 mV |
| net leakage into VDEC, arrays and blocks idle | | | 9.20 nA |

The detector's crossing offset on the extracted detector alone (`quesar_xdet`) is 8.34, 6.54
and 13.62 mV at tt, ss_cold and ff_hot against the project's 8 mV (2.30, 1.34 and 5.70 mV on the
schematic); it is open in `signoff/pending` with three recorded attempts.

## Power (`power`, tt)

| figure | value |
|---|---|
| total, frames 2 and 3 after reset | 57.97 uW |
| analog supply, whole-ADC run | 25.68 uW |
| logic supply, logic alone as kit cells at transistor level (Yosys netlist, no clock tree) | 32.29 uW |
| rising edges of any DAC or aux control per frame | 1 |

## Sampling front end (`bootsw`)

The largest voltage across any two terminals of a device of the sampling switch and share cell
is 1.303 V at tt and 1.217 V at ss_cold, within 1.32 V, and 1.405 V at ff_hot, which is open in
`signoff/pending` with its reason.

## Area

Drawn blocks (signoff's figures of the CI run): pre-charger 9472 um2, detector 6324 um2, the
pre-charger, detector and reservoir under one top cell 28986 um2. The arrays, comparator,
sampling switches and the logic are not drawn.

## Blocks

Each block has its own note with its sizing and its block benches in `doc/blocks/`. Design
failures met on the way are in `doc/failures/`, the review's findings with the run that covers
each in `doc/design_review.rst`, the crossing corners in `doc/corners.md`, and the run times in
`doc/simulation_time.md`.

## Tester procedure

DOUT is valid on the cycle-0 edge at which DRDY is high. A frame whose reservoir did not reach
VREF in its own tracking phase is not marked, so after reset the first marked code may come from
the second frame (at ss_cold it does). COMP_OFF high switches the auxiliary DAC off for whole
frames, so a test can record a spectrum with and without the compensation and compare their
SFDR. PCD high during tracking shows that the pre-charger and detector finished; a tester counts
PCD pulses against frames, and a frame without its PCD pulse skipped its recharge and is not
marked by DRDY.

## Known limits of this cut

- The model has no noise or spectra yet, so the sndr, sfdr_gain and sfdr rows are not judged.
- The auxiliary DAC's drawn weights are an earlier cut's ideal values at tt; the choice from all
  three corners comes with the model's spectra.
- The main configuration simulates the schematics of the drawn blocks (extracted_in_main).
- The power row uses the logic's Yosys netlist, without a clock tree (power_routed).
