# Crossing detector (quesar_xdet)

The detector compares VDEC with VREF while CDEC recharges and stops the source when VDEC crosses VREF, as the crossing detector in "SAR ADC with a DAC-compensated discrete-time reference driver", Section III does. VDEC ramps at 1.3 mV/ns to 4.0 mV/ns, so the detector's delay turns directly into overshoot. The design therefore goes for a short delay and accepts a large current while it runs, and it runs only for about 8 % of each frame.

The amplifier is a two-stage NMOS-input OTA used open loop. The first stage is a large NMOS pair (20u / 2u each) with rppd loads of 17 kohm. That gives a gain of 4.9 with a small, well matched swing and a 0.35 V drop, which leaves the second stage's inputs high enough for its own NMOS pair at 1.08 V. The second stage has PMOS diode loads, 2x PMOS mirrors and an NMOS mirror into a single output node. A self-biased inverter loads that node, so it rests at that inverter's trip point and never slews from a rail. A second inverter of the same ratio senses it and trips at zero differential input. Two more inverters give the set signal.

The tails are mirrored from IB (32x and 16x) and switched by en. en is DETEN and not off, where the off latch is set by done and cleared only when DETEN falls. The amplifier therefore settles from DETEN (cycle 31) through ARM (cycle 1), detects, and switches off as soon as done is latched, well before the sampling instant. When it switches off, the input pair pushes about 25 fC into VDEC. A 20 fF cap_cmim from en to VDEC takes about that charge back on the same edge.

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

The done latch is reset-dominant: while ARM is low done stays low whatever the comparator says. If VDEC is already above VREF when ARM rises, set is high beforehand, so CHG never rises and done sets at once. Note that the turn-off kicks the VREF pin by about 15 mV for about 5 ns. Nothing else uses VREF at that time.

## Sizing

| devices | size | reason |
|---|---|---|
| XM1, XM2 | 20u / 2u, 4 fingers | WL 40 um2, gm/ID 14 at 20 uA each |
| XR1, XR2 | rppd 0.5u x 33.5u | 17 kohm, gain 4.9, 0.35 V drop |
| XMT1 / XMT2 | 32u / 0.5u, 16u / 0.5u | 40 uA and 20 uA from IB (1.27 uA at tt) |
| XM3, XM4 | 4u / 0.5u | second stage; its offset is divided by 4.9 |
| XML1, XML2 / XMO1, XMO2 | 2u / 0.5u, 4u / 0.5u | diode loads below 0.6 V VSG at ss_cold, 2x mirrors |
| XMN3, XMN4 | 4u / 0.5u | NMOS mirror |
| load / sense inverters | 0.6u-0.3u / 0.25u, 1.2u-0.6u / 0.25u | same ratio, so the same trip point; the sense inverter twice as strong |
| XCK | cap_cmim 3.6u square, 20 fF | turn-off charge compensation |
| gates | NMOS 0.5u, PMOS 1u per series device | CHG falls through one 1u NMOS from set |

Wire loads of 1 fF to 5 fF (x1, x2, y1, y2, out, en, CHG, PCD) are in the cell.

## Results

All figures are from the schematic with wire loads, with the pre-charger and two 63u x 63u cap_cmim as CDEC. The vdec bench starts VDEC 30 mV below VREF and runs one frame to the sampling instant. Delay runs from VDEC crossing the VREF pin to CHG at VDD/2. Overshoot is VDEC - VREF 5 ns after CHG falls, and offset is VDEC - VREF at the sampling instant (cycle 20). ff108 is ff, 105 C, 1.08 V.

| figure | tt | ss_cold | ff_hot | ff108 | run |
|---|---|---|---|---|---|
| offset_mv, nominal | 5.55 | 4.44 | 8.86 | 10.51 | vdec |
| overshoot_mv | 4.94 | 4.00 | 7.88 | 9.20 | vdec |
| delay_ns | 1.78 | 3.00 | 1.30 | 1.59 | vdec |
| ramp at the crossing (mV/ns) | 2.21 | 1.28 | 3.98 | 3.60 | vdec |
| t_done_ns (30 mV droop) | 47.4 | 58.3 | 41.1 | 42.7 | vdec |
| amplifier current while on (uA) | 105 | 66 | 172 | 146 | vdec |
| largest overshoot, three 45 mV and three 25 mV frames (mV) | 4.99 | 4.04 | 7.96 | 9.26 | precharge_frames |
| largest delay, same frames (ns) | 1.78 | 3.01 | 1.30 | 1.60 | precharge_frames |

Mismatch at tt (vdec, seeds 1 to 30): see the table below. The amplifier is on for about 79 ns of each frame at tt (DETEN at cycle 31 to done), which gives 9.9 uW average against a budget of 12 uW. The first frame after reset charges from 0 V and keeps the amplifier on for about 400 ns (50 nJ at tt), which a power bench that starts at reset will see.

| figure (tt, 30 seeds) | mean | sigma | min | max |
|---|---|---|---|---|
| offset_mv | 5.49 | 2.16 | 1.11 | 8.88 |
| delay_ns | 1.72 | 0.90 | -0.03 | 3.19 |

The sigma of 2.16 mV meets the specification's 3 mV but misses the 2 mV budget. Taking that sigma at every corner, offset + 3 sigma is 12.0 mV at tt, 10.9 mV at ss_cold, 15.3 mV at ff_hot and 17.0 mV at ff108, so the 15 mV target is missed at the two fast corners. A negative delay means that the detector's offset stopped the source before VDEC reached VREF (two of the 30 samples). The skip margin holds at every nominal corner. VDEC ends at most 9.3 mV above VREF (precharge_frames at ff108), 15.7 mV under the smallest droop of 25 mV.

## Open points

- The budget of 15 mV for overshoot + 3 sigma is missed at ff_hot and ff108. The sigma (2.16 mV) is mostly the second stage and the threshold inverters, and the overshoot grows with temperature because the ramp follows the PTAT beta-multiplier current.
- The turn-off compensation leaves a residue that depends on the corner, and some of the input pair's charge arrives over hundreds of ns. It shows in the drift between overshoot and offset (0.4 mV at ss_cold to 1.3 mV at ff108).
- No .noise estimate of the detector has been made yet, so its share of the VDEC noise budget (150 uV) is open.
- Mismatch was run at tt only. The crossings were run nominal.
