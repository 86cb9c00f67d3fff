# Simulation time

One whole-ADC run with the logic as RTL in d_cosim (about 640 PSP transistors, one ngspice
thread) covers the VDD ramp (1 us), 3 us of reset and a number of frames. Measured here at tt:

| run | simulated | CPU time | per simulated us |
|---|---|---|---|
| whole ADC, ramp, reset and one frame (`dc_codes` deck, +0.3 V) | 5.6 us | 418 s | 75 s |
| the same deck stopped after 2 us (ramp and reset only) | 2.0 us | 114 s | 57 s |
| one frame of conversion, by difference | 1.0 us | about 120 s | 120 s |
| front-end block run for the model (three copies) | 1.1 us | 23 s | |
| `dc_codes` at one corner, four inputs and two block runs, two runs at once | | about 20 min wall | |
| logic alone as kit cells at transistor level, Yosys netlist, three frames | 3 us | | 314 s |
| the same, routed netlist with extracted wire capacitance | 3 us | | 617 s |

Device evaluation is 89% of the time (ngspice's own accounting: 369 s of 418 s loading the
matrix), so the cost follows the transistor count and the number of time points, which the clock
edges set. The RTL in d_cosim adds little. The RTL outputs pass through one kit buffer each, 220
of the transistors. `.ci/run` prints the wall time of the whole CI run. The power deck, with the logic at transistor
level, is the longest single run of CI.
