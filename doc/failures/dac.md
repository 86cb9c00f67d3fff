# DAC and auxiliary DAC failures

## Series midpoints pushed below ground

The first whole-ADC runs at ff_hot read codes up to 5 LSB away from the model, and the top-plate
residues showed step 10 at 0.19 mV instead of about 1.3 mV. The Cu/2 element (two units in series)
and the A halves of the auxiliary attenuators had their midpoints cleared to VSS while tracking.
When such a plate falls from VDEC to VSS, the midpoint falls by up to 0.4 V below ground, the
reset switch's drain junction conducts, and the step leaks away (0.85 mV of 1.3 mV left at tt,
0.35 mV at ff_hot). Midpoints of plates that rest at VDEC are now set to VDEC through a PMOS (gate
TRKB), so they move towards mid-rail; B-half midpoints stay cleared to VSS. A step of DM1 on one
side and DM0 on the other now reads -1.53 mV at tt and ff_hot for every input.

## Trip point that followed the DAC state

At the ends of the range nearly every plate of one side sat on a PMOS driver to VDEC and every
plate of the other on an NMOS driver to VSS. The PMOS, with 0.8 V of gate drive against the
NMOS's VDD, was about 2.75 times the resistance, so the comparator's kickback moved the two top
plates unequally and the trip point was about -1.1 mV in the end state against +-0.4 mV with
balanced plates (tt). Each driver now has a two-device NMOS stack and a PMOS 2.5 times as wide as
one of them, which gives the two rails the same resistance at tt (`driver_ron`: the PMOS is 5.5
times weaker per width there, 6.1 at ss_cold and 3.9 at ff_hot). The clocked characterisation of
`dc_codes` then found -0.30 mV in the end state and -0.19 mV at mid-scale at tt.

## Reservoir leakage through the idle pull-downs

The A-plate pull-downs sit with VDEC across them and their gates at 0 V between pre-charge-done
and sampling. At ff_hot they leaked 15.6 nA a side, and VDEC drifted 1.8 mV over the float. The
stack that balances the drivers also cuts this: the `leakage` bench, which now holds both arrays,
gives 9.2 nA at ff_hot (10.2 nA at ff_hot and 1.08 V) against the 15 nA budget.

## Auxiliary weights left behind by the comparator

The auxiliary couplings were the model's ideal weights at tt for the first comparator. Doubling
its input pair added about 11 fF of transistor load to each top plate, which moves every step, and
the model bench then found the drawn couplings up to 0.050 Cu from the ideal ones at tt and
0.076 Cu at ss_cold (CI run of 2026-12-24, 01:24 UTC). Values 0 and 2, the cases where the next
decision agrees with the last, also differ most between corners (0.165 to 0.229 Cu and 0.104 to
0.163 Cu). `tools/aux_weights.py` now takes each value's ideal weights from the model bench at
all three corners and draws the midpoint, which leaves at most 0.032 Cu at the worst corner. At
ss_cold the distortion term fell from 431 uV to 364 uV, SFDR rose from 64.2 dB to 65.5 dB and the
SFDR gain from 12.3 dB to 13.8 dB (`signoff sim signoff/quesar.toml model --corner ss_cold`,
build/model_ss2).
