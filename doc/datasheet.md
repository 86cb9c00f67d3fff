# quesar datasheet

quesar converts a differential input of 1.6 V peak-to-peak (common mode 0.6 V) to 10 bits once
every 32 cycles of a 32 MHz clock. The input is tracked for 20 cycles and converted in 11
decisions. The DAC draws its charge from a 12 pF reservoir that a switched 25 uA source tops up
to VREF during tracking. An auxiliary DAC of six attenuator values corrects steps 2 and 3 for the
reservoir's droop. All figures are from schematics with estimated wire loads, and each names the
bench that made it; no layout is drawn yet.

## Operation

| phase | cycles | what happens |
|---|---|---|
| tracking | 0 to 19 | bootstrapped switches track the input, plates at rest, the reservoir is recharged (ARM from cycle 1) |
| sampling | 20 (rising edge) | switches open; the share capacitors (90 fF, precharged to VDD) join the top plates for half a cycle |
| conversion | 20 to 30 | comparator decides at mid-cycle; the next rising edge captures and switches |
| output | 0 of the next frame | DOUT updates, DRDY pulses if PCD rose during the frame's own tracking |

The share capacitors scale the held input by about 0.865 (tt), so that the DAC's range of about
1.47 V covers the specification's 1.6 V full scale with margin: the ends of the range,
+-0.784 V, read 25 and 998 at tt.

## Figures per corner

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| code at -0.784, -0.4, 0, +0.784 V (circuit, second frame) | 26, 263, 512, 997 | 28, 262, 512, 995 | 22, 261, 512, 1001 | `dc_codes`, CI run |
| the same from the model | 28, 264, 511, 995 | 29, 265, 511, 994 | 25, 263, 511, 998 | `dc_codes`, CI run |
| first frame after reset published | yes | no (the reservoir is still charging), second frame is | yes | `dc_codes` |
| front-end gain (held/input) | 0.8647 | 0.8639 | 0.8656 | model's front-end block run |
| VDEC above VREF at the sampling instant | 5.2 mV | 4.1 mV | 6.6 mV | `dc_codes`, `pcd` |
| largest droop before recharge | 31.4 mV | 30.8 mV | 33.8 mV | `pcd` |
| pre-charge-done after tracking starts, worst frame | 48.9 ns | 61.0 ns | 42.0 ns | `pcd` |
| detector delay, crossing to CHG low | 1.73 ns | 2.99 ns | 1.25 ns | `pcd` |
| sigma of VDEC - VREF, 30 seeds | 2.16 mV | | | `vdec` |
| bias start-up after VDD is up | 0 us | 0.007 us | 0 us | `startup` |
| VDEC after 2 us of reset from 1.25 V | 0.014 mV | 0.011 mV | 0.168 mV | `reset_vdec` |
| total power, two frames after the first (analog, logic) | 61.1 uW (28.9, 32.2) | | | `power`, CI run |

At ss_cold the source is 25 uA scaled by the bias, and a reservoir charged from 0 V does not
reach VREF within the first tracking phase, so the first frame after reset is not marked by DRDY.

## Blocks

Each block has its own note with its sizing and its block benches: `doc/blocks/bootsw.md`,
`doc/blocks/comp.md`, `doc/blocks/precharge.md`, `doc/blocks/xdet.md` and `doc/blocks/logic.md`.
Design failures met on the way are in `doc/failures/`, and the review's findings with the run
that covers each are in `doc/design_review.rst`.

## Known limits of this cut

- The whole ADC reads up to 3 LSB further from mid-scale than the model at the ends of the range
  (`doc/failures/model.md`), so codes_match and converts_tt are pending.
- The model has no noise or spectra yet, so the SNDR and SFDR rows are not judged.
- No block is drawn, so nothing is extracted.
