# Comparator (quesar_comp)

The comparator is a StrongARM latch followed by an SR latch. While CLKC is low, four PMOS switches hold both integration nodes (x1, x2) and both regeneration nodes (y1, y2) at VDD. When CLKC rises, the tail connects the NMOS input pair, the pair discharges the integration nodes at a rate set by its input, and once they are about one threshold below VDD the cross-coupled pairs take over and pull one regeneration node to VSS. Inverters buffer y1 and y2 into a NOR SR latch, which holds OUTP and OUTN through the next reset phase, so the logic can capture them at the rising CLK edge that follows.

We use an NMOS input pair because the top plates sit at 0.50 V to 0.70 V. With VDD at 1.08 V a PMOS pair would have 0.38 V to 0.58 V of source-gate voltage before its tail takes a share, which is at or below the PMOS threshold at ss_cold.

Each integration node carries an 86 fF cap_cmim. The noise of a StrongARM is set by the charge integrated on these nodes before regeneration starts, and the drain junctions alone gave 318 uV at ff_hot. The tail is 1u/0.5u, so it limits the current and keeps the input pair in moderate inversion. The tail runs in triode, and its current follows the tail node. With the 16u/0.5u pair the tail node sits at 0.25 V at tt and each side draws about 63 uA while integrating (53 uA with the 8u pair), at gm/ID 14 at tt, 18 at ss_cold and 11 at ff_hot. These are operating points with the integration nodes held 0.25 V below VDD and CM 0.62 V, from one-off runs that are not kept as a bench. We kept the tail as it is, because the energy per decision is set by the charge that the integration nodes take back in reset rather than by the tail current, and the higher gm/ID should lower the input-referred noise of integration.

The input pair is sized for offset. The kit gives a threshold mismatch of 3.9 mV um for sg13_lv_nmos, so 8 um2 per device gives 1.95 mV of pair offset sigma. The rest of the comparator adds about 2 mV that does not scale with the pair (see Offset).

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | in | DAC top plates, about 0.6 pF each, common mode 0.50 V to 0.70 V |
| CLKC | in | high evaluates, low resets |
| OUTP, OUTN | out | OUTP high when INP > INN, held through the reset phase, about 10 fF load each |
| VDD, VSS | supply | |

The SR latch has no defined state at power-up. The first evaluation sets it, and the benches start it with `.ic v(outp)=0` so that no operating point has to resolve it. CLKC must stay low for at least 2.6 ns at ss_cold, which is the time the integration nodes take to return to 99 % of VDD.

## Sizing

| devices | size | reason |
|---|---|---|
| XMT (tail) | 1u / 0.5u | limits the pair to about 63 uA per side at tt |
| XM1, XM2 (input pair) | 16u / 0.5u, 2 fingers | 8 um2 each for an offset sigma under 3 mV |
| XM3 to XM6 (cross-coupled) | 1u / 0.13u | regeneration speed |
| XR1 to XR4 (reset) | 0.6u / 0.13u | reset within 2.6 ns at ss_cold |
| XCX1, XCX2 | 7.5u x 7.5u cap_cmim, 86 fF | noise estimate under 250 uV at ff_hot |
| XIA1, XIA2, XIB1, XIB2 (output inverters) | NMOS and PMOS 0.5u / 0.13u | isolate y1 and y2 from the latch state |
| XNA1 to XPB2 (NOR latch) | NMOS 0.5u / 0.13u, PMOS 1.5u / 0.13u in series | edges into 10 fF |

Wire loads of 2 fF on x1, x2, y1, y2 and 1 fF on the tail are in the cell.

## Results

All figures are from the schematic with estimated wire loads. CLKC comes from a kit inverter (sg13g2_inv_1) on a supply of its own, with 5 fF of wire. The resolve bench (comp_resolve) drives each top plate as floating charge on 0.6 pF. A bench switch sets the plates during reset and opens 2.6 ns before CLKC rises, so kickback acts on the input as it does on the DAC. Every decision flips the outputs, and resolve time runs from CLKC at VDD/2 to the later of the two output crossings.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| resolve time, 0.35 mV, CM 0.50 V (worst case) | 2.86 ns | 4.52 ns | 2.11 ns |
| resolve time, 0.35 mV, CM 0.62 V | 2.21 ns | 3.18 ns | 1.74 ns |
| resolve time, 0.35 mV, CM 0.70 V | 2.02 ns | 2.91 ns | 1.60 ns |
| resolve time, 100 mV, CM 0.50 V | 1.72 ns | 2.49 ns | 1.40 ns |
| wrong decisions (24 inputs, both signs) | 0 | 0 | 0 |
| kickback left after 8.5 ns of reset, differential | 8.2 uV | 7.8 uV | 20.3 uV |
| kickback peak during evaluation, differential | 16.9 mV | 17.2 mV | 16.7 mV |
| energy per decision (VDD only) | 401 fJ | 333 fJ | 480 fJ |
| power at 11 decisions per microsecond | 4.4 uW | 3.7 uW | 5.3 uW |

The columns are `signoff sim signoff/quesar.toml comp_resolve --corner tt`, `--corner ss_cold` and `--corner ff_hot`, in build/comp_pair16_tt, build/comp_pair16_ss_cold and build/comp_pair16_ff_hot.

The requirement is a valid output within 12 ns of CLKC at ss_cold for 0.35 mV, which leaves a margin of more than 2 to 1. The kickback peak comes after the decision, when one regeneration node has fallen, and it is given back during reset. What the next decision sees is the residual, which is under 6 % of a quarter LSB.

The 16u pair is faster than the 8u pair it replaced (worst case 3.28 ns, 5.52 ns and 2.32 ns, build/comp_base_tt, build/comp_base_ss_cold and build/comp_base_ff_hot), because it integrates at a higher gm. Its larger gate and junction capacitance nearly doubles the kickback and adds 32 fJ to 60 fJ per decision. The model characterises the trip point against DAC imbalance at each corner, and nothing elsewhere in the ADC was changed to compensate the kickback. That characterisation and the whole-ADC runs were not repeated with the 16u pair.

## Offset

comp_offset finds the trip point of one mismatch sample by bisection over +-20 mV to 20 uV. Each trial runs the clock for five decisions at 32 MHz and reads the fifth, so the latch, the integration nodes and the plates are in their running state. Each 0.6 pF plate is fed from its source through 1 Mohm: it holds its charge and takes the kickback through a decision as a DAC plate does, while the source sets its level. The common mode is 0.62 V.

The mismatch record runs outside CI (`make mismatch`, 30 fixed-seed samples at tt, about 12 CPU minutes, which CI's CPU budget does not hold) against a target of 3 mV sample sigma. An untrimmed offset shifts every code alike, like the offset of VDEC. The share capacitor scales the input by about 1 / 1.15 before it reaches the comparator, so 3 mV there is about 2.2 LSB of input. The specification's 3 mV sigma for VDEC moves the end codes by about 1.9 LSB, and we hold the comparator to the same size of shift.

From `signoff sim signoff/quesar.toml comp_offset --corner tt --samples 30 -j 3 --out build/mismatch`, 30 fixed-seed samples:

| figure | value |
|---|---|
| sigma | 2.97 mV |
| mean | 0.00 mV |
| range | -4.60 mV to +8.02 mV |

The target is met, by 0.03 mV. With the 8u/0.5u pair (4 um2 each) the same samples gave 3.68 mV in the earlier record (build/signoff/h2_comp), which was not rerun. The seeds are fixed, so each sample keeps its draws, and the pair's threshold and mobility terms scale as one over the square root of the area. Taking the rest as unchanged, the two records put the pair's share at about 3.1 mV with 4 um2 and the rest at about 2.0 mV. The rest is expected to come mostly from the minimum-length cross-coupled devices (XM3 to XM6), which was not simulated on its own. A larger pair therefore buys little: 12 um2 per device would give about 2.7 mV, at 1.5 times the present input capacitance and kickback. Larger cross-coupled devices would be the next step if more margin is needed.

Without mismatch the trip point is within one bisection step of zero (-10 uV, the same bench at tt with `--samples 0`, build/mismatch_nominal). The 30 samples take about 12 CPU minutes.

## Noise estimate

ngspice has no periodic noise analysis, so comp_noise makes an estimate from `.noise` in two parts. The figures below come from earlier runs of comp_noise with the 8u/0.5u input pair, before the project moved its block runs to `signoff sim`. It was not rerun with the 16u pair. The higher gm/ID of the wider pair should lower the integration part, but the window and the gain given below belong to the 8u pair.

- Integration: one copy of the comparator is frozen with CLKC high, its regeneration nodes held at VDD and its integration nodes 0.25 V below VDD by zero-volt sources. Current-controlled sources read out the noise current of the pair, and `.noise` refers it to the input. The input density is weighted by the integration window, sinc²(π f T), from 1 MHz up, where T is the time from CLKC rising to the regeneration nodes falling 10 % below VDD, taken from a clocked copy with 1 mV at its input.
- Reset: a copy held in reset gives the differential kT/C noise of the integration nodes (all frequencies), which is divided by the gain the clocked copy reaches at the end of T.

At CM 0.62 V the window is 1.29 ns, 1.87 ns and 0.99 ns and the gain 4.9, 6.4 and 3.7 at tt, ss_cold and ff_hot. The estimate leaves out the noise added during regeneration. The white input density is 1.4 nV/√Hz at tt.

## Crossings

Run once outside CI with `signoff sim benches/crossings.toml comp_resolve --corner NAME` (ff_hot with `--at vdd=1.08`), output in build/signoff/h2_x_comp_resolve_{ssc,ffl,ssb,ffw}:

| crossing | resolve worst (0.35 mV, CM 0.50 V) | 100 mV, CM 0.50 V | wrong decisions | kickback residual | energy per decision |
|---|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.08 V, wcs) | 5.52 ns | 3.01 ns | 0 | 4.3 uV | 301 fJ |
| ff_hot at 1.08 V (ff, 105 C, bcs) | 2.63 ns | 1.72 ns | 0 | 12.7 uV | 286 fJ |
| ss_cold_bcs (ss, -40 C, 1.08 V, bcs) | 4.84 ns | 2.66 ns | 0 | 3.8 uV | 262 fJ |
| ff_hot_wcs (ff, 105 C, 1.32 V, wcs) | 2.63 ns | 1.78 ns | 0 | 10.5 uV | 481 fJ |

The comparator decides within the 12 ns budget at every crossing. The bcs passives make the integration capacitors about 10 % smaller, which is why ss_cold_bcs resolves faster than ss_cold. The noise estimate was not rerun at the crossings. These crossing runs used the 8u/0.5u pair and were not repeated with the 16u pair.

## Trip point after a previous decision

The model's trip point comes from a slow ramp at the end of each characterisation frame, where
every evaluation before the crossing decided N by a fraction of a millivolt. A decision inside a
conversion follows one that may have been decided by hundreds of millivolts. The memory runs
(`char_memory_below` and `char_memory_above`, two decks a corner in the block runs of the model,
`dc_codes` and `sweep`) measure the trip point of an evaluation against the one before it.

Each deck holds the comparator on the ADC's own top-plate loads: both CDAC and aux arrays, the
sampling switches and the share cells, CLKC and every DAC control from a kit inverter, and the
real reservoir capacitor, fed from VREF through 1 kohm. The DAC sits in the state of a run of
decisions of one sign (steps 1, 2, 5 and 9 set to N higher, imbalance -0.78, or to P higher,
+0.78). After two warm-up evaluations come four pairs of evaluations. In three of them the lead
evaluation sees the DAC with one element cleared (step 2, 5 or 9, about 175, 22 and 2.7 mV
away), the element is set again at the next clock edge as in a conversion, and the second
evaluation sees a small residue. In the reference pair the lead is 0.5 mV below the small one,
one step of the trip-point ramp. The small residues come from bench capacitors of 2 fF driven by
PWL sources, and each pair's trip point is found by bisection over seven transient runs, from
the residue read 2 ns before CLKC rises, to about 70 uV. A shift is the pair's trip point less
that of its block's reference pair.

| previous decision's overdrive | tt | ss_cold | ff_hot |
|---|---|---|---|
| about -175 mV | -0.109 mV | +1.173 mV | -0.054 mV |
| about -22 mV | -0.035 mV | +0.006 mV | -0.005 mV |
| about -2.7 mV | +0.004 mV | +0.188 mV | +0.014 mV |
| about +2.7 mV | -0.006 mV | 0.000 mV | -0.019 mV |
| about +22 mV | +0.032 mV | +0.053 mV | -0.001 mV |
| about +175 mV | +0.107 mV | -1.178 mV | +0.049 mV |
| trip point of the N-side reference pair (imbalance -0.78) | +0.563 mV | -0.188 mV | -0.015 mV |

The tt column is from `signoff sim signoff/quesar.toml dc_codes --corner tt -j 2`
(build/dev_after_dc_tt), ss_cold from a design run of the same block runs alone, and ff_hot from
`signoff sim signoff/quesar.toml model --corner ff_hot -j 2` (build/dev_after_model_ff), all of
2026-12-24 with the decks as committed. The memory is small at tt and ff_hot and changes sign
at ss_cold, where a decision of 175 mV moves the next trip point by 1.2 mV against its own sign.
At tt the reference pair of the N side trips at +0.56 mV, while every ramp of the frames, which
all end at an imbalance of 0 or more, gave -0.29 mV to -0.61 mV. That gap, not the memory, is
what the model lacked at -0.6094 V (decision 3 follows a -175 mV residue there at an imbalance
of -0.745): with the new point and the memory the model's trip point there is +0.42 mV against
+0.43 mV to +0.52 mV read from the whole-ADC run of the review, and the model reads 125 as the
circuit did, where it read 127 before.

The operating point of these decks did not converge at ss_cold in tracking or in hold, so each
deck carries a 1 Tohm shunt on every node and 10 Gohm from the input sources to the plates,
which move a plate by under a microvolt over a trial.

## Open points

- The offset sigma is 2.97 mV over 30 samples against the 3 mV target, so the margin is small. About 2 mV of it does not come from the input pair.
- The noise estimate is 232 uV at ff_hot against 250 uV with the 8u pair, so there is little margin, and it does not include regeneration noise. It has not been rerun with the 16u pair.
- The comparator takes 4.4 uW at tt, which is most of the 6 uW that the plan gives to comparator, switches, DAC and recharge together. The integration capacitors charge to VDD on every decision and account for most of it. The 16u pair added 0.5 uW at tt. CLKC itself loads the clock driver with about 5.8 fF, from a one-off AC run that is not kept as a bench.
- The input capacitance was about 11 fF per input in reset at CM 0.62 V with the 8u pair (the same one-off AC run). The 16u pair adds about 4 fF to it in reset and about 17 fF while integrating (gate capacitance of XM1 at tt from one-off operating points, 4.2 fF to 8.1 fF and 22 fF to 39 fF). It adds to the top-plate parasitics of the DAC, and the AC run was not repeated.
- Gate current of the 8u input pair was 4 pA at tt and up to 50 pA at ff_hot per input in reset, and 90 pA at ff_hot while evaluating (one-off operating-point runs). It scales with gate area, so the 16u pair should draw about twice that, which was not simulated. Both plates draw about the same, so the differential effect is small, but it adds to the switch leakage on each plate.
