# Model against transistors

## Codes 2 to 3 LSB off the model at every corner

The first cut read codes up to 3 LSB further from mid-scale than the model at the ends of the
range (tt: +0.784 V gave 998 against 995). A step-by-step comparison of a whole-ADC run at tt
with the model found three causes:

- The comparator's trip point followed the DAC state, through kickback on plates driven with
  unequal resistance (about -1.1 mV at the ends). The drivers were balanced, see the note on the
  DAC.
- The plate drivers drew charge from VDEC beyond their plates (7.1 fC on the 64 Cu plate and
  about 2 fC on every small plate, per rising transition at tt), and the model averaged the
  bottom-plate wiring. A driver block now measures the charge per transition and per driver size
  at each corner, and the model subtracts it from the reservoir at each step and at the reset.
- The front end was characterised with the comparator held in reset and an ideal VDEC. Clocked
  as in the ADC, the first step came out 0.25 % smaller at +0.784 V than at mid-scale (356.8 mV
  against 357.9 mV at tt, normalised to VDEC), which is worth about 0.6 LSB at the ends.

## First step that depends on the input

The input dependence of the first step was traced to the comparator's input capacitance. Held in
reset with its tail floating, the comparator gave steps within 0.013 % over the range. Clocked,
it did not. We tried pulling the tail to VDD in reset, so that every evaluation starts from the
same charge on the inputs; the clocked first step at the ends stayed 0.25 % short, and the
held-in-reset step became input dependent too (0.15 %), so the device was taken out again. The
model now carries a top-plate load that grows with the square of the plate's distance from its
common mode (about 34 fF/V2 at tt), fitted with the linear load to the first step of two clocked
frames, at mid-scale and at +0.784 V.

## Initial reservoir voltage lost under uic

The characterisation frames first started with VDEC preset by `.ic` and `uic`. The kit's
cap_cmim puts a series resistor in front of its capacitor, so the initial condition on the
terminal did not reach the capacitor and VDEC started at 0 V; at ss_cold the first frame then
sampled at 0.70 V. With `.ic` and an operating point instead, the supplies' ramp pulled VDEC down
by 0.2 V before tracking. The frames now charge the reservoir from empty in a phase of their
own, ARM with the switches held before the characterised frame (1.25 us then, 1.0 us since the pre-charger's boost from empty). A run in which CHG
is still high at the end of that phase is refused.

## Trip-point ramp that missed the trip point

The trip point is read from a slow differential ramp coupled into the top plates after the last
decision. With a ramp of 2 mV each way, the end-of-range frame at ss_cold and ff_hot left its
final residue up to 3.5 mV from zero, because its decisions are forced from a first guess of the
model, and every decision along the ramp was P. The ramp now spans 6 mV each way over 24 clocks.
Near the trip point the decisions dither over one or two evaluations, so the trip point is taken
midway between the first P and the last N decision, and a band of more than four is refused.

## First step that shrinks with the held input: the share switches' release

After the sweep was split into runs of two inputs (design runs of 2026-12-23, `signoff sim
signoff/quesar.toml sweep --corner tt`), converts_tt read 2 LSB at -0.33 V (305 against 307 from
the model). Residue by residue, the held input agreed within 0.3 mV at every input, but the first
step was 1.9 mV too short at +-0.33 V, 1.6 mV at +-0.55 V and 0.9 mV at +-0.11 V, and right at
mid-scale and at the ends, where the two characterised frames had fitted it; every later residue
carried the same error. Three more clocked block frames at tt (+0.33, +0.55 and +0.4 V) showed
the same shape: the first step shrinks nearly in proportion to the held input, 353.39, 351.74,
351.50, 351.07 and 350.40 mV at 0.002, 0.33, 0.4, 0.55 and 0.784 V. The top-plate load that grows
with the square of the plate's distance from its common mode, fitted at mid-scale and the end,
cannot follow that: its first step stays within 0.1 mV of mid-scale's up to 0.33 V and falls
only near the end. Moving the centre of that square law by up to 0.15 V changed nothing.

Cause: the held input is read half a cycle after sampling, while the share capacitors are still
on the top plates. The share switches open after that read and leave their channel charge, which
follows the plate voltage, so the held input grows by about 0.5 % before the first step. The
switches were made wider for ss_cold the same day (see the note on the sampling switch), which
made the effect larger.

Fix: the model carries that release as a relative change of the held input, fitted with the
linear and square-law top-plate load to the first step of three clocked frames (0.002, 0.4 and
0.784 V) at each corner. On the same tt runs the largest residue difference fell from 1.68 mV to
0.55 mV over the sweep and from 1.57 mV to 0.69 mV over dc_codes (0.54 % release, 19.3 fF,
-23 fF/V2); every code is within 1 LSB. The third frame costs one more block run per corner.

## Trip-point ramp out of reach after the comparator grew

The block frames force the decisions that the model predicts with a first guess of the top-plate
transistor load, so that each frame ends near the ADC's own final state and the trip-point ramp
(about 6 mV each way) crosses the trip point. Once the comparator's input pair was doubled, the
fitted load went from about 19 fF to 31 fF, the frame at +0.784 V ended 15 mV from its final
state, and every decision along the ramp was P higher, so the model bench and `dc_codes` stopped
at tt. The guess is now 30 fF. It still depends on the cells: a larger change of the top plates'
load needs the guess moved with it.

## The trip point found depends on the ramp's length at ff_hot

To cut CPU time the trip-point ramp was shortened from 24 clocks (6 mV below to 6 mV above the
frame's final state) to 16 clocks at the same slope (3 mV below to 5 mV above). At tt and ss_cold
every trip point moved by less than 10 uV. At ff_hot the two frames at the imbalanced end states
moved by +0.34 mV and +0.43 mV (from -0.111 and -0.130 mV to +0.229 and +0.298 mV), while the
mid-scale one moved by 0.03 mV. On the longer ramp the crossing came after 11 to 17 evaluations
of N decisions, on the shorter one after 5 to 11.

Cause, as far as these runs show: at the imbalanced states the comparator's kickback moves the
two top plates unequally at every evaluation (review finding C1), so the trip it shows depends on
how many evaluations came before the crossing. The measured residue takes the differential part
into account, but not the drift of the common mode.

`dc_codes` at all three corners gave the same codes with either ramp and residue differences
within 0.02 mV (design runs of 2026-12-24), and the model's SNDR at ff_hot fell from 56.52 dB to
56.26 dB. The shorter ramp took 17 % fewer time points but only about 5 % less CPU per block frame
under the same load, because the ramp's points are cheap. We went back to the 24-clock ramp, so
the model is unchanged. The effect stays a known uncertainty of about 0.4 mV in the model's trip
point at ff_hot.

## Case reconstruction weights that cost SNDR

To correct the droop left after step 3 we first tried reconstruction weights of b4..b10 that
follow the b1 b2 b3 case, in 1/32 LSB, fitted to the level that each frame's decisions stand for on
a slow ramp through the model at each corner and taken at the midpoint of the three corners. Each
case's base was then moved by up to half an LSB to the position with no missing code. On the static
ramps it brought the INL from about 2 LSB to 1.0 to 1.2 LSB with no missing code, but in the model
bench's own record it lowered SNDR by about 0.5 dB (median of ten mismatch draws at tt, 56.23 dB
against 56.75 dB) and left SFDR where it was (66.57 dB against 66.47 dB). The converter resolves one
LSB with its eleven decisions, so rounding a fractional level to ten bits adds a second
quantization. Integer weights avoid that but gave back INL of about 2 LSB and missing codes. The
change was reverted and step 4 was compensated in the DAC instead, which raised SNDR by 1 to 2 dB.
These runs were `signoff sim signoff/quesar.toml model` at each corner on 2026-12-24 between
15:15 and 16:10 UTC, with scripts outside the project that read the bench's fitted models.

## Input range lost to the step-4 attenuators

The sixteen attenuators of step 4's compensation put about 16 Cu more on each top plate (598 fF to
631 fF with the model's first guess of the transistor load), which shrinks every DAC step by 5 %
while the held input stays nearly the same. The end-of-range characterisation frame then left a
final residue of 13.8 mV and its trip-point ramp never crossed; in the model, +-0.784 V clipped at
0 and 1023. The share capacitor grew from 7.7u to 9.45u square (92 fF to 137 fF with its wire),
which puts +-0.784 V back at codes 12 and 1011, and its transmission gate from 3u to 4.5u so that
the larger capacitor settles in the same time.

## Code 127 against 125 at -0.6094 V: no trip point at negative imbalance

In a whole-ADC run at tt made in the review, -0.6094 V and -0.6093 V read 125 and the model 127.
Decision 3 there follows a -175 mV residue, and the circuit tripped at +0.43 mV to +0.52 mV
while the model's table gave -0.30 mV. The table came from the ramps of the three frames, which
all end at an imbalance of 0 or more, and was held flat below mid-scale, while decision 3 there
sits at -0.745.

We first took the comparator's memory of the large previous decision for the cause and built
the memory runs (comparator note). At tt they show a memory of only -0.11 mV after a -175 mV
decision, but the reference pair in the N-side state trips at +0.56 mV. The model now takes that
point for the negative side of its table, with the memory on top, and reads 125 at both inputs
(trip point +0.42 mV at decision 3, from the block runs of `signoff sim signoff/quesar.toml
dc_codes --corner tt -j 2`, 2026-12-24). No whole-ADC run was repeated at those inputs.

## Memory runs that drifted out of their window or found no operating point

The first memory deck fed VDEC through 100 kohm. In a state of N decisions every clear and set
of a large element drew charge that the reservoir did not get back within a trial, and the small
residues drifted by 5 mV to 14 mV, out of the bisection window. VDEC is now fed through 1 kohm.
The operating point did not converge at ss_cold, neither in hold with the plates fed through
1 Gohm nor in tracking, where the switch gate sits a threshold below VDD. ngspice then fell back
to a transient operating point, and the trip points of one run spread over 0.9 mV from pair to
pair. A 1 Tohm shunt on every node and 10 Gohm from the inputs to the plates let it converge.

## Charging phase from 0.25 us

To cut CPU time the charging phase of the frames was started at 0.25 us instead of 0.5 us. VDD
is up at 0.2 us, but at tt VDEC from empty came out 10.3 mV low (796.8 mV against 807.2 mV, and
the first frame's residue difference rose from 0.18 mV to 4.44 mV in `dc_codes` at tt), because
the bias had not settled when ARM rose; at ss_cold CHG rose 38 ns after ARM. At ff_hot the ramp's
trip point of the 0.4 V frame moved from -0.13 mV to +0.42 mV. That run also had the new trip
model, and its SNDR of 55.85 dB (56.52 dB before both changes) was not repeated with the old start. The mid-scale frame took 137.5 s of CPU against 134.0 s at tt and 141.1 s
against 160.1 s at ff_hot, the two timings run side by side. We kept the old start.
