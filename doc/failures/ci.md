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
