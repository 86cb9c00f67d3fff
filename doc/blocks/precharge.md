# Pre-charger (quesar_precharge)

The pre-charger tops CDEC up to VREF during tracking with a switched current source, following the pre-charger of "SAR ADC with a DAC-compensated discrete-time reference driver", Section III. A beta multiplier sets one reference current for the source, for the detector's bias (IB) and for its own ready flag, so the ramp rate and the detector's speed move together over the corners.

The core is an rppd beta multiplier in weak inversion. MN2 is eight times MN1 and carries the same current, so RS carries n Ut ln 8, which gives 1.24 uA at tt. Both mirrors are cascoded, in two different ways:

- The NMOS side is a plain stacked cascode. MN3 is a diode on top of MN1, so MN1 sits at VDS = VGS and MN3 at VDS = VGS of its own. MN4 is three times MN3, which puts b2 about n Ut ln 3 above ng, and RS takes most of that back, so MN2 sees nearly the drain voltage of MN1.
- The PMOS side is a wide-swing cascode. RP (42 kohm) drops 40 mV at ss_cold to 70 mV at ff_hot between pg and pc, which splits VSG of MP1 between MP2 and the wide, weakly inverted cascode MP4.

We moved away from a wide-swing NMOS cascode because its two devices must share VGS of MN1, which is only 0.24 V at ff_hot while the two saturation voltages add up to 0.32 V. The stacked diode costs headroom on the PMOS side, and that is what sets the sizes of MP3, MP4, MN4 and RP (see Headroom below).

The output source MPO has no cascode because at ff, 1.08 V only 0.26 V remains above VDEC. It copies a 2.5 uA diode (MPD) ten times and reaches VDEC through two stacked PMOS switches. While CHG is low the switches are off and MPO's drain rises to VDD, so the source draws nothing between recharges.

## Ports

| port | direction | function |
|---|---|---|
| VDEC | inout | reservoir (12 pF) |
| CHG | in | logic, high charges VDEC, from quesar_xdet |
| IB | out | 1.24 uA at tt sourced into the detector's diode (0.84 uA ss_cold, 1.88 uA ff_hot) |
| BRDY | out | logic, high once the core conducts, stays high |
| RST | in | logic, high discharges VDEC to VSS and blocks the source |
| VDD, VSS | supply | |

The source is on only when CHG, BRDY and not RST are all high (NAND3 on the switch gates). RST must be held for the whole reset, which the logic keeps at 10 us or more.

## Start-up and BRDY

A weak PMOS (0.2 uA) pulls the sense node su high while the core is off, and su drives a small injector that pulls the PMOS gate line down. Once current flows, a 1x NMOS copy pulls su low and the injector turns off. BRDY comes from a separate node rdy, which a 1x NMOS-side copy (through its own PMOS mirror px) pulls up against a 0.4 uA pull-down. Note that BRDY marks a running core, not one within 10 % of its final current. In the start-up bench it rises 0.19 us to 0.55 us before VDD has finished its ramp. The reset covers that difference.

The weak pull-up is three PMOS of 0.15u / 10u in series and the pull-down six NMOS of 0.15u / 10u, because the kit allows at most L = 10 um for sg13_lv devices. The stacks carry the same currents as the single 30 um and 60 um devices they replace, within 2 % at tt, ss_cold and ff_hot (192 nA and 404 nA at tt).

## Sizing

| devices | size | reason |
|---|---|---|
| MP1, MP2, MP5 | 2u / 2u | gm/ID 11, mirror match 1.2 % |
| MP3, MP4, MP6 | 32u / 0.5u, 16 fingers | cascodes in weak inversion, low VSG leaves MP1 saturated at ss_cold |
| MN1 / MN2 | 2u / 2u, 8 x 2u / 2u | weak inversion, ratio 8 |
| MN3 | 4u / 0.5u, 2 fingers | cascode diode on MN1 |
| MN4 | 12u / 0.5u, 6 fingers | 3x MN3: b2 above the saturation voltage of MN2 at ff_hot, below pc at ss_cold |
| MN5 / MN6 | 4u / 2u, 8u / 0.5u | 2x MN1 and 2x MN3, so MN5 sees the drain voltage of MN1 |
| RS, RP | rppd 0.5u x 130u, 0.5u x 80u | 68 kohm sets the current, 42 kohm the PMOS cascode bias |
| MPU1 to MPU3, MNB1 to MNB6 | 0.15u / 10u each | weak pull-up and pull-down as series stacks |
| MPD / MPO | 3u / 0.5u, 30u / 0.5u | 25 uA at tt, gm/ID 14, 5 % less current at VDEC = 0.82 V at ff, 1.08 V |
| XCG | cap_cmim 25.8u square, 1 pF | holds vgo when the switch closes |
| MSW1, MSW2 | 10u / 0.25u each, stacked | 5 nA off at ff_hot, about 40 mV on at ff, 1.08 V (estimated, not simulated) |
| MND1, MND2 | 0.5u / 1u each, stacked | 4 nA off at ff_hot, discharge from 1.25 V in under 2 us |

The block uses a few unit widths (0.15 um for the weak stacks, 2 um fingers for the mirrors and cascodes), and every device wider than 2 um has an even finger count except MPD, which is unchanged.

The source current is about 25 uA at tt, not the 40 uA of the plan. The ramp then is 2.1 mV/ns at tt, 1.2 mV/ns at ss_cold and 3.7 mV/ns at ff_hot (CDEC at its corner). At 40 uA the overshoot at ff, 1.08 V was 15.7 mV (see the pre-charger's design failures). The largest droop (45 mV) still recharges within 40 ns at ss_cold, but a full charge from 0 V takes longer than one tracking phase there, so the first frame after reset does not raise PCD at ss_cold. DRDY does not publish that frame. Wire loads (2 fF to 10 fF) are in the cell.

## Headroom

Every device of the beta multiplier and its mirrors must be saturated (VDS above the model's VDSAT) at every corner. The startup bench reads VDS and VDSAT of MP1 to MP6 and MN1 to MN6 from the transient at 19.9 us, well after start-up, and prints the least margin as sat_margin_mv. The row bias_saturated holds it at every corner and bias_saturated_ff_low at ff_hot with VDD = 1.08 V. VDS / VDSAT in mV:

| device | tt | ss_cold | ff_hot | ff108 | ss_cold_bcs |
|---|---|---|---|---|---|
| MP1 | 215 / 179 | 157 / 135 | 289 / 234 | 287 / 233 | 169 / 146 |
| MP4 | 292 / 108 | 382 / 83 | 183 / 136 | 183 / 136 | 389 / 84 |
| MN1 | 295 / 134 | 353 / 101 | 242 / 180 | 242 / 179 | 364 / 105 |
| MN2 | 248 / 112 | 307 / 87 | 189 / 141 | 178 / 141 | 314 / 87 |
| MN3 | 292 / 114 | 385 / 88 | 196 / 144 | 195 / 144 | 393 / 88 |
| MN4 | 312 / 111 | 134 / 87 | 478 / 139 | 251 / 139 | 103 / 87 |
| least margin (sat_margin_mv) | 35.4 | 21.9 | 46.9 | 36.6 | 16.2 |

The devices not listed have more margin. ff108 is ff, 105 C with VDD = 1.08 V (`--corner ff_hot --at vdd=1.08`), and ss_cold_bcs and ff_hot_wcs are the crossing corners (passives against transistors). At ff_hot_wcs the least margin is 37.0 mV, and 27.6 mV with VDD = 1.08 V. Before this change MN3 had 37 mV across it against 166 mV of VDSAT at ff_hot, MP4 was 3 mV short of saturation there, and MN1 had 3 mV to spare at ss_cold (startup with the margins printed, same corners). A first version of the present core with MN4 four times MN3 left MN4 14 mV short at ss_cold_bcs, which set its ratio of three.

## Results

All figures are from the schematic with wire loads, each from a `signoff sim` run of the named bench at the named corner.

| figure | tt | ss_cold | ff_hot | ff108 | run |
|---|---|---|---|---|---|
| bias within 10 % after VDD is up (t_start_us) | 0.007 | 0.033 | 0 | 0 | startup |
| BRDY after VDD is up (us, negative while ramping) | -0.50 | -0.19 | -0.55 | -0.44 | startup |
| IB (uA) | 1.24 | 0.84 | 1.88 | 1.87 | startup |
| least VDS - VDSAT of the bias devices (mV) | 35.4 | 21.9 | 46.9 | 36.6 | startup |
| bias supply current, detector off (uA) | 8.30 | 5.64 | 12.44 | 11.97 | vdec |
| ramp at the crossing (mV/ns) | 2.12 | 1.22 | 3.72 | 3.41 | vdec |
| VDEC at the end of a 2 us reset from 1.25 V (mV) | 0.016 | 0.012 | 0.18 | 0.35 | reset_vdec |
| first frame after reset: PCD (ns from tracking start) | 418 | none | 255 | 266 | reset_vdec |
| VDEC at sampling, 45 mV and 25 mV droops: spread (mV) | 0.15 | 0.11 | 0.22 | 0.18 | precharge_frames |

A t_start_us of 0 means that the bias is already within 10 % when VDD reaches its corner value at the end of the 1 us ramp. The crossings started as well: t_start_us is 0.020 at ss_cold_bcs, 0.003 at ff_hot_wcs and 0 at ff_hot_wcs with VDD = 1.08 V (startup). The bias power at tt is 10.0 uW against a budget of 12 uW. In every run of reset_vdec PCD was never high while VDEC was below the reference source, and the second frame after reset raised PCD at every corner. The frames bench (precharge_frames) draws each droop with a cap_cmim that is cleared during tracking and shared with VDEC during the conversion. Every frame had exactly one CHG pulse at every corner.

Net leakage into VDEC from both blocks with CHG low and the detector idle is 1.27 nA at ff_hot (leak_blocks, ff_hot), of which the source switch gives 5.15 nA and the discharge switch takes 4.06 nA. It was 1.26 nA before the changes above. The DAC arrays are not in this bench.

## Open points

- Start-up was run with a 1 us VDD ramp only. Slower and faster ramps, and a check that the core has no second operating point, have not been run.
- No mismatch run of the start-up, of BRDY or of the saturation margins has been made.
- The 1 pF decap and the rppd (210 um of 0.5 um strip) set the block's area. The layout has not been drawn.
