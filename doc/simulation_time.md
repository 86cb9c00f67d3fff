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
and power runs), one frame of 1 us per held input, and one cycle after the last frame in which
the last code is read (two cycles in the runs of the table below).

| run | simulated | time | per simulated us |
|---|---|---|---|
| `dc_codes` whole-ADC run at tt, extracted pre-charger and detector (build/dc_tt) | 5.95 us | 434 s | 73 s |
| the same at ff_hot (build/dc_ff in a copy of the tree) | 5.95 us | 431 s | 72 s |
| the same at ss_cold with the schematics of those two blocks (build/dc_ss in a copy) | 5.95 us | 308 s | 52 s |
| the same deck at ff_hot with xtrtol 1 and 3, user time of four decks run side by side by hand | 5.95 us | 444 s / 354 s | 75 s / 59 s |
| the first 2.2 us of the tt run, clock through a kit buffer and a receiver (earlier cut, by hand) | 2.2 us | 223 s | 101 s |
| the same, clock from a pulse source into the bridge | 2.2 us | 78 s | 35 s |
| one clocked front-end block frame for the model, charging phase and trip ramp (ss_cold) | 3.6 us | 141 s | |
| `vdec` deck, one mismatch sample, extracted blocks, steps of at most 1 ns / 0.2 ns | 0.73 us | 5.7 s / 23.9 s | |

The block runs of the model now include two memory runs of the comparator (seven transient
trials of 0.35 us each from an operating point), which took 130 s to 154 s of CPU each in the
design runs of 2026-12-24 at tt, ss_cold and ff_hot, beside 120 s to 158 s for each clocked
front-end frame in the same runs, all under the load of other work on the machine. That adds
about 290 s a corner to every `dc_codes`, `sweep` and `model` run, some 40 minutes over a CI run,
which was not run.

A charging phase from 0.25 us instead of 0.5 us did not shorten the front-end frames
measurably (the mid-scale frame, old and new timing side by side: 134.0 s and 137.5 s at tt,
160.1 s and 141.1 s at ff_hot) and moved VDEC from empty, so it was not kept (model
failure notes, "Charging phase from 0.25 us").

Device evaluation sets the cost: the time follows the transistor count and the number of time
points. Before the clock change a whole-ADC run at tt took 797 s for the same 5.95 us
(134 s per us), most of it at the clock edges (`doc/failures/ci.md`).

| bench at one corner | CPU |
|---|---|
| `model` at ss_cold: three block frames, driver block, two reservoir decks, two `.noise` decks, two 4096-point records | 598 s |
| `comp_offset`, 30 fixed-seed samples at tt (`make mismatch`, outside CI) | about 12 min |

## CI

`.ci/run` prints its own wall time, the CPU time of every process that it waited for, and the CPU
time of the command benches' simulations, which each run writes to a `cpu.txt` beside it
(`tools/cpu.py`). Every run below is `.ci/run` on a clean clone with an empty HOME on this machine
(8 cores), on 2026-12-24; CPU is user and system time.

| run (UTC) | wall | CPU | what changed before it |
|---|---|---|---|
| 07:44 | 1790 s | 132.3 min | |
| the run of the review that filed the linearity issue | 2162 s | 171.5 min | |
| between it and the next | | | step 4 compensated; the comparator's memory runs, the seed study and the static ramp in the model bench |
| about 22:00 | 1654 s | 202.7 min of user time | all runs at once with the power chain first, KLU and a shorter logic deck, whole-ADC runs one cycle shorter, a step limit of 8 ns; failed on "timestep too small" (CI failures) |
| 22:53 | 1439 s | 165.5 min | step limit back at 4 ns, decks that several benches write alike simulated once |
| 23:49 | 1448 s | 163.3 min | one OpenROAD flow for logic_flow and power, the pcd deck ends after its last measured frame |

The issue's budget is 25 minutes and 2.5 hours, so the last run is within the wall time and
13 min over the CPU time; `signoff/pending` lists it (ci_budget). The runs of 22:53 and 23:49 UTC
gave the same figure for every row. The command benches' simulations in the run of 23:49 UTC:

| command bench | runs | CPU of its simulations |
|---|---|---|
| dc_codes, three corners (with the block frames it ran for the model and sweep as well) | 11 | 40.7 min |
| sweep, tt | 2 | 25.3 min |
| model, three corners | 22 | 17.7 min |
| power, tt (its OpenROAD flow is not counted here) | 3 | 16.9 min |
| vdec, 30 samples at tt and 30 at ff, 1.08 V | 60 | 5.6 min |
| startup | 4 | 0.9 min |
| all | 102 | 107.1 min |

Which bench runs a shared block frame depends on which reaches it first, so the split between
dc_codes, sweep and model changes from run to run (in the run of 22:53 UTC model ran 30 of them,
35.7 min, and dc_codes 3, 21.0 min); their sum was 80.5 and 83.7 min in the two runs. The rest of
the CPU time goes to the deck benches that signoff runs itself (pcd at three corners, 402 s to
416 s each under CI's load, and the pair's pcd deck, 210 s to 284 s; reset_vdec, bootsw,
leakage and the crossing decks), the OpenROAD flow, the model's Python records, the drawn blocks'
configurations, and the build and unit tests.

### Runs of 2026-12-25: a slower machine, and the longest chain

The machine of 2026-12-25 ran the same simulated work about 1.8 to 2 times slower than that of the day
before (same kind, 8 cores, AMD EPYC at 2.0 GHz): the routed logic deck took 1107 s and 1142 s of CPU
in the two clean-clone runs below, against 519.7 s to 601.2 s in the table of the power bench.
Every run below is `.ci/run` on a clean clone with an empty HOME; the runs of 07:02 and 08:28 UTC had
../shared beside the clone, that of 05:05 UTC did not (its lock check was not applicable).

| run (UTC) | wall | CPU | what changed before it |
|---|---|---|---|
| 05:05 | 2445 s | 295.1 min | none (the tree of 23:49 UTC the day before); failed on time-outs (CI failures) |
| 07:02 | 2477 s | 282.0 min | operating-point runs take slots ahead of the whole-ADC runs; passed |
| 08:28 | 2212 s | 261.3 min | every run but the lead runs at a lower priority; passed |
| 09:22 | 2202 s | 274.5 min | a spare slot for lead runs, the flow placed at a target density of 0.60; passed |
| 10:01 | 2328 s | 288.7 min | notes only (commit e61a83b); passed, every row's figure as at 09:22 UTC |

In the run of 07:02 UTC the spec check of the main configuration took 2327 s, and the power chain
set it from start to end: the OpenROAD flow ran from the check's start for 18.3 minutes (its
global route 265 s and its detailed route 682 s of wall), the routed logic deck then waited 78 s
for a slot and ran for 19.2 minutes. The same global route on the idle machine afterwards took
92 s (181 s of CPU on its two threads, against 254 s in CI). The runs that take no slot
(signoff's own decks and the drawn blocks' configurations) keep the machine oversubscribed, and a
slot orders only the start of a run. A whole-ADC run was slowed in the same way: the first 1.95 us
of the dc_codes deck at tt took 156.5 s alone, which scaled by its share of the time points (25.6 %)
gives about 611 s for the whole deck against 782 s in that run.

So every run but the lead runs now lowers its priority by 5 (benches/quesar_sim/slots.py), and
the drawn blocks' configurations run at the same lowered priority (Makefile). In the run of
08:28 UTC the flow took 13.3 minutes (global route 132 s, detailed route 569 s), the logic deck
waited 120 s for its slot and then took 1142 s of CPU in 19.1 minutes; the spec check took 2077 s,
still set by the chain. A lead run may now take one spare slot beyond the count, so that the logic
deck no longer waits for a run to end.

The flow itself then lost its late detailed-routing iterations: at a target placement density of
0.60 instead of 0.75 the first guides-tiles iteration leaves no violation, and the stubborn-tiles
iteration that cleared the last four is not needed (logic/flow/config.mk; slack 1.354 and
0.116 ns, logic power 1.23 uW higher). In the run of 09:22 UTC the flow took 9.3 minutes, the logic
deck started without a wait and ended 28.0 minutes into the spec check, and the check ended 6.3
minutes later, with the model and sweep benches (34.3 minutes in all). The wall is now set by the
CPU time, 261 to 289 min in these four runs.

What is left on the chain, on this machine: the flow's detailed route spends 1:58 on pin access
and 5:14 on two late iterations that clear four and then one violation (guides tiles, then stubborn
tiles), and the logic deck simulates 4728 PSP transistors (492 kit cells) over 1114 ns in 4295 time
points, 266 ms a point.

### One simulation for decks that several benches write alike

dc_codes, sweep and model each fit the model at their corner from the same clocked front-end block
frames (three decks a corner), and in the clean-clone CI run of about 22:00 UTC each such deck
took 160 to 200 s of CPU, written and run once by each bench. The decks differ only in the comment
lines of the header and cell netlist that signoff copies into each bench's folder.
`benches/quesar_sim/shared.py` now knows a deck by a hash of its text with the included files in
place, less comment lines; the first bench to reach it runs it and the others wait without a
simulation slot and copy its outputs (each copy is marked by a `shared.txt`, and only the run that
simulated writes a `cpu.txt`). A change of corner, mismatch seed, cell or deck line gives another
hash, so nothing that differs is shared; `tests/test_shared_runs.py` checks this and that a bench
waiting on a run whose owner ended without a result fails. The next run took 37 min less CPU
(202.7 min of user time to 165.5 min in all), though it also had the 4 ns step limit back.

### One OpenROAD flow for logic_flow and power

logic_flow read the flow's reports and the power bench ran the same flow again in its own folder
for the routed netlist. Both now call `benches/quesar_sim/flow.py`, which keys the flow on the text
of its inputs (the RTL, the flow's configuration and constraints, and run.sh) in the same shared
folder; the first bench runs it on two lead slots and the other waits. The routed netlist that the
power bench builds from the shared flow is the same, comment lines aside, as the one from its own
flow in the run of 22:53 UTC; `tests/test_shared_flow.py` checks that the flow runs once for both,
that a changed input gives another flow, and that a flow that stops fails both benches.

### KLU in the whole-ADC runs

KLU took 26 % off the routed logic deck (next section), so the whole-ADC deck of dc_codes at tt
was taken from the run of 22:53 UTC and run twice side by side by hand, as it was and with
`.option klu`. The default solver took 424 s of user time; the KLU run had not ended after 755 s
and was stopped. The whole-ADC runs keep the default solver.

## Power bench

Both runs are `signoff sim signoff/quesar.toml power --corner tt -j 2` of 2026-12-24 with
`QUESAR_SLOTS=2`, on this machine while other work ran on it. The run before the change (the tree
of commit 552bf89) started at 15:37 UTC and the run after it at 15:53 UTC. The logic deck of the
first ran at a load average of about 4 to 5, that of the second at about 9, so its CPU time reads
high. The time points are free of that effect.

| | before | after |
|---|---|---|
| analog_uw | 26.87 | 26.87 |
| logic_uw | 48.55 (48.5472 unrounded) | 48.55 (48.5478 unrounded) |
| total_uw | 75.41 | 75.41 |
| control_max_rises | 1 | 1 |
| logic deck: simulated time | 1266 ns | 1114 ns |
| logic deck: solver | Sparse | KLU |
| logic deck: time points | 4665 | 4160 |
| logic deck: CPU | 650.4 s | 541.2 s |
| whole-ADC run: simulated time | 3766 ns | 3734 ns |
| whole-ADC run: time points | 11326 | 11084 |
| whole-ADC run: CPU | 211.0 s | 251.7 s |
| bench, user and system time | 1200 s | 1098 s |

To compare like with like, the two logic decks were taken from those run folders, their record
replaced by one averaged supply current, and run again two at a time as deck benches of a scratch
configuration under build/ (`signoff sim` at tt, `-j 2`). The CPU times are ngspice's "Total
analysis time".

| logic deck | simulated | solver | CPU | run |
|---|---|---|---|---|
| before | 1266 ns | Sparse | 701.0 s | 16:17 UTC |
| after | 1114 ns | KLU | 519.7 s | 16:17 UTC |
| shorter window alone | 1114 ns | Sparse | 601.2 s | 16:31 UTC |
| after, again | 1114 ns | KLU | 509.1 s | 16:31 UTC |

The logic deck used to hold reset over three rising clock edges (release at 100 ns) and ran on
for three cycles after TRK had closed its window. The reset of the logic is asynchronous, so the
deck now releases it after one edge (37.5 ns), which moves the frame 62.5 ns earlier, and ends
5 ns after the clock edge that starts the next frame (TRK passes half the supply 0.9 ns after it).
Run side by side, the shorter window takes 14 % off the deck's CPU time and KLU another 15 %,
26 % in all. The supply current averaged over the whole shorter run is the same with either
solver to seven digits. The whole-ADC run's waveforms are the same to the last digit up to its
new end.

## Simulated time that no figure reads

We looked through the command benches' decks for simulated time that no figure reads.

| deck | stretch | action |
|---|---|---|
| whole-ADC runs (dc_codes, sweep, power) | two cycles after the last frame, whose code is read half a cycle after DRDY | cut to one cycle, 2 % of the time points of the power bench's whole-ADC run |
| routed logic deck (power) | two extra clock edges in reset and 89 ns after the window | cut |
| dc_codes whole-ADC run | 0.5 us of reset against 0.31 us in the sweep | kept, because the first frame after a start from 0 V is part of what dc_codes checks |
| sweep | its runs each repeat the ramp and reset (four runs then, two now) | kept, so that the runs go side by side |
| clocked block frames (dc_codes, sweep, model) | 0.3 us between the end of the VDD ramp and the charging phase | kept: the bias starts there, and no run has shown the figures without it |
| trip-ramp block frames, reservoir decks, driver deck | 1 ns to 5 ns after the last read | nothing to cut |
| pcd deck (main configuration) | the last frame's conversion, 0.34 us after its sampling instant, which no measure reads | cut: the deck ends one cycle after that instant, as the pair's deck did; figures unchanged at tt (`signoff sim` pcd) and at every corner in the next CI run |

The largest lever then was the same three clocked block frames that `model`, `dc_codes` and
`sweep` each ran at their corners (CI failures, "CPU time over the budget"); they are now simulated
once a corner (section CI).

Three changes since the CI run of 04:15 UTC (186.7 min, 1615 s) brought the CPU time down:

- Every simulation of a command bench takes one of eight machine-wide slots, so some forty
  single-threaded runs no longer share eight cores (`doc/failures/ci.md`).
- The whole-ADC runs keep ngspice's truncation tolerance at 3 instead of 1, about a fifth less CPU
  each.
- The drawn pair's pcd deck ends after its largest-droop frames (5.7 us instead of 9.1 us), and the
  three drawn blocks' configurations run two benches at a time.

CI was not run on a machine with two cores; by its CPU time alone it would need at least about 66
minutes there.
