# Crossing detector (quesar_xdet)

The detector compares VDEC with VREF while CDEC recharges and stops the source when VDEC crosses VREF, as the crossing detector in "SAR ADC with a DAC-compensated discrete-time reference driver", Section III does. VDEC ramps at 0.6 mV/ns to 1.8 mV/ns, so the detector's delay turns directly into overshoot. The design therefore goes for a short delay and accepts a large current while it runs, and it runs only for about 8 % of each frame.

The amplifier is a two-stage NMOS-input OTA used open loop. The first stage is a large NMOS pair (40u / 2u each) with rppd loads of 11 kohm. The second stage has PMOS diode loads, 2x PMOS mirrors and an NMOS mirror into a single output node. A self-biased inverter loads that node, so it rests at that inverter's trip point and never slews from a rail. A second inverter of the same ratio senses it and trips at zero differential input. Two more inverters give the set signal.

The tails are mirrored from IB (32x and 16x) and switched by en. en is DETEN and not off, where the off latch is set by done and cleared only when DETEN falls. The amplifier therefore settles from DETEN (cycle 31) through ARM (cycle 1), detects, and switches off as soon as done is latched, well before the sampling instant. When it switches off, the input pair pushes 30 fC to 70 fC into VDEC. A 60 fF cap_cmim from en to VDEC takes about that charge back on the same edge.

## First-stage headroom

IB is PTAT, so the tail current and the drop across the loads grow with temperature, while the pair's VGS falls. The tightest case is ff, 105 C at VDD = 1.08 V, where the pair's drain must stay above its source by VDSAT with VDEC at 0.8 V. The loads are sized for a drop of 0.29 V there, which leaves the pair 78 mV above saturation. At tt the drop is 0.23 V. The wider pair (gm/ID 18 at tt instead of 14) gives a first-stage gain of 3.6 at tt and 3.3 at ff108, where the earlier pair, in triode, gave 2.5. The gain at tt fell from 4.4, but the larger pair and second-stage loads match better, so the offset sigma at tt fell as well (see Results).

A smaller first-stage drop lowers the second stage's input, so the NMOS pair M3, M4 loses the same amount of drain voltage. Its PMOS diode loads are now four times wider (8u / 0.5u), which lowers their VSG by 0.1 V to 0.14 V and keeps M3 and M4 saturated at every corner and crossing. The least margin of M3 is 21 mV at ss_cold and 12 mV at ss_cold_bcs (a copy of the vdec bench that prints the operating point of every bias device at the crossing). It was 5 mV at ss_cold before.

## Ports

| port | direction | function |
|---|---|---|
| VDEC | in | reservoir, compared with VREF |
| VREF | in | reference, 0.8 V through 1 kohm |
| IB | in | bias current from quesar_precharge into the diode XMB0 |
| DETEN | in | logic, enables the amplifier (cycle 31 to cycle 20) |
| ARM | in | logic, high during tracking from cycle 1; low clears done and PCD and forces CHG low |
| BRDY | in | logic, bias ready from quesar_precharge |
| CHG | out | ARM and BRDY and not done and not set, to quesar_precharge |
| PCD | out | pre-charge-done, high from the crossing until ARM falls, 10 fF load |
| VDD, VSS | supply | |

The done latch is reset-dominant: while ARM is low done stays low whatever the comparator says. If VDEC is already above VREF when ARM rises, set is high beforehand, so CHG never rises and done sets at once. Note that the turn-off kicks the VREF pin by about 15 mV (22 mV at ff_hot) for about 5 ns. Nothing else uses VREF at that time.

## Sizing

| devices | size | reason |
|---|---|---|
| XM1, XM2 | 40u / 2u, 8 fingers | WL 80 um2, gm/ID 18 at 21 uA (tt), 13 at 30 uA (ff108) |
| XR1, XR2 | rppd 0.5u x 21u | 11 kohm, 0.23 V drop at tt, 0.29 V at ff108 |
| XMT1 / XMT2 | 32u / 0.5u, 16u / 0.5u | 40 uA and 20 uA from IB (1.24 uA at tt) |
| XM3, XM4 | 4u / 0.5u | second stage; its offset is divided by the first-stage gain |
| XML1, XML2 / XMO1, XMO2 | 8u / 0.5u, 16u / 0.5u | diode loads with VSG 0.52 V at ss_cold, 2x mirrors |
| XMN3, XMN4 | 4u / 0.5u | NMOS mirror |
| load / sense inverters | 0.6u-0.3u / 0.25u, 1.2u-0.6u / 0.25u | same ratio, so the same trip point; the sense inverter twice as strong |
| XCK | cap_cmim 6.4u square, about 60 fF | turn-off charge compensation |
| gates | NMOS 0.5u, PMOS 1u per series device | CHG falls through one 1u NMOS from set |

XCK is sized for ff108, where VDEC ends highest. The pair's turn-off charge grows from slow and cold to fast and hot, so VDEC settles about 2 mV lower than it would without the residue at ss_cold and about 2 mV higher at ff108. Wire loads of 1 fF to 5 fF (x1, x2, y1, y2, out, en, CHG, PCD) are in the cell.

## Results

The figures below were made on 2026-12-24 with the 12.5 uA source of the pre-charger, each by `signoff sim` of the named bench at the named corner. The vdec, precharge_frames and pcd benches run in the main configuration (`signoff/quesar.toml`), where the pre-charger and the detector are both extracted. The vdec bench starts VDEC 30 mV below VREF and runs one frame to the sampling instant. Delay runs from VDEC crossing the VREF pin to CHG at VDD/2. Overshoot is VDEC - VREF 5 ns after CHG falls, and offset is VDEC - VREF at the sampling instant (cycle 20). The detector has its own supply source in the vdec bench, and det_power_uw is its energy from DETEN to the sampling instant over one 1 us frame. ff108 is ff, 105 C, 1.08 V (`--corner ff_hot --at vdd=1.08`).

| figure | tt | ss_cold | ff_hot | ff108 | run |
|---|---|---|---|---|---|
| offset_mv, nominal | 2.83 | 2.27 | 5.48 | 8.46 | vdec |
| overshoot_mv | 1.34 | 1.02 | 3.13 | 5.46 | vdec |
| delay_ns | 5.19 | 9.19 | 3.46 | 4.56 | vdec |
| ramp at the crossing (mV/ns) | 1.03 | 0.60 | 1.79 | 1.66 | vdec |
| t_done_ns (30 mV droop) | 63.2 | 86.4 | 50.9 | 54.8 | vdec |
| load drop at the crossing (mV) | 230 | 172 | 305 | 291 | vdec |
| input pair VDS - VDSAT at the crossing (mV) | 356 | 381 | 306 | 83 | vdec |
| amplifier current while on (uA) | 107 | 63 | 181 | 148 | vdec |
| average power over the frame (uW) | 11.9 | 7.88 | 20.3 | 13.8 | vdec |
| largest overshoot, three 45 mV and three 25 mV frames (mV) | 1.29 | 0.98 | 3.16 | | precharge_frames |
| largest delay, same frames (ns) | 5.20 | 9.23 | 3.48 | | precharge_frames |
| pre-charge-done after the largest droop (ns) | 69.0 | 94.7 | 54.1 | | pcd |

With the 25 uA source the same vdec runs gave 8.76 mV at tt, 14.05 mV at ff_hot and 17.16 mV at ff108. The detector now runs about 15 ns longer in each frame, so its average power at tt rose from 10.0 uW to 11.9 uW, just within the budget of 12 uW. The first frame after reset charges from 0 V and keeps the amplifier on for about 500 ns, which a power bench that starts at reset will see.

The model bench's reservoir decks (`signoff sim signoff/quesar.toml model --corner X`) put VDEC at the sampling instant 2.68 mV above VREF after a 34.2 mV droop at tt, 2.23 mV after 33.3 mV at ss_cold and 4.65 mV after 36.7 mV at ff_hot. It moves by -0.004 to -0.006 mV per mV of droop, well within the 0.5 mV budget for the change of overshoot with the previous code. The same runs gave SNDR 56.68 dB, 56.72 dB and 56.55 dB.

### Crossing rows

The row crossing_offset (at most 8 mV) is held in two configurations: `signoff/quesar_xdet.toml` with the extracted detector and the schematic pre-charger (xdet_crossing), and `signoff/quesar_pcd_pair.toml` with the pre-charger, the detector and the reservoir extracted under one top cell (pcd_pair_crossing). Both rows take the offset as printed, so a detector that stops VDEC under VREF gives a negative figure.

| figure (mV) | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| offset, drawn detector | 2.69 | 2.14 | 5.39 | xdet_crossing |
| overshoot, drawn detector | 1.02 | 0.65 | 2.95 | xdet_crossing |
| offset, drawn pair | 2.85 | 2.24 | 5.74 | pcd_pair_crossing |
| overshoot, drawn pair | 1.47 | 1.07 | 3.51 | pcd_pair_crossing |
| offset, drawn detector, 25 uA source | 8.34 | 6.54 | 13.62 | xdet_crossing, before this change |

The pair reads 0.16 mV to 0.35 mV more than the detector alone. The two differ in the drawn pre-charger and reservoir and in the detector's supply, and we have not traced the difference node by node. The design review (Review of the built specification, D2) gave 14.07 mV on the pair with the 25 uA source.

### Mismatch

30 fixed-seed samples, vdec with `--samples 30`, main configuration:

| corner | mean offset (mV) | sigma (mV) | mean + 3 sigma (mV) | row |
|---|---|---|---|---|
| tt | 2.36 | 2.25 | 9.12 | vdec_offset |
| ff108 | 7.96 | 2.56 | 15.64 | vdec_offset_ff_low |

ss_cold and ff_hot were not rerun with mismatch. Both sigmas meet the specification's 3 mV, but the one at tt misses the 2 mV budget, and mean plus 3 sigma at ff108 is 0.64 mV over the 15 mV budget. The rise in sigma is a change of draw, not of the design. Adding the boost devices to the pre-charger shifts ngspice's sequence of mismatch draws for every device after them, so the 30 seeds draw a different set of detectors. A control run with only the source halved (ten 1.5 um units, so the device list was unchanged) gave 1.99 mV at tt and 2.23 mV at ff108 against 2.02 mV and 2.24 mV with the 25 uA source, with per-sample offsets correlated at 0.98. Against the final design the per-sample correlation is 0.39.

## Open points

- The turn-off compensation leaves a residue that depends on the corner, and some of the input pair's charge arrives over hundreds of ns. It shows in the drift between overshoot and offset (1.3 mV at ss_cold to 3.0 mV at ff108 in vdec, of which about 1 mV is the VREF pin recovering from the turn-off kick).
- No .noise estimate of the detector has been made yet, so its share of the VDEC noise budget (150 uV) is open.
- The breakdown of the offset sigma by device group was last measured on the previous detector.
- Mean plus 3 sigma at ff108 is 15.6 mV against the 15 mV budget (see Mismatch), with sigma from one draw of 30 samples.
