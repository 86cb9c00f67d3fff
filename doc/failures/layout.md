# Layout failures

Failures met while drawing the pre-charger and the crossing detector with `layout/draw.py`, in the order they were met. Each was found by `signoff run` on the configuration named.

## pSD notches between PMOS units (quesar_precharge, DRC)

Each PMOS unit carried its own pSD rectangle, 0.18 um beyond its active. Units 0.6 um apart left pSD gaps of 0.24 um, under the 0.31 um of pSD.b (27 markers in the output-source row). Every PMOS row now has one pSD rectangle over all its units.

## Wire loads refused by LVS (all three configurations)

signoff's LVS refuses a schematic that holds ideal elements, and the `CW` wire-load capacitors of quesar_precharge, quesar_xdet and quesar_cdec are ideal. The script writes copies of the three schematics without their `CW` lines into build/layout/, and the configurations compare the layout with those copies. The devices and nets are the cells' own. The copies go away once the `CW` lines leave the cells.

## Off-grid reservoir terminals (quesar_pcd_pair, DRC)

The reservoir's terminals were placed at a third of 63.2 um, which is not on the 5 nm grid (TopVia1, Metal5, Via4 and TopMetal1 off-grid). They are now placed at multiples of 5 nm.

## Short port tracks in the pair (quesar_pcd_pair, DRC)

A port that only one block carries (VREF, DETEN, ARM, RST, PCD) got a Metal3 track of 0.29 um, under the 0.144 um² of M3.d, with its pin shape beyond the metal. Every track of the pair is now at least 2 um long.

## Wire capacitance of the first floorplan (quesar_xdet, spec; quesar_pcd_pair, spec)

The first floorplan gave every row a routing channel above and below, and ran every net that reached two channels on a Metal4 spine at the right edge of the block, spines 0.5 um apart. LVS and DRC were clean, but the extracted nets carried 30 fF to 80 fF each (1.01 pF of wiring in the detector, 1.07 pF in the pre-charger), against 1 fF to 10 fF of estimated wire load. Adjacent spines coupled x1 to x2 by 34 fF. The detector's delay rose from 1.6 ns to 6.6 ns at ff_hot and from 2.1 ns to 8.9 ns at tt, and crossing_offset read 14.1 mV to 25.3 mV. On the pair, VDEC ran about 0.4 V above VREF at ff_hot, and two corners lost their CHG pulses.

The floorplan was changed in three steps, each checked with the extracted netlist:

- Two rows now share the channel between them. Stubs from the row above come down on Metal4 and stubs from the row below go up on Metal2, so a net between neighbouring rows needs one track and no spine (1.07 pF to 0.82 pF in the pre-charger).
- Spines are Metal5 lines over the rows, each placed near the middle of its own stubs, at least 1 um from the next spine, and clear of the Metal4 stubs where it lands and of the capacitors' Metal5 (0.82 pF to 0.59 pF).
- The detector's output node, threshold and sense inverters and the CHG pull-downs were brought into two rows, with the inputs of both in the channel between them (0.63 pF to 0.46 pF).

The delay at ff_hot fell to 3.7 ns. A schematic run with the extracted capacitance added to the detector's nodes showed that most of what remains comes from the sense chain (sn, i1, set, CHG, about 20 fF each now), and that tripling the inverters MI1 and MI2 and XMCHGN3 moves the offset at ff_hot from 12.3 mV to 11.9 mV only. The result is in the layout note.

## Pair spines on the wrong metal (quesar_pcd_pair, LVS)

When the spines moved to Metal5, the pair cell still joined the blocks' port spines with Metal4 and Via3, so every port of the detector was open (88 nets in the layout, 72 in the schematic). The pair now runs Metal5 up from each port and drops to its Metal3 track through a via stack.

## Spines without room (quesar_precharge, DRC and LVS)

With 1.5 um between spines, the search for a place found none for CHG within 50 um and kept its last candidate, 0.16 um from BRDY, which shorted the two ports. The search now runs further, raises an error when it finds no place, and spines keep 1 um apart.

## Detector latch at power-up (quesar_pcd_pair, spec)

On the extracted pair at tt and ff_hot, VDEC stood 0.2 V to 0.4 V above VREF in every measured frame, PCD rose at once and no frame had a CHG pulse. The pcd deck raises DETEN 50 ps into the run, before VDD has ramped, and the detector's off latch came up set, so en stayed low and the source ran on through the first frame. On the schematic the latch happened to come up clear. The logic holds DETEN low through reset, which clears the latch, so pcd_pair now keeps DETEN low until cycle 31 of the first frame. The main pcd deck still has the early DETEN.

## Operating point of the crossing bench (quesar_xdet, spec)

At ss_cold the operating point of xdet_crossing failed on the extracted detector, ngspice fell back to a transient operating point and lost the initial VDEC of 0.77 V, so VDEC started near 0 V and never crossed VREF. The deck now gives nodesets for the detector's idle state (DETEN and ARM low), and the operating point converges at every corner.

## Start-up fault no longer reached the simulated netlist

The planted start-up fault patched the pre-charger's schematic only. Once the main configuration
simulated the drawn pre-charger, the patched schematic no longer reached any bench, and the fault
would have gone uncaught. The patch now wires the injector's gate to VSS in the schematic and in
the layout script alike (LVS still matches), and the fault entry rebuilds the layout. In a design
run the startup bench at ss_cold then read 13.6 us against the 10 us row, and CI caught it.
