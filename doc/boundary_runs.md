# Whole-ADC runs about the case boundaries

`make boundary` runs `signoff sim signoff/quesar.toml boundary --corner tt`, the `dc_codes` bench
in its boundary mode. It fits the model from the usual block runs at the corner, then places four
held inputs 0.5 LSB apart (-0.75, -0.25, +0.25 and +0.75 LSB of the 1.6 V full scale) about the
centres of codes 126 and 897, which the model missed before step 4 was compensated, and about the
inputs at which cases 011 and 101 begin. Each group is one whole-ADC run (RTL in d_cosim, every
analog block as transistors, pre-charger and detector extracted) led by a mid-scale frame that
charges the reservoir. It takes about 40 minutes of CPU, so it is not part of CI. No row reads it.

## Run of 2026-12-24, 18:58 UTC (commit 2995b5c)

The design as it stands: steps 2 to 4 compensated, the halved pre-charger source, and the model
with the comparator's memory and its trip point at negative imbalance. Every frame was marked.

| about | held inputs (V) | circuit | model |
|---|---|---|---|
| code 126 | -0.6070, -0.6062, -0.6054, -0.6047 | 126, 126, 127, 127 | 125, 126, 126, 127 |
| code 897 | +0.6047, +0.6054, +0.6062, +0.6070 | 895, 896, 897, 897 | 896, 897, 897, 898 |
| start of case 011 | -0.2030, -0.2022, -0.2015, -0.2007 | 383, 383, 384, 383 | 383, 383, 383, 384 |
| start of case 101 | +0.2001, +0.2009, +0.2017, +0.2025 | 639, 640, 640, 640 | 639, 640, 640, 640 |

- Circuit and model are within 1 LSB at every input (max_error_lsb 1), and the residues before
  each decision within 0.6 mV.
- Codes 126 and 897 appear in the circuit, so no code is skipped about them.
- At the start of case 011 the circuit is not monotonic: -0.2015 V reads 384 and -0.2007 V, 0.8 mV
  higher, reads 383. The model, which reaches 384 one input later, is monotonic there. The cause
  has not been traced; it sits where b3 changes, and the model's trip point at that decision is
  the least certain (its ramp and memory runs bracket the imbalance of that state). It is not
  covered by a row.

## Run of 2026-12-24, 17:20 UTC (commit e49ac40)

The first run after the fourth step was compensated, before value 13 was removed, the pre-charger
source was halved, and the comparator's memory entered the model. Every frame was marked.

| about | held inputs (V) | circuit | model |
|---|---|---|---|
| code 126 | -0.6121, -0.6113, -0.6105, -0.6097 | 125, 126, 126, 127 | 125, 126, 126, 127 |
| code 897 | +0.6094, +0.6102, +0.6110, +0.6117 | 896, 896, 897, 898 | 896, 897, 897, 898 |
| start of case 011 | -0.2044, -0.2036, -0.2028, -0.2021 | 383, 383, 383, 383 | 383, 383, 383, 384 |
| start of case 101 | +0.2021, +0.2029, +0.2037, +0.2045 | 640, 640, 640, 640 | 639, 640, 640, 640 |

Circuit and model were within 1 LSB, and no code was skipped.

Before step 4 was compensated, whole-ADC runs at tt read 124, 125 and then 127 between -0.6107 V
and -0.6087 V, never 126 (review of the built specification, finding D1).
