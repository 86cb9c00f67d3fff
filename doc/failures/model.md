# Model against transistors

## Codes 2 to 3 LSB off the model at every corner

After the midpoint fix, the whole ADC reads codes up to 3 LSB further from mid-scale than the
model at the ends of the range (tt: +0.784 V gives 998 against 995, -0.784 V gives 25 against 28;
the same at ss_cold and ff_hot), while mid-scale agrees. The circuit behaves as if its gain were
about 0.5% higher. What was run to find the cause:

- The front end (switches, share, DAC, comparator, with VDEC from an ideal source) gives the same
  held value and first step in a first and a second frame, and with or without one comparator
  evaluation, so the front-end transfer that the model takes from it is repeatable.
- In the whole-ADC run at ff_hot the reservoir falls 10 to 25% more per step than the model
  predicts, which shrinks the later steps, and the first step is about 0.3% smaller at the ends
  of the range than at mid-scale. The front-end block run shows neither effect.
- With VDEC from an ideal source the first step draws 65.3 fC in simulation against 69.1 fC in
  the model (tt), so a missing plate load does not explain the extra droop.

The remaining suspects are the comparator's state-dependent input capacitance and kickback while
the DAC switches (the block run holds the comparator in reset), and the detector's turn-off charge
on VDEC just after sampling. The rows codes_match and converts_tt stay pending with these figures.
