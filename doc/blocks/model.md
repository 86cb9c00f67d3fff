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
the SFDR with compensation less the SFDR with COMP_OFF high at the same corner and seed. The total
error comes from the record's SNDR.

The bench also converts the same record under 20 further capacitor mismatch draws (seeds 101 to
120, records of 1024 points at bin 499, compensation on) and prints the worst and the median SNDR
and SFDR; row sndr_seeds holds the worst draw's SNDR at 55 dB or more. The error terms are
referred to the input and printed with their sum in quadrature beside the record's total:
quantization is 1 LSB of the circuit's own full scale (the held input's gain times the DAC's
span, about 1.63 V differential) over the root of 12, kT/C is that of the sampled top plates,
the share term is the precharge kT/C of each share capacitor and the kT/C left when its switch
opens, the comparator term is referred through the held input's gain, the detector term scales
with the signal, and distortion is the root sum square of harmonics 2 to 50 of the record.

From the clean-clone CI run of 2026-12-24, 23:49 UTC (`signoff run`, bench `model` at each corner):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR | 57.49 dB | 58.09 dB | 57.28 dB |
| SFDR | 68.73 dB | 71.47 dB | 68.19 dB |
| SFDR with COMP_OFF high | 51.99 dB | 52.83 dB | 52.55 dB |
| SFDR gain | 16.75 dB | 18.64 dB | 15.64 dB |
| SNDR over 20 mismatch draws, worst / median | 56.47 / 57.87 dB | 56.36 / 58.18 dB | 56.28 / 57.64 dB |
| SFDR over 20 mismatch draws, worst / median | 65.15 / 70.55 dB | 63.35 / 70.93 dB | 63.05 / 70.04 dB |
| quantization, uV rms (full scale of the circuit) | 459.6 (1.630 V) | 462.3 (1.640 V) | 457.1 (1.621 V) |
| kT/C of the top plates, uV rms | 111.8 | 94.7 | 131.1 |
| share capacitors, uV rms | 76.7 | 65.3 | 89.4 |
| comparator, uV rms at the input (estimate) | 166.4 | 118.0 | 234.9 |
| detector, uV rms at the input (estimate) | 87.8 | 65.4 | 113.1 |
| distortion (harmonics 2 to 50), uV rms | 403.9 | 351.7 | 397.6 |
| sum of the terms in quadrature, uV rms | 654.3 | 607.3 | 678.4 |
| total from the record's SNDR, uV rms | 669.2 | 619.1 | 689.8 |
| largest drawn aux weight less the corner's ideal | 0.014 Cu | 0.012 Cu | 0.018 Cu |

The terms now account for the total to within 2 % at every corner. In the CI run of 07:44 UTC,
before the share term, the circuit's full scale and the harmonics above the ninth were counted,
they added up to 631 uV against 746 uV at ff_hot. Without compensation the largest spur is the
third harmonic (bin 1901) at every corner; with it, a high harmonic of the droop left in steps 5 to
10, whose bin changes with the corner (1509 at tt, 823 at ss_cold, 1803 at ff_hot).

## Correcting the droop left after step 3

The issue on static linearity left two ways open: a fourth compensated step, or reconstruction
weights of steps 4 to 11 that follow the b1 b2 b3 case. Both were tried in the model at the three
corners before anything was drawn (model failure notes, "Case reconstruction weights that cost
SNDR"):

| | INL, LSB | missing codes | SNDR | SFDR |
|---|---|---|---|---|
| steps 2 and 3 compensated (CI run of 07:44 UTC) | 2.04 to 2.10 | 126 at every corner, 897 at tt and ss_cold | 56.52 to 56.87 dB | 65.56 to 66.85 dB |
| reconstruction weights by case, 1/32 LSB, rounded to ten bits at DOUT (`signoff sim` model, 15:15 to 16:10 UTC) | 1.0 to 1.2 | none | median of ten draws at tt 0.5 dB lower | no change at tt |
| the same with whole-LSB weights | about 2 | several | | |
| step 4 compensated in the DAC, kept (CI run of 23:49 UTC) | 1.27 to 1.39 | 63 at ss_cold | 57.28 to 58.09 dB | 68.19 to 71.47 dB |

The converter resolves one LSB with its eleven decisions, so a fractional level rounded to ten
bits is a second quantization; whole-LSB weights are too coarse to place the case boundaries. The
fourth compensated step corrects the charge itself, so it keeps the quantization of a plain SAR;
between the two CI runs of the table, which also differ in the comparator's memory term, SNDR went
from 56.52 to 56.87 dB up to 57.28 to 58.09 dB. It adds seven aux values chosen by b1..b4 (the pattern in which
b2, b3 and b4 each differ from the decision before gets none, since its ideal weight is 0.03 LSB;
design review, R4-2). COMP_OFF turns all three compensated steps off, so sfdr_gain keeps its
meaning. The review of the fourth step and its findings are in the design review, "Review of the
fourth compensated step".

What is left is the droop of steps 5 to 10, up to about 1.5 % of their size and different in each
b1 b2 b3 case, which no compensated step covers. The issue's targets in the model (INL within
0.5 LSB, DNL above -0.5 LSB, SFDR of 75 dB) are therefore not met and stand in `signoff/pending`
(static_inl, static_dnl, static_missing_codes and sfdr_stretch) with their attempts. The issue's
SNDR target of 58 dB is met at ss_cold only and stands there too (sndr_58db).

## Static linearity

The bench converts a slow ramp of 16 points per LSB through the fitted model with the main
record's mismatch draw and no noise, and prints the largest INL (end points fixed), the least DNL
and the missing codes (rows static_inl, static_dnl and static_missing_codes). It saves its fitted
design with the mismatch draw (`model.pickle` in its run folder), from which `tools/plots.py` draws
the datasheet's DNL and INL plot. In the CI run of 23:49 UTC:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL | -1.34 to +1.39 LSB | -1.25 to +1.31 LSB | -1.27 to +1.27 LSB |
| DNL | -0.63 to +0.55 LSB | -1.00 to +0.78 LSB | -0.75 to +0.56 LSB |
| missing codes | none | 63 | none |

Before step 4 was compensated, the INL spanned -2.04 to +2.10 LSB and restarted at every b1 b2 b3
case boundary, where the aux correction changes by up to 1.8 LSB from one case to the next while
the droop error that it cancels changes smoothly (CI run of 07:44 UTC).

## Aux values on transistors

`sweep` converts each of its eight inputs with compensation on and then off, so the step with
compensation less the same step without gives each aux value's correction in the whole ADC. Row
aux_steps holds steps 2, 3 and 4 of the whole ADC within 0.5 LSB of the model's over the sweep's
frames, with the model taking the circuit's decisions (0.216 LSB in the CI run of 23:49 UTC), and
rows aux_cases and aux4_values count the b1 b2 b3 cases and step-4 values that the sweep reached.

## Not modelled

- The spread of values 0 and 2 over the corners is not explained yet.
- The droop of steps 5 to 10 is modelled but not corrected.
- The detector's noise is taken at its static crossing, not on the ramp of a recharge.
- At the start of case 011 the circuit is not monotonic by one code over 0.8 mV of input where the
  model is (whole-ADC runs about the case boundaries, run of 18:58 UTC); the cause has not been
  traced.
