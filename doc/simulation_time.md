# Simulation time

Review finding F8 asks for one timed whole-ADC run at tt and for CI's wall time. The figures
below are from design runs of 2026-12-23 on this machine (8 cores, AMD EPYC), one bench at one
corner through `signoff sim signoff/quesar.toml BENCH --corner X -j 1`, with up to eleven
ngspice runs side by side; each ngspice run is one thread (signoff's start-up file sets
`num_threads=1`). CPU time is user time from `/usr/bin/time`; the per-run times are ngspice's
own `rusage time` (elapsed) of a run that had a core to itself most of the time.

One whole-ADC run with the logic as RTL in d_cosim (about 640 PSP transistors and the kit
inverters that carry the RTL's outputs) covers the VDD ramp (0.31 us), the reset (0.5 us from
all nodes at 0 V, or 0.31 us in the sweep and power runs) and one frame of 1 us per held input.

| run | simulated | time | per simulated us |
|---|---|---|---|
| `dc_codes` whole-ADC run at tt: ramp, 0.5 us reset, five frames | 5.95 us | 797 s | 134 s |
| `power` whole-ADC run at tt: ramp, 0.31 us reset, three frames | 3.77 us | 477 s | 127 s |
| one frame at tt, by difference of the two | 1 us | about 150 s | 150 s |
| `sweep` whole-ADC run at tt: ramp, 0.31 us reset, four frames (one of four) | 4.66 us | 692 s to 708 s | 150 s |
| `dc_codes` whole-ADC run at ss_cold / ff_hot | 5.95 us | 792 s / 809 s | 133 s / 136 s |
| logic alone as kit cells at transistor level (`power`), two frames | 2.27 us | about 820 s | 360 s |
| one clocked front-end block frame for the model, with its charging phase and trip ramp | | 123 s | |

| bench at one corner | wall | CPU |
|---|---|---|
| `dc_codes` at tt (two block frames, driver block, whole-ADC run) | 832 s | 1040 s |
| `dc_codes` at ss_cold / ff_hot | 829 s / 849 s | 1005 s / 1003 s |
| `sweep` at tt (two block frames, driver block, four whole-ADC runs side by side) | 746 s | 2869 s |
| `power` at tt (whole-ADC run beside the logic-only run) | 829 s | 1305 s |
| `vdec`, 30 fixed-seed samples at 1.2 V and 30 at 1.08 V | 376 s | 372 s |
| `pcd` at tt | 184 s | 184 s |
| `bootsw` / `startup` / `reset_vdec` at tt | 63 s / 15 s / 17 s | 61 s / 15 s / 17 s |
| `logic_flow` (OpenROAD, one thread) | 247 s | 339 s |
| `signoff run signoff/quesar_pcd_pair.toml -j 3` (extracted pair, three corners) | 298 s | 823 s |
| `signoff run signoff/quesar_precharge.toml -j 1` | 39 s | 40 s |

These runs were made before the model took a third block frame per corner (about 123 s more
CPU for each `dc_codes` corner and for `sweep`). Device evaluation sets the cost: the time
follows the transistor count and the number of time points, which the clock edges set (about
7,100 accepted points per simulated us at tt). The RTL in d_cosim adds little; the logic as kit
cells at transistor level costs more than the whole analog part.

## CI

`.ci/run` prints its own wall time and the CPU time of every process that it waited for. The CI
run of 2026-12-23, 22:53 UTC, on a clean clone with an empty HOME on this machine (8 cores), with
the third block frame in: 1521 s wall, 165 min 28 s user and 57 s system time. The four
configurations run at once, each with all eight cores; signoff's spec check took 1486 s for
`signoff/quesar.toml` (its nine long whole-ADC and logic runs side by side), 766 s for the
extracted pair, 58 s for the detector and 46 s for the pre-charger. CI was not run on a machine
with two cores; by its CPU time alone it would need at least about 83 minutes there.
