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
| output inverters | 0.5u / 0.5u | isolate y1 and y2 from the latch state |
| NOR latch | NMOS 0.5u, PMOS 1.5u in series | edges into 10 fF |

Wire loads of 2 fF on x1, x2, y1, y2 and 1 fF on the tail are in the cell.

## Results

All figures are from the schematic with estimated wire loads. The resolve bench drives each top plate as floating charge on 0.6 pF. A bench switch sets the plates during reset and opens 2.6 ns before CLKC rises, so kickback acts on the input as it does on the DAC. Every decision flips the outputs, and resolve time runs from CLKC at VDD/2 to the later of the two output crossings.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| resolve time, 0.35 mV, CM 0.50 V (worst case) | 3.26 ns | 5.49 ns | 2.31 ns | comp_resolve |
| resolve time, 0.35 mV, CM 0.62 V | 2.36 ns | 3.40 ns | 1.84 ns | comp_resolve |
| resolve time, 0.35 mV, CM 0.70 V | 2.07 ns | 2.94 ns | 1.65 ns | comp_resolve |
| resolve time, 100 mV, CM 0.50 V | 1.97 ns | 2.98 ns | 1.57 ns | comp_resolve |
| wrong decisions (24 inputs, both signs) | 0 | 0 | 0 | comp_resolve |
| kickback left after 8.5 ns of reset, differential | 4.9 uV | 2.4 uV | 11.5 uV | comp_resolve |
| kickback peak during evaluation, differential | 9.7 mV | 9.6 mV | 9.8 mV | comp_resolve |
| energy per decision (VDD only) | 356 fJ | 301 fJ | 420 fJ | comp_resolve |
| power at 11 decisions per microsecond | 3.9 uW | 3.3 uW | 4.6 uW | comp_resolve |
| input noise, estimate, worst of CM 0.50/0.62/0.70 V | 164 uV | 116 uV | 232 uV | comp_noise |

The requirement is a valid output within 12 ns of CLKC at ss_cold for 0.35 mV, which leaves a margin of more than 2 to 1. The kickback peak comes after the decision, when one regeneration node has fallen, and it is given back during reset. What the next decision sees is the residual, which is under 4 % of a quarter LSB.

The offset over ten fixed mismatch seeds at tt (comp_offset, seeds 1 to 10, bisection to 2.4 uV) is:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset (mV) | -2.41 | 0.64 | 2.90 | -3.21 | -5.95 | 2.09 | 1.85 | 1.59 | 4.13 | 2.50 |

The sample sigma is 3.2 mV and the mean 0.41 mV. Without mismatch the offset is -1.2 uV. The offset shifts every code of the ADC by the same amount, so it does not touch linearity.

## Noise estimate

ngspice has no periodic noise analysis, so comp_noise makes an estimate from `.noise` in two parts.

- Integration: one copy of the comparator is frozen with CLKC high, its regeneration nodes held at VDD and its integration nodes 0.25 V below VDD by zero-volt sources. Current-controlled sources read out the noise current of the pair, and `.noise` refers it to the input. The input density is weighted by the integration window, sinc²(π f T), from 1 MHz up, where T is the time from CLKC rising to the regeneration nodes falling 10 % below VDD, taken from a clocked copy with 1 mV at its input.
- Reset: a copy held in reset gives the differential kT/C noise of the integration nodes (all frequencies), which is divided by the gain the clocked copy reaches at the end of T.

At CM 0.62 V the window is 1.29 ns, 1.87 ns and 0.99 ns and the gain 4.9, 6.4 and 3.7 at tt, ss_cold and ff_hot. The estimate leaves out the noise added during regeneration. The white input density is 1.4 nV/√Hz at tt.

## Crossings

These were run once by hand outside CI, with the corner table of tools/sim.py extended in a throwaway script.

| crossing | resolve worst | wrong decisions | noise estimate, worst CM | kickback residual |
|---|---|---|---|---|
| ss, -40 C, 1.08 V, passives bcs | 4.81 ns | 0 | 125 uV | 2.4 uV |
| ff, 105 C, 1.08 V, passives bcs | 2.62 ns | 0 | 231 uV | 12.2 uV |
| ff, 105 C, 1.08 V, passives wcs | 2.95 ns | 0 | 213 uV | 12.3 uV |

The ss, -40 C, 1.08 V crossing with the corner's own wcs passives is ss_cold itself.

## Open points

- The noise estimate is 232 uV at ff_hot against 250 uV, so there is little margin, and it does not include regeneration noise.
- The comparator takes 3.9 uW at tt, which is most of the 6 uW that the plan gives to comparator, switches, DAC and recharge together. The integration capacitors charge to VDD on every decision and account for about 80 % of it. CLKC itself loads the clock driver with about 5.8 fF, from a one-off AC run that is not kept as a bench.
- The input capacitance is about 11 fF per input in reset at CM 0.62 V (the same one-off AC run). It adds to the top-plate parasitics of the DAC.
- Gate current of the input pair is 4 pA at tt and up to 50 pA at ff_hot per input in reset, and 90 pA at ff_hot while evaluating (one-off operating-point runs). Both plates draw about the same, so the differential effect is small, but it adds to the switch leakage on each plate.
