# Pre-charger (quesar_precharge)

The pre-charger tops CDEC up to VREF during tracking with a switched current source, following the pre-charger of "SAR ADC with a DAC-compensated discrete-time reference driver", Section III. A beta multiplier sets one reference current for the source, for the detector's bias (IB) and for its own ready flag, so the ramp rate and the detector's speed move together over the corners.

The core is an rppd beta multiplier in weak inversion. MN2 is eight times MN1 and carries the same current, so RS carries n Ut ln 8, which gives 1.24 uA at tt. Both mirrors are cascoded, in two different ways:

- The NMOS side is a plain stacked cascode. MN3 is a diode on top of MN1, so MN1 sits at VDS = VGS and MN3 at VDS = VGS of its own. MN4 is three times MN3, which puts b2 about n Ut ln 3 above ng, and RS takes most of that back, so MN2 sees nearly the drain voltage of MN1.
- The PMOS side is a wide-swing cascode. RP (42 kohm) drops 40 mV at ss_cold to 70 mV at ff_hot between pg and pc, which splits VSG of MP1 between MP2 and the wide, weakly inverted cascode MP4.

We moved away from a wide-swing NMOS cascode because its two devices must share VGS of MN1, which is only 0.24 V at ff_hot while the two saturation voltages add up to 0.32 V. The stacked diode costs headroom on the PMOS side, and that is what sets the sizes of MP3, MP4, MN4 and RP (see Headroom below).

The output source MPO has no cascode because at ff, 1.08 V only 0.26 V remains above VDEC. It copies a 2.5 uA diode (MPD) five times, 12.5 uA at tt, and reaches VDEC through two stacked PMOS switches. While CHG is low the switches are off and MPO's drain rises to VDD, so the source draws nothing between recharges. A boost branch adds 25 uA while the reservoir is nearly empty (see Boost from empty).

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

## Boost from empty

The source was halved from 25 uA to 12.5 uA at tt to keep the drawn detector's overshoot within its row (see Crossing detector, Results). On its own that would leave a reservoir charged from 0 V after reset short of VREF at the end of the second tracking phase at ss_cold. At 16 uA, the 25 uA design reached 0.73 V at the end of the first tracking phase there (reset_vdec, ss_cold), so 8 uA gives about 0.37 V a frame and the second frame after reset would go unmarked. That is an estimate from the block run, not a run of the halved source alone.

A boost branch therefore joins the source while VDEC is low:

- MPB (ten times MPD, 25 uA at tt) feeds the source node d through the switch MSWB, so it reaches VDEC through MSW1 and MSW2 like MPO and adds no leakage path to VDEC.
- A starved inverter senses VDEC. MEP1 (a 1/20 copy of MPD, 0.125 uA at tt) pulls the node empty up and MEN1 (0.15u / 2u, gate on VDEC) pulls it down, so empty falls once VDEC passes about one NMOS threshold. The inverter MBN, MBP drives the gate of MSWB.
- The sense is not switched. Gating it with swg raised the extracted capacitance of swg from 30 fF to 51 fF, which slowed the turn-off of the source and raised the pair's crossing offset at ff_hot from 5.7 mV to 6.9 mV. It draws 0.125 uA at tt whenever VDEC is above the trip.

The boost leaves the source at 434 mV at tt, 495 mV at ss_cold and 401 mV at ff_hot (reset_vdec, boost_off_mv). A running converter never takes VDEC below VREF less 45 mV, so no recharge after the first frames sees the boost, and reset_vdec fails if the boost is on at any time in the second frame.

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
| MPD / MPO | 3u / 0.5u, 15u / 0.5u, 5 fingers | 12.5 uA at tt, 1.8 mV/ns into CDEC at ff_hot |
| MPB / MSWB | 30u / 0.5u, 10 fingers; 5u / 0.13u | boost of 25 uA at tt, switched at the source node d |
| MEP1 / MEN1 | 0.3u / 1u; 0.15u / 2u | sense current 0.125 uA, trip at 0.40 V to 0.50 V; MEN1 small because its gate leaks into VDEC |
| MBN / MBP | 0.3u / 0.13u; 0.6u / 0.13u | inverter to the gate of MSWB |
| XCG | cap_cmim 25.8u square, 1 pF | holds vgo when the switch closes |
| MSW1, MSW2 | 10u / 0.25u each, stacked | 5 nA off at ff_hot, about 40 mV on at ff, 1.08 V (estimated, not simulated) |
| MND1, MND2 | 0.5u / 1u each, stacked | 4 nA off at ff_hot, discharge from 1.25 V in under 2 us |

The block uses a few unit widths (0.15 um for the weak stacks, 2 um fingers for the mirrors and cascodes, 3 um units for the output source), and every device wider than 3 um has an even finger count except MPO, which has five units.

The source current is about 12.5 uA at tt, not the 40 uA of the plan. The ramp at the crossing is then 1.0 mV/ns at tt, 0.6 mV/ns at ss_cold and 1.8 mV/ns at ff_hot (vdec, CDEC at its corner). At 25 uA the drawn detector left VDEC 13.6 mV above VREF at ff_hot, and at 40 uA the schematic had already overshot by 15.7 mV at ff, 1.08 V (see the design failures of both blocks). The largest droop still recharges within 95 ns at ss_cold (pcd). With the boost, a charge from 0 V raises PCD in the first frame after reset at tt and ff_hot and in the second at ss_cold. DRDY does not publish a frame without PCD. Wire loads (2 fF to 10 fF) are in the schematic, and every bench of the main configuration simulates the extracted block.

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

All figures are from the extracted block in the main configuration (`signoff/quesar.toml`), each from a `signoff sim` run of the named bench at the named corner on 2026-12-24, after the source was halved and the boost added.

| figure | tt | ss_cold | ff_hot | ff108 | run |
|---|---|---|---|---|---|
| bias within 10 % after VDD is up (t_start_us) | 0.038 | 0.131 | 0.023 | 0.013 | startup |
| BRDY after VDD is up (us, negative while ramping) | -0.14 | -0.01 | -0.55 | -0.44 | startup |
| IB (uA) | 1.23 | 0.83 | 1.86 | 1.85 | startup |
| least VDS - VDSAT of the bias devices (mV) | 32.7 | 20.7 | 44.9 | 36.8 | startup |
| bias supply current, detector off (uA) | 8.41 | 5.70 | 12.63 | 12.16 | vdec |
| ramp at the crossing (mV/ns) | 1.03 | 0.60 | 1.79 | 1.66 | vdec |
| VDEC at the end of a 2 us reset from 1.25 V (mV) | 0.015 | 0.001 | 0.16 | | reset_vdec |
| first frame after reset: PCD (ns from tracking start) | 541 | none | 338 | | reset_vdec |
| second frame after reset: PCD (ns from tracking start) | 32 | 227 | 32 | | reset_vdec |
| VDEC where the boost leaves (mV) | 434 | 495 | 401 | | reset_vdec |
| VDEC at sampling, 45 mV and 25 mV droops: spread (mV) | 0.12 | 0.14 | 0.11 | | precharge_frames |

ff108 is ff, 105 C with VDD = 1.08 V (`--corner ff_hot --at vdd=1.08`), and reset_vdec and precharge_frames were not run there. The bias power at tt is 10.1 uW against a budget of 12 uW, of which the boost sense takes 0.15 uW. The extracted start-up of the block alone (precharge_startup in `signoff/quesar_precharge.toml`) gave 0.027 us, 0.124 us and 0.015 us. A t_start_us near 0 means that the bias is already within 10 % when VDD reaches its corner value at the end of the 1 us ramp. In every run of reset_vdec PCD was never high while VDEC was below the reference source. reset_vdec has no DAC, so its second frame starts without the conversion's droop. In the whole-ADC run dc_codes every frame was marked at tt and ff_hot, the first one included, and the codes stayed within 1 LSB of the model. At ss_cold the run stopped at 5.72 us with "timestep too small", in the seventh decision of its fifth and last frame (see the CI failure notes). Up to there the second frame after reset raised PCD 336 ns after tracking started (94 ns, 91 ns and 84 ns in the frames after it), and DRDY marked frames 2 to 4 with 511, 258 and 1007. The 25 uA design raised PCD 144 ns into its second frame in the same run. The frames bench (precharge_frames) draws each droop with a cap_cmim that is cleared during tracking and shared with VDEC during the conversion. Every frame had exactly one CHG pulse at every corner.

Net leakage into VDEC from both blocks with CHG low and the detector idle is 1.02 nA at ff_hot (leak_blocks, ff_hot), of which the source switch gives 1.29 nA and the discharge switch takes 4.06 nA. It was 1.26 nA with the 25 uA source, and the difference is the gate of the boost sense MEN1. With the arrays the net leakage out of VDEC is 9.44 nA against 9.21 nA before (leakage, ff_hot, row vdec_leakage, at most 15 nA).

## Open points

- Start-up was run with a 1 us VDD ramp only. Slower and faster ramps, and a check that the core has no second operating point, have not been run.
- No mismatch run of the start-up, of BRDY or of the saturation margins has been made.
- The 1 pF decap and the rppd (210 um of 0.5 um strip) set the block's area.
- The boost's trip was run at the three corners only, without mismatch.
- dc_codes at ss_cold has not run through with this design (see Results), so frames_marked and codes_match there rest on the part of the run before it stopped.
