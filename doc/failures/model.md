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
own, 1.25 us of ARM with the switches held, before the characterised frame.

## Trip-point ramp that missed the trip point

The trip point is read from a slow differential ramp coupled into the top plates after the last
decision. With a ramp of 2 mV each way, the end-of-range frame at ss_cold and ff_hot left its
final residue up to 3.5 mV from zero, because its decisions are forced from a first guess of the
model, and every decision along the ramp was P. The ramp now spans 6 mV each way over 24 clocks.
Near the trip point the decisions dither over one or two evaluations, so the trip point is taken
midway between the first P and the last N decision, and a band of more than four is refused.
