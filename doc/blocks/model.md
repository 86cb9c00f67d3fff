# Error-and-noise model (model bench)

The model converts each held input by charge conservation over the DAC's capacitors and the
reservoir, step by step, as "SAR ADC with a DAC-compensated discrete-time reference driver"
(Section II) describes the charge sharing with CDEC. Its design comes from the cells' own
capacitors and from block simulations that the bench runs at the corner it is judged at:

- two clocked memory runs of the comparator on the ADC's top-plate loads, with the DAC in a state
  of N or of P decisions (the trip point after a large or small previous decision);
- three clocked front-end frames with the real reservoir, pre-charger and detector (the held
  input's gain, offset and common mode, the top plates' transistor load and its curvature, the
  change of the held input as the share switches open, the comparator's trip point against the
  DAC's imbalance, and VDEC at the sampling instant after a converted frame);
- a driver block that integrates the charge each driver size draws from VDEC per transition;
- two reservoir decks (the `vdec` deck after 25 mV and 35 mV of droop), whose difference gives
  the change of VDEC at the sampling instant with the droop of the frame before, the detector's
  overshoot term;
- `comp_noise` and `det_noise`, two `.noise` decks.

The comparator's trip point is interpolated against the DAC's imbalance, from the ramps of the
three frames (imbalance 0 to +0.97) and, for the negative side that no frame reaches, from the
reference pair of the memory run whose DAC sits at -0.78. From the second decision on it moves by
a shift interpolated against the previous decision's overdrive, that decision's residue less its
trip point (with its noise draw in the spectra), from the memory runs (comparator note, "Trip point
after a previous decision"). The shift is zero for the reference pairs, which lead as the ramp
does, and is held flat beyond 175 mV either way.

Every one of these runs, and each 4096-point record, takes one of the machine-wide simulation
slots (`benches/quesar_sim/slots.py`), as the other command benches' runs do.

These are the same block runs that `dc_codes` and `sweep` take their model from, so the model
that meets codes_match is the one whose spectra are judged.

## Noise and mismatch

| source | how it enters | where its size comes from |
|---|---|---|
| kT/C | drawn on each held differential input | 2kT/C of one top plate's total capacitance at the corner's temperature |
| comparator | drawn at every decision, at the top plates | `comp_noise`: input-referred density from `.noise` on a frozen copy, weighted by the integration window (estimate) |
| detector | drawn on VDEC at every sampling instant | `det_noise`: output noise of the amplifier at its crossing from `.noise`, over its low-frequency gain (estimate) |
| capacitor mismatch | one fixed draw for every DAC and aux capacitor | the kit's cap_cmim mismatch model, 1 % over the square root of the area in um2 |

ngspice has no periodic noise analysis, so the two `.noise` figures are estimates and are printed
as such. The rppd loads of the detector make their noise in `.noise`: an 11 kohm rppd alone gave
13.4 nV/rtHz against 13.5 nV/rtHz for 4kTR at 27 C (one-off deck on the tt header). Every draw
comes from a fixed seed, and the record with compensation and the one with COMP_OFF high take
the same draws.

## Spectra

Each record is 4096 conversions of a sine at bin 1999 (488.0 kHz at 1 MS/s) and -1 dBFS of the
1.6 V full scale, in successive frames, so VDEC at each sampling instant follows the droop of the
frame before. The FFT is coherent and unwindowed (`model/quesar/spectrum.py`). sfdr_gain_db is
the SFDR with compensation less the SFDR with COMP_OFF high at the same corner and seed. The bench
also prints each error term in uV rms referred to the input. Quantization is 1 LSB over the root
of 12. The comparator term is referred through the held input's gain, and the detector term
scales with the signal. Distortion comes from the record's harmonics and the total from its SNDR.

From the CI run of 2026-12-24, 07:44 UTC (`signoff run`, bench `model` at each corner):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR | 56.87 dB | 56.59 dB | 56.52 dB |
| SFDR | 66.85 dB | 65.56 dB | 66.30 dB |
| SFDR with COMP_OFF high | 52.40 dB | 51.62 dB | 52.67 dB |
| SFDR gain | 14.45 dB | 13.94 dB | 13.63 dB |
| kT/C, uV rms | 114.8 | 97.2 | 134.6 |
| comparator, uV rms at the input (estimate) | 157.6 | 111.6 | 222.5 |
| detector, uV rms at the input (estimate) | 87.8 | 65.4 | 113.1 |
| distortion (harmonics 2 to 9), uV rms | 305.9 | 367.7 | 338.4 |
| total, uV rms | 715.0 | 734.7 | 746.3 |
| largest drawn aux weight less the corner's ideal | 0.004 Cu | 0.036 Cu | 0.032 Cu |

With compensation the largest spur is the 21st harmonic, which folds to bin 1019, 65 dB to 67 dB below the
carrier; such high harmonics come from a step error that depends on the code. Without
compensation it is the third harmonic (bin 1901), 52 dB to 53 dB below. Values 0 and 2 of the
auxiliary DAC, the cases where b2 agrees with b1, need 0.165 to 0.229 Cu and 0.104 to 0.163 Cu over
the corners. `tools/aux_weights.py` draws the midpoint of each value's ideal weights over the
three corners from a run of this bench (CI run of 01:24 UTC), which left at most 0.032 Cu at the
worst corner in that run and 0.036 Cu in this one.

## Static linearity

The bench saves its fitted design with the mismatch draw (`model.pickle` in its run folder), and
`tools/plots.py` converts a slow ramp through it, outside CI, for the datasheet's DNL and INL plot.
In the CI run of 07:44 UTC the INL spans -2.04 to +2.10 LSB over the corners and the model misses
code 126 at every corner and code 897 at tt and ss_cold. The steps come at the b1 b2 b3 case
boundaries, where the aux correction changes by up to 1.8 LSB from one case to the next while the
droop error it cancels changes smoothly. At tt with COMP_OFF high the DNL stays within -0.38 and
+0.23 LSB and the INL is 0.98 LSB rms about its best-fit line, against 0.41 LSB rms with
compensation. Without the mismatch draw the DNL still reaches -0.94 LSB at those boundaries.

## Aux values on transistors

`sweep` converts each of its eight inputs with compensation on and then off, so the step with
compensation less the same step without gives each aux value's correction in the whole ADC. In
the CI run of 07:44 UTC every value's correction was within 0.03 LSB of the model's (the datasheet
lists them), and steps 2 and 3 were within 0.24 LSB (row aux_steps).

## Not modelled

- The spread of values 0 and 2 over the corners is not explained yet.
- Why the step at a case boundary exceeds the droop error there has not been analysed, and no
  row bounds DNL or missing codes.
- The detector's noise is taken at its static crossing, not on the ramp of a recharge.
