# Comparator (quesar_comp)

The comparator is a StrongARM latch followed by an SR latch. While CLKC is low, four PMOS switches hold both integration nodes (x1, x2) and both regeneration nodes (y1, y2) at VDD. When CLKC rises, the tail connects the NMOS input pair, the pair discharges the integration nodes at a rate set by its input, and once they are about one threshold below VDD the cross-coupled pairs take over and pull one regeneration node to VSS. Inverters buffer y1 and y2 into a NOR SR latch, which holds OUTP and OUTN through the next reset phase, so the logic can capture them at the rising CLK edge that follows.

We use an NMOS input pair because the top plates sit at 0.50 V to 0.70 V. With VDD at 1.08 V a PMOS pair would have 0.38 V to 0.58 V of source-gate voltage before its tail takes a share, which is at or below the PMOS threshold at ss_cold.

Each integration node carries an 86 fF cap_cmim. The noise of a StrongARM is set by the charge integrated on these nodes before regeneration starts, and the drain junctions alone gave 318 uV at ff_hot. The tail is 1u/0.5u, so it limits the current and keeps the input pair in moderate inversion (gm/ID 12 at tt, 15 at ss_cold, 9 at ff_hot while integrating).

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
| XMT (tail) | 1u / 0.5u | limits the pair to about 53 uA per side at tt |
| XM1, XM2 (input pair) | 8u / 0.5u, 2 fingers | 4 um2 each for an offset sigma near 3 mV |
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
| resolve time, 0.35 mV, CM 0.50 V (worst case) | 3.28 ns | 5.52 ns | 2.32 ns |
| resolve time, 0.35 mV, CM 0.62 V | 2.38 ns | 3.44 ns | 1.85 ns |
| resolve time, 0.35 mV, CM 0.70 V | 2.09 ns | 2.97 ns | 1.66 ns |
| resolve time, 100 mV, CM 0.50 V | 1.98 ns | 3.01 ns | 1.58 ns |
| wrong decisions (24 inputs, both signs) | 0 | 0 | 0 |
| kickback left after 8.5 ns of reset, differential | 4.3 uV | 4.3 uV | 10.9 uV |
| kickback peak during evaluation, differential | 9.7 mV | 9.6 mV | 9.8 mV |
| energy per decision (VDD only) | 356 fJ | 301 fJ | 420 fJ |
| power at 11 decisions per microsecond | 3.9 uW | 3.3 uW | 4.6 uW |

The tt and ff_hot columns are `signoff sim signoff/quesar.toml comp_resolve --corner tt` and `--corner ff_hot` (build/signoff/h2_resolve_tt and h2_resolve_ff_hot). The ss_cold column is the ss_cold run of the crossings below, which uses the same corner.

The requirement is a valid output within 12 ns of CLKC at ss_cold for 0.35 mV, which leaves a margin of more than 2 to 1. The kickback peak comes after the decision, when one regeneration node has fallen, and it is given back during reset. What the next decision sees is the residual, which is under 4 % of a quarter LSB.

## Offset

comp_offset finds the trip point of one mismatch sample by bisection over +-20 mV to 20 uV. Each trial runs the clock for five decisions at 32 MHz and reads the fifth, so the latch, the integration nodes and the plates are in their running state. Each 0.6 pF plate is fed from its source through 1 Mohm: it holds its charge and takes the kickback through a decision as a DAC plate does, while the source sets its level. The common mode is 0.62 V.

The mismatch record runs outside CI (`make mismatch`, 30 samples, about 12 CPU minutes) against a target of 3 mV sample sigma at tt. An untrimmed offset shifts every code alike, like the offset of VDEC. The share capacitor scales the input by about 1 / 1.15 before it reaches the comparator, so 3 mV there is about 2.2 LSB of input. The specification's 3 mV sigma for VDEC moves the end codes by about 1.9 LSB, and we hold the comparator to the same size of shift.

From `signoff sim signoff/quesar.toml comp_offset --corner tt --samples 30` (build/signoff/h2_comp), 30 fixed-seed samples:

| figure | value |
|---|---|
| sigma | 3.68 mV |
| mean | -0.09 mV |
| range | -6.24 mV to +9.60 mV |

The target is missed by 0.68 mV. The input pair (8u / 0.5u, 4 um2 each) was sized for a sigma near 3 mV, and the 30 samples put it 23 % higher. Since the pair's sigma goes as one over the square root of its area, about 1.5 times the area would meet the row, at the cost of input capacitance and kickback. The comparator's devices are held as they are while the DAC drivers are balanced against its kickback, so the target stands open. Without mismatch the trip point is within one bisection step of zero (-10 uV, the same bench at tt with `--samples 0`, build/signoff/h2_compoff_nom). The 30 samples take about 12 CPU minutes.

## Noise estimate

ngspice has no periodic noise analysis, so comp_noise makes an estimate from `.noise` in two parts. The figures below come from earlier runs of comp_noise on the same comparator devices, before the project moved its block runs to `signoff sim`. It was not rerun here.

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

The comparator decides within the 12 ns budget at every crossing. The bcs passives make the integration capacitors about 10 % smaller, which is why ss_cold_bcs resolves faster than ss_cold. The noise estimate was not rerun at the crossings.

## Open points

- The offset sigma is 3.68 mV over 30 samples against the 3 mV target. A larger input pair would meet it, once the kickback balancing of the DAC drivers allows the comparator's devices to change.
- The noise estimate is 232 uV at ff_hot against 250 uV, so there is little margin, and it does not include regeneration noise.
- The comparator takes 3.9 uW at tt, which is most of the 6 uW that the plan gives to comparator, switches, DAC and recharge together. The integration capacitors charge to VDD on every decision and account for about 80 % of it. CLKC itself loads the clock driver with about 5.8 fF, from a one-off AC run that is not kept as a bench.
- The input capacitance is about 11 fF per input in reset at CM 0.62 V (the same one-off AC run). It adds to the top-plate parasitics of the DAC.
- Gate current of the input pair is 4 pA at tt and up to 50 pA at ff_hot per input in reset, and 90 pA at ff_hot while evaluating (one-off operating-point runs). Both plates draw about the same, so the differential effect is small, but it adds to the switch leakage on each plate.
