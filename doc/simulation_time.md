# Simulation time

Review finding F8 asks for one timed whole-ADC run at tt and for CI's wall time. The figures
below are from design runs of 2026-12-24 on this machine (8 cores, AMD EPYC), one bench at one
corner through `signoff sim signoff/quesar.toml BENCH --corner X`, often beside other runs; each
ngspice run is one thread (signoff's start-up file sets `num_threads=1`). Run times are ngspice's
own "Total analysis time" of a run that had a core to itself most of the time, and bench CPU times
are user time from `/usr/bin/time` around `signoff sim`.

One whole-ADC run with the logic as RTL in d_cosim (the PSP transistors of the analog blocks,
266 of them in the extracted pre-charger and detector, and the kit inverters that carry the RTL's
outputs) covers the VDD ramp (0.31 us), the reset (0.5 us from all nodes at 0 V, or 0.31 us in the sweep
and power runs) and one frame of 1 us per held input.

| run | simulated | time | per simulated us |
|---|---|---|---|
| `dc_codes` whole-ADC run at tt, extracted pre-charger and detector (build/dc_tt) | 5.95 us | 434 s | 73 s |
| the same at ff_hot (build/dc_ff in a copy of the tree) | 5.95 us | 431 s | 72 s |
| the same at ss_cold with the schematics of those two blocks (build/dc_ss in a copy) | 5.95 us | 308 s | 52 s |
| the first 2.2 us of the tt run, clock through a kit buffer and a receiver (earlier cut, by hand) | 2.2 us | 223 s | 101 s |
| the same, clock from a pulse source into the bridge | 2.2 us | 78 s | 35 s |
| one clocked front-end block frame for the model, charging phase and trip ramp (ss_cold) | 3.6 us | 141 s | |
| `vdec` deck, one mismatch sample, extracted blocks, steps of at most 1 ns / 0.2 ns | 0.73 us | 5.7 s / 23.9 s | |

Device evaluation sets the cost: the time follows the transistor count and the number of time
points. Before the clock change a whole-ADC run at tt took 797 s for the same 5.95 us
(134 s per us), most of it at the clock edges (`doc/failures/ci.md`).

| bench at one corner | CPU |
|---|---|
| `model` at ss_cold: three block frames, driver block, two reservoir decks, two `.noise` decks, two 4096-point records | 598 s |
| `comp_offset`, 30 fixed-seed samples at tt (`make mismatch`, outside CI) | about 12 min |

## CI

`.ci/run` prints its own wall time and the CPU time of every process that it waited for. The CI
run of 2026-12-24, 03:20 UTC, on a clean clone with an empty HOME on this machine (8 cores):
1496 s wall, 169 min 49 s user and 52 s system time, with the block frames and whole-ADC runs at
a 4 ns step limit. The three runs before it on the same day took 168, 173 and 183 min with the
default 1 ns limit, for nearly the same work; the spread comes from some 40 ngspice runs sharing
8 cores (`doc/failures/ci.md`). The four configurations run at once, each with all eight cores;
signoff's spec check took 1441 s for `signoff/quesar.toml`. The run of 2026-12-23 took 1521 s and
166 min with the schematics of the drawn blocks, no model bench, and whole-ADC runs at about
134 s per simulated us. The two CI runs after it, with the same work, took 180.3 min (1574 s
wall) and 186.7 min (1615 s wall, 04:15 UTC): CI's CPU time is now at or over its 3-hour budget,
which is open (`doc/failures/ci.md`). CI was not run on a machine with two cores; by its
CPU time alone it would need at least about 94 minutes there.
