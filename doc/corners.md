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

Each line is one `signoff sim` run on the schematic, made while closing the corners.

| block | bench | crossing | figure | result |
|---|---|---|---|---|
| pre-charger | startup | ss_cold | start 0.033 us, bias saturation margin 21.9 mV | works |
| pre-charger | startup | ff_hot at 1.08 V | 0 us, 36.6 mV | works, kept as row `bias_saturated_ff_low` |
| pre-charger | startup | ss_cold_bcs | 0.020 us, 16.2 mV | works after mending, see below |
| pre-charger | startup | ff_hot_wcs | 0.003 us, 37.0 mV | works |
| pre-charger | startup | ff_hot_wcs at 1.08 V | 0 us, 27.6 mV | works |
| detector | vdec | ss_cold | offset 1.43 mV | works |
| detector | vdec | ff_hot at 1.08 V | offset 8.56 mV, sigma 2.22 mV over 30 seeds | works, kept as row `vdec_offset_ff_low` |
| detector | vdec | ss_cold_bcs | 4.30 mV, delay 3.27 ns | works |
| detector | vdec | ff_hot_wcs | 1.34 mV | works |
| detector | vdec | ff_hot_wcs at 1.08 V | 3.87 mV, load drop 293 mV, pair margin 73 mV | works |
| sampling switch | bootsw | ss_cold | largest terminal voltage 1.218 V, settles in 3.9 ns | works |
| sampling switch | bootsw | ff_hot at 1.08 V | 1.149 V, 2.4 ns | works |
| sampling switch | bootsw | ss_cold_bcs | 1.218 V, 3.9 ns | works |
| sampling switch | bootsw | ff_hot_wcs | 1.396 V, 1.9 ns | tracks; misses `frontend_stress` as ff_hot does (listed) |
| comparator | comp_resolve | ss_cold | worst decision 5.52 ns, none wrong | works |
| comparator | comp_resolve | ff_hot at 1.08 V | 2.63 ns, none wrong | works |
| comparator | comp_resolve | ss_cold_bcs | 4.84 ns, none wrong | works |
| comparator | comp_resolve | ff_hot_wcs | 2.63 ns, none wrong | works |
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

## Not run at the crossings

The whole ADC (dc_codes, sweep, power) and the pcd bench run at the three locked corners only.
