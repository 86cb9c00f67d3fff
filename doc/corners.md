# Corners and crossings

The rows hold at the three corners of the limits file: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, wcs passives) and ff_hot (ff, 1.32 V, 105 C, bcs passives). Before the corners were taken
as closed, each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow:

- slow and cold (ss_cold itself);
- fast and hot at the lowest supply (ff_hot with `--at vdd=1.08`);
- passives against transistors: ss MOS with bcs resistors and capacitors at 1.08 V and -40 C
  (ss_cold_bcs), and ff MOS with wcs passives at 1.32 V and 105 C (ff_hot_wcs), also at 1.08 V.

The two extra corners live in `benches/crossings.toml`, which includes the main configuration and
is used only with `signoff sim benches/crossings.toml BENCH --corner NAME`. `signoff run` never
reads it.

## Results

The lines for the pre-charger, detector, sampling switch and comparator are `signoff sim` runs of
2026-12-24 with the final cells, the pre-charger and detector extracted (output in
build/x26_BENCH_CORNER and build/x27_vdec_CORNER, `_low` for 1.08 V). The other lines are runs on
the schematic made while closing the corners, before those blocks changed.

| block | bench | crossing | figure | result |
|---|---|---|---|---|
| pre-charger | startup | ss_cold | start 0.127 us, bias saturation margin 20.7 mV | works |
| pre-charger | startup | ff_hot at 1.08 V | 0.012 us, 36.8 mV | works, kept as row `bias_saturated_ff_low` |
| pre-charger | startup | ss_cold_bcs | 0.099 us, 21.8 mV | works after mending, see below |
| pre-charger | startup | ff_hot_wcs | 0.040 us, 35.2 mV | works |
| pre-charger | startup | ff_hot_wcs at 1.08 V | 0.028 us, 27.7 mV | works |
| detector | vdec | ss_cold | offset 6.95 mV, delay 7.92 ns | works after mending, see below |
| detector | vdec | ff_hot at 1.08 V | 17.16 mV, delay 4.54 ns, pair margin 78 mV (sigma over 30 seeds in CI: 2.24 mV) | works, kept as row `vdec_offset_ff_low` |
| detector | vdec | ss_cold_bcs | 11.58 mV, delay 6.93 ns | works |
| detector | vdec | ff_hot_wcs | 7.50 mV, delay 3.93 ns | works |
| detector | vdec | ff_hot_wcs at 1.08 V | 10.35 mV, load drop 291 mV, pair margin 71 mV | works |
| sampling switch | bootsw | ss_cold | largest terminal voltage 1.206 V, settles in 3.61 ns | works |
| sampling switch | bootsw | ff_hot at 1.08 V | 1.158 V, 2.33 ns | works |
| sampling switch | bootsw | ss_cold_bcs | 1.195 V, 3.52 ns | works |
| sampling switch | bootsw | ff_hot_wcs | 1.350 V, 1.88 ns | tracks; misses `frontend_stress` as ff_hot does (listed) |
| sampling switch | bootsw | ff_hot_wcs at 1.08 V | 1.196 V, 2.58 ns | works |
| comparator | comp_resolve | ss_cold | worst decision 4.52 ns, none wrong | works |
| comparator | comp_resolve | ff_hot at 1.08 V | 2.44 ns, none wrong | works |
| comparator | comp_resolve | ss_cold_bcs | 4.01 ns, none wrong | works |
| comparator | comp_resolve | ff_hot_wcs | 2.36 ns, none wrong | works |
| comparator | comp_resolve | ff_hot_wcs at 1.08 V | 2.73 ns, none wrong | works |
| DAC drivers | driver_ron | ss_cold, ss_cold_bcs | PMOS to NMOS resistance per width 6.09 | works |
| DAC drivers | driver_ron | ff_hot, ff_hot_wcs | 3.94 | works |
| DAC drivers | driver_ron | ff_hot at 1.08 V, ff_hot_wcs at 1.08 V | 3.13 | works |
| arrays and reservoir | leakage | ss_cold, ss_cold_bcs | 0.025 nA into VDEC | works |
| arrays and reservoir | leakage | ff_hot, ff_hot_wcs | 9.20 nA | works (row `vdec_leakage`, 15 nA) |
| arrays and reservoir | leakage | ff_hot at 1.08 V, ff_hot_wcs at 1.08 V | 10.18 nA | works |

The plate drivers are sized so that a PMOS of 2.5 times the width of one device of the NMOS
stack gives the same resistance when the PMOS is 5 times weaker per width. The measured ratio
spans 3.1 to 6.1 over the crossings, so the two rails differ by up to a factor of 1.6 in
resistance at the extremes; the comparator trip point that this leaves is taken into the model
at each corner.

## Mended at a crossing

At ss_cold_bcs the beta multiplier's NMOS cascode MN4 fell 13.5 mV short of saturation. MN4 was
made three times MN3 and the PMOS bias resistor smaller, which gives 16.2 mV of margin there. The
case cannot be kept as a row of the main configuration, whose corners are the locked ones.

At ss_cold the `vdec` deck's operating point failed with the extracted blocks, and ngspice's
transient fallback dropped the deck's initial VDEC, so the run charged the reservoir from 0 V and
never raised PCD. A 1 Tohm shunt on every node (`.option rshunt=1e12`) lets the operating point
converge; it leaves the other crossings unchanged to four digits (tt 8.7607 mV before and after).
The model bench runs the same deck at every corner.

## Not run at the crossings

The whole ADC (dc_codes, sweep, power) and the pcd bench run at the three locked corners only.
