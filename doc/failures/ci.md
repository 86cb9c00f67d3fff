# CI failures

## CPU time never printed, and CI failed at its last line

The try before the session of 2026-12-23 ended in a CI failure (exit 1 after 3054 s). Every
signoff run had printed its verdict. The failure came from the last step, which reads the CPU time:
`read ... < <(times | tr '\n' ' ')` reached the end of its input without a newline, so `read`
returned 1 and `set -e` stopped the script. Run in a process substitution, `times` would also
have reported a forked shell's counts, which start at zero. `.ci/run` now writes `times` from its
own shell to `build/ci_times.txt`, reads the children's line, and fails if it cannot read it.

## Wall time set by a bench that started late

In that run the spec check of `signoff/quesar.toml` took 3006 s. Each configuration ran with
half the cores (`-j 4`), so the four longest benches (dc_codes at three corners and the sweep)
held every slot, and the power bench started only when one of them ended. Every configuration
now runs with all the cores, and the sweep's four whole-ADC runs of two inputs go side by side.
In the CI run of 2026-12-23 the spec check took 1486 s, and the whole CI 1521 s wall and
166 min CPU.

## Whole-ADC runs spent most of their time on the clock

The whole-ADC runs cost 130 s to 150 s of CPU per simulated us, against about 35 s for a
clocked front-end frame with the same analog blocks, and they took about 57 % of CI's CPU time.
Their accepted time steps gathered at the clock edges, about 58 points within 2 ns of every
edge even in tracking, when nothing but the clock moves. The cause was the clock path: the
bench drove CLK through a kit buffer, and the logic wrapper sensed it through another. Once any
XSPICE device is present, ngspice tightens its truncation-error tolerance for the whole circuit
(trtol 7 to 1), and those fast, full-swing edges then set the step. The clock reaches only the
logic, which runs as RTL in these runs, so the bench now drives CLK from a pulse source through
100 ohm and the wrapper senses it with its bridge alone. The first 2.2 us of the dc_codes run at
tt (run by hand from the signoff sim deck) went from 13,276 time points and 223 s to 7,204 and
78 s, with every residue of its first frame the same within 0.3 uV. The other logic inputs keep
their kit receivers.

## CPU time over the budget

Three CI runs of the same day on a clean clone took 168, 173 and 183 min of CPU for nearly the
same work (the last with the vdec deck's shunt option, which does not slow a vdec run: 5.4 s
against 5.9 s alone). The model bench runs the same three clocked block frames as `dc_codes` at
every corner, and under CI's load of some 40 ngspice runs on 8 cores a block frame of 141 s of CPU
took 650 s to 700 s of wall time, so the total moves by several percent from run to run. The block
frames and the whole-ADC runs now take steps of at most 4 ns instead of the default 1 ns, which
thins the quiet stretches of tracking. The run that followed took 171 min (1496 s wall). Two
more runs of the same day, with no change to the circuits or the simulated work beyond one shared
exit handler and the same 4 ns limit on the pcd decks, took 180.3 min (1574 s) and 186.7 min
(1615 s), so the CI run of 2026-12-24 04:15 UTC is over the 3-hour budget by about 7 minutes while
its wall time stays under 30 minutes. This is still open. The duplicated work is the largest
lever: `model`, `dc_codes` and `sweep` each run the same three clocked block frames at their
corners (21 frames of about 141 s of CPU), and benches share no results.

## Whole-ADC run stopped at trtol 7

ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit once an
XSPICE device is present, and the d_cosim logic is one. With `set xtrtol=7` the `dc_codes` run at
ff_hot stopped at 3.84 us with "timestep too small". At 1, 2, 3 and 4 the same deck ran through in
444, 391, 354 and 362 s of CPU (four runs side by side), with the same codes and residues within
20 uV of the run at 1. The whole-ADC runs now set xtrtol to 3. Six more whole-ADC decks at 3
(`dc_codes` at tt and ss_cold, the four `sweep` runs and the `power` run) gave the codes of the CI
run of 03:20 UTC with residues within 25 uV. The one exception is the first mid-scale frame at
tt, whose input sits on a decision threshold: it read 511 instead of 512, and the model reads 511.

## Oversubscribed cores

signoff ran the main configuration's benches eight at a time, and each command bench ran up to
eight simulations of its own, so up to some forty single-threaded ngspice runs shared eight
cores, beside the three smaller configurations. The same clocked block deck (its first 1.5 us)
took 14.8 s of CPU alone, 17.3 s each with eight copies at once, and 21.3 s each with 32 copies
at once. Every simulation of a command bench now first takes one of eight machine-wide slots
(`benches/quesar_sim/slots.py`), so those runs never exceed the cores; the whole-ADC and logic runs take
a free slot before the block runs. The three small configurations run two benches at a time.

## Wall time at the limit with the routed logic

Once the power bench ran the OpenROAD flow and then simulated the routed logic at transistor
level, CI took 1790 s wall (CI run of 2026-12-24, 07:44 UTC), 10 s inside its 30 minutes, against
1469 s in the run before with the Yosys netlist. Its CPU time fell from 143 to 132 minutes in the
same change, so the cause is the length of one chain, not load: the flow (two slots) and then the
routed logic deck, about 620 s of CPU, behind the other benches' runs.

A later clean-clone CI run took 2162 s. Neither the bench order in `signoff/quesar.toml` nor a
bench's `minutes` sets when a run starts: signoff starts the runs of a configuration in the order
of its rows, at most `-j` at once, and the locked rows put the power run 41st, behind the 30 vdec
samples. With `-j 8` it waited 886 s for a worker before its 968 s. The main configuration now runs
with `-j 48`, which starts all 47 runs of the locked rows at once, and the machine-wide slots still
hold the command benches to one simulation a core. The power bench's flow and logic deck take
their slots at a `lead` rank ahead of the whole-ADC runs, because every wait of that chain adds to
the wall time, and a flow that holds one slot while it waits for its second leaves that slot idle.
The logic deck also runs with KLU over 151 ns less. CI has not been run since these changes.

## Whole-ADC run at ss_cold stopped after the source was halved

With the 12.5 uA source and its boost, `dc_codes` at ss_cold stopped at 5.72 us with "timestep too small" (`signoff sim signoff/quesar.toml dc_codes --corner ss_cold`, 2026-12-24). That is 1.3 ns after the comparator clock rose for the seventh decision of the last frame (-0.784 V). The comparator's input was -9 mV there, so the decision was not near metastable, and the 25 uA design took the same decision 6 mV from its threshold and ran through in the same deck. The pre-charger and the detector are idle at that instant. We have not found the cause, and no fix is in place. The deck and its xtrtol of 3 belong to `benches/quesar_sim`, which this change leaves alone. The same deck ran through at tt.

## Timestep too small after the step limit was raised to 8 ns

The largest time step of the clocked block frames and the whole-ADC runs was raised from 4 ns to
8 ns after one deck at tt ran 8 % faster with it by hand. In the next clean-clone CI run (2026-12-24,
about 22:00 UTC) the first clocked block frame at tt stopped on "timestep too small" at 3.235 us on
node vref, in every bench that ran it (dc_codes, sweep and model at tt), and the whole-ADC run of
dc_codes at ff_hot stopped the same way at 4.78 us; CI failed. Cause: the longer step limit.
Why ngspice could not recover there was not traced further; one hand run had not shown it, because
where it stops depends on the corner and the deck. Fix: the limit is back at 4 ns, the value it
had before.

## Redrawn blocks taken back after their clean-clone CI run

The layout work of 2026-12-25 (commits 9845a83 to 141ef02: the pre-charger and detector redrawn by
their own floorplans, the comparator, CDAC and aux array drawn with their own configurations, and
the main configuration's decks that run the detector held to 1 ns steps) failed CI in a clean-clone
run of 2026-12-25, 04:18 UTC (43.6 min of wall, 317.7 min of CPU, exit 2). Every drawn
configuration gave SIGNOFF PASS; the main configuration failed:

- aux_cases 6 (at least 8) and aux4_values 5 (at least 7) in the sweep at tt: frames of two b1..b4
  cases did not land in their case; not traced.
- vdec_offset (15 of 30 samples), vdec_offset_ff_low (2 of 30), startup and bias_saturated at ff_hot:
  the bench commands had not finished after 30 minutes. The whole-ADC runs took 824 s to 853 s of CPU
  (424 s with 4 ns steps) and the sweep's runs 27 minutes each, and the short benches waited that
  long for a simulation slot.
- the fault startup_injector_gate, since startup failed without it.

The redrawn detector decides in 1.3 ns at ff_hot, and with steps of up to 4 ns its latches flipped
with no set pulse in the pcd decks (layout failures note of commit 141ef02), so the redraw cannot
land with the 4 ns steps, and with 1 ns steps the sweep lost two cases at tt. The time-outs were
not the redraw's alone: the tree of be1a935 timed out the same way on this day's machine (next
section). The tree is back at be1a935, whose simulated work passed CI on 2026-12-24; the commits
above stay in the history for the next attempt.

## Short benches timed out behind the whole-ADC runs

The clean-clone CI run of be1a935's tree on 2026-12-25, 05:05 UTC, took 2445 s of wall and 295.1 min
of CPU for the same simulated work that took 1448 s and 163.3 min the day before, and it failed on
time-outs alone: 10 of the 30 vdec samples at tt and the startup run at ff_hot had not finished after
30 minutes (ten minutes, tripled by signoff's patience), most of it spent waiting for a simulation
slot, and the start-up fault then had nothing to catch. Of the 31 rows measured, all held the
figure of the README's table except pcd_in_tracking (96.309 ns against 96.349 ns at ss_cold). The three benches that read operating points (vdec, startup, leak_blocks) were first
given 20 minutes, so 60 with the patience (commit 88e5d5b). That tree then failed the submission's
CI on this machine with exit code 2 after 2277 s; the part of the output that the submission keeps
shows only the drawn blocks' verdicts (SIGNOFF PASS), so which item of the main or pair
configuration failed is not known. `.ci/run` now prints every configuration's verdict line and its
failed or errored items at the end of its output, with the wall and CPU times, also when a check
fails.

Fix at the cause: a run of an operating-point deck now takes its slot at a rank of its own, after
the lead runs and ahead of the whole-ADC runs (`quick` in benches/quesar_sim/slots.py, held by
tests/test_slots.py), and the 20-minute time-outs are gone. In the clean-clone run of 2026-12-25,
07:02 UTC (with ../shared beside the clone), the 60 vdec samples waited at most 289 s for a slot, the startup runs at
most 86 s, and CI passed (exit 0; 2477 s of wall, 282.0 min of CPU).

## Longest chain slowed by runs that take no slot

In the clean-clone run of 2026-12-25, 07:02 UTC, the main configuration's spec check took 2327 s and
the power chain set it from start to end: the OpenROAD flow took 18.3 minutes (its global route 265 s,
against 92 s for the same step alone on the idle machine afterwards) and the routed logic deck 19.2
minutes after a 78 s wait for a slot. Cause: a slot orders only the start of a run, and signoff's own
decks and the drawn blocks' configurations take no slot, so the chain shared its cores with more
runs than the machine has. Fix: every run but the lead runs lowers its priority by 5, the drawn
blocks' configurations too, a lead run may take one spare slot, and the flow places at a target
density of 0.60, where detailed routing needs no late stubborn-tiles iteration (flow 9.3 minutes in
the run of 09:22 UTC). The wall is now set by the total CPU time, which stays over the budget
(ci_budget in signoff/pending; simulation time note).
