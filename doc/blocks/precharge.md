# Pre-charger (quesar_precharge)

The pre-charger tops CDEC up to VREF during tracking with a switched current source, following the pre-charger of "SAR ADC with a DAC-compensated discrete-time reference driver", Section III. A beta multiplier sets one reference current for the source, for the detector's bias (IB) and for its own ready flag, so the ramp rate and the detector's speed move together over the corners.

The core is an rppd beta multiplier in weak inversion. MN2 is eight times MN1 and carries the same current, so RS carries n Ut ln 8, which gives 1.27 uA at tt. Both mirrors are wide-swing cascodes biased by the core current itself: RN and RP (140 kohm each) drop 0.18 V, which sets the drain voltage of the main devices to about five thermal voltages at every corner and keeps the stacks inside 1.08 V at ss_cold. The output source MPO has no cascode because at ff, 1.08 V only 0.26 V remains above VDEC. It copies a 2.5 uA diode (MPD) ten times and reaches VDEC through two stacked PMOS switches. While CHG is low the switches are off and MPO's drain rises to VDD, so the source draws nothing between recharges.

## Ports

| port | direction | function |
|---|---|---|
| VDEC | inout | reservoir (12 pF) |
| CHG | in | logic, high charges VDEC, from quesar_xdet |
| IB | out | 1.27 uA at tt sourced into the detector's diode (0.87 uA ss_cold, 1.94 uA ff_hot) |
| BRDY | out | logic, high once the core conducts, stays high |
| RST | in | logic, high discharges VDEC to VSS and blocks the source |
| VDD, VSS | supply | |

The source is on only when CHG, BRDY and not RST are all high (NAND3 on the switch gates). RST must be held for the whole reset, which the logic keeps at 10 us or more.

## Start-up and BRDY

A weak PMOS (0.2 uA) pulls the sense node su high while the core is off, and su drives a small injector that pulls the PMOS gate line down. Once current flows, a 1x NMOS copy pulls su low and the injector turns off. BRDY comes from a separate node rdy, which a 1x NMOS-side copy (through its own PMOS mirror px) pulls up against a 0.4 uA pull-down. Note that BRDY marks a running core, not one within 10 % of its final current. In the start-up bench it rises 0.05 us to 0.2 us before the 10 % point, while VDD is still ramping. The reset covers that difference.

## Sizing

| devices | size | reason |
|---|---|---|
| MP1, MP2, MP5 | 2u / 2u | gm/ID 11, mirror match 1.2 % |
| MP3, MP4, MP6 | 2u / 0.5u | cascodes with low VSG for 1.08 V |
| MN1 / MN2 | 2u / 2u, 8 x 2u / 2u | weak inversion, ratio 8 |
| MN3 / MN4 | 2u / 0.5u, 8 x | cascodes, MN4 scaled with MN2 |
| RS, RN, RP | rppd 0.5u x 130u, 270u, 270u | 68 kohm sets the current; 140 kohm cascode bias |
| MPD / MPO | 3u / 0.5u, 30u / 0.5u | 25 uA at tt, gm/ID 14; 5 % less current at VDEC = 0.82 V at ff, 1.08 V |
| XCG | cap_cmim 25.8u square, 1 pF | holds vgo when the switch closes |
| MSW1, MSW2 | 10u / 0.25u each, stacked | 5 nA off at ff_hot, about 40 mV on at ff, 1.08 V (estimated, not simulated) |
| MND1, MND2 | 0.5u / 1u each, stacked | 4 nA off at ff_hot, discharge from 1.25 V in under 2 us |

The source current is 25 uA at tt, not the 40 uA of the plan. The ramp then is 2.2 mV/ns at tt, 1.3 mV/ns at ss_cold and 4.0 mV/ns at ff_hot (CDEC at its corner). At 40 uA the overshoot at ff, 1.08 V was 15.7 mV (doc/failures/precharge.md). The largest droop (45 mV) still recharges within 40 ns at ss_cold, but a full charge from 0 V takes longer than one tracking phase there, so the first frame after reset does not raise PCD at ss_cold. DRDY does not publish that frame. Wire loads (2 fF to 10 fF) are in the cell.

## Results

All figures are from the schematic with wire loads. ff108 is the crossing at ff, 105 C and 1.08 V, run with `--corner ff_hot --param vdd=1.08`. The ss crossing (ss, -40 C, 1.08 V) is ss_cold itself.

| figure | tt | ss_cold | ff_hot | ff108 | run |
|---|---|---|---|---|---|
| bias within 10 % after VDD is up (t_start_us) | 0 | 0.007 | 0 | 0 | startup |
| BRDY after VDD is up (us, negative while ramping) | -0.33 | -0.44 | -0.55 | -0.44 | startup |
| IB (uA) | 1.27 | 0.87 | 1.94 | 1.92 | startup |
| net leakage into VDEC, CHG low (nA) | -0.006 | 0.0001 | 1.26 | 1.07 | precharge_leak |
| source switch off current (nA) | 0.03 | 0.00004 | 5.1 | 5.0 | precharge_leak |
| VDEC at the end of a 2 us reset from 1.25 V (mV) | 0.013 | 0.010 | 0.17 | 0.31 | reset_precharge |
| first frame after reset: PCD (ns from tracking start) | 402 | none | 241 | 252 | reset_precharge |
| bias supply current, detector off (uA) | 8.6 | 6.0 | 13.4 | 12.8 | vdec |
| VDEC at sampling, 45 mV and 25 mV droops: spread (mV) | 0.13 | 0.10 | 0.20 | 0.16 | precharge_frames |

A t_start_us of 0 means that the bias is already within 10 % when VDD reaches its corner value at the end of the 1 us ramp. The bias power at tt is 10.3 uW against a budget of 12 uW. In every run of reset_precharge PCD was never high while VDEC was below the reference source, and the second frame after reset raised PCD at every corner. The frames bench draws each droop with a cap_cmim that is cleared during tracking and shared with VDEC during the conversion. Every frame had exactly one CHG pulse at every corner.

## Open points

- Start-up was run with a 1 us VDD ramp only. Slower and faster ramps, and a check that the core has no second operating point, have not been run.
- No mismatch run of the start-up or of BRDY has been made.
- The 1 pF decap and the rppd (670 um of 0.5 um strip) set the block's area. The layout has not been drawn.
