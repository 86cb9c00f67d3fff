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

## Failures met in the redraw of 2026-12-25 (commits 9845a83 to 141ef02, not in the present tree)

The tree went back to the previous layouts after the redraw failed CI (CI failures note). The faults met on the way, and the fixes made in those commits, stay here for the next attempt.

### Stretch rows alone (quesar_cdac, spec)

The first configuration of the capacitor DAC held only a stretch row, the top plate's parasitic against the array, because no budget holds that figure for the DAC alone. signoff refused it (no binding row is measured by a bench). The configuration now binds the MSB's weight on the extracted array and prints the parasitic and the whole top-plate capacitance as stretch rows.

### Narrow middle diffusion (quesar_cdac, DRC)

The series pull-downs of the plate drivers share a middle diffusion with no bar. At 0.3 um and 0.5 um its contact strip carried 0.04 um2 to 0.07 um2 of Metal1, under the 0.09 um2 of M1.d (16 markers). The strip now runs down from the active towards the bars, 0.58 um long or more.

### Free sites without a plate (quesar_cdac, extraction)

The fourteen free sites at the ends of the three middle columns first had no Metal5. The plates beside them then coupled to the top-plate sheet across the open site, and the B4 and B2 units there carried 0.31 fF and 0.29 fF to TOP against 0.22 fF for every other unit, so PB4 was 0.6 fF (0.3 Cu) heavier than PA4. Every free site now has a plate on VSS with a via to the shield, and every element carries the same coupling per unit.

### Shield under the whole plate (quesar_cdac, extraction)

The first shield was a Metal4 sheet under the whole array with a hole at each drop, and the two nets of a column took neighbouring track slots. Each MSB half then had 78 fF to VSS and 79 fF to the other half, against 3.2 fF of estimated wire load, and the reservoir supplies that charge at every reset. The shield is now a mesh of 0.21 um strips under the gaps between plates, the drops sit under the middle of the plates, the two nets of a column take the inner track slots 1.23 um apart, and the bus keeps the A lines apart from the B lines. PA7 now carries 53 fF to VSS and 36 fF to PB7. Removing the mesh altogether would save about 27 fF more on PA7, but the top plate would then see the tracks through the gaps.

### Outer plates outside the sheet (quesar_cdac, spec)

The top-plate sheet first ended at the outer edge of the outer MIMs, so the outer 0.6 um of each outer plate had no TopMetal1 over it. The MSB columns lie at the array's edge, and their units lost about 0.01 fF each of coupling to TOP, so the MSB weight read -0.18 % on the extracted array (tt). The sheet now reaches half a gap past the outer plates, as over every inner gap, and the dummy ring moved out to keep 1.64 um of TopMetal1 spacing: -0.04 % at tt. The sheet's wider edge added 0.4 % of the array to the top plate's parasitic.

### PMOS implant and gate-rail notches (quesar_auxdac, DRC)

The first auxiliary array gave 104 markers of pSD.i and 104 of M1.b. Each PMOS had its pSD drawn 0.18 um beyond the active on every side, but the kit wants 0.30 um of pSD beyond the gate, and a gate ends at the active's edge across its width. The metal 1 pad of each gate's via to its metal 2 rail stood 0.09 um to 0.11 um above the gate strap, which leaves a notch under the 0.18 um of M1.b. The pSD now reaches 0.30 um beyond the active across the gates, and the gate rails moved up so that every pad is 0.25 um clear of its strap.

### Stretch row alone (quesar_auxdac, spec)

The configuration first held one stretch row, the worst deviation of the extracted couplings from the cell's headings, because no budget of the architecture bounds an aux weight. signoff then ended the spec check with an error, since no binding row was measured. The bench now also prints the slowest settling of the 26 plate steps to a quarter LSB, held to the 12 ns that the conversion frame gives the DAC, and the deviation stays a stretch row.

### Charge on the held top plate read short (quesar_auxdac, bench)

The coupling deck first integrated the current of the source that holds TOP with `meas ... integ`. With gear integration and 0.1 ns control edges the A halves read about 10 % low on the schematic, and with 1 ns edges the B halves read about 5 % low, while trap integration at a 10 ps step agreed with C x dV of the top cap within 0.1 %. The measure integrates the sampled current afterwards, which does not follow the simulator's own integration of the capacitor charge over a fast edge. The deck now mirrors each held source's current into 1 fF and reads the charge as that node's voltage, with 1 ns edges. On the schematic the A and B halves of every value then agree within 0.003 Cu at tt, and each agrees with its heading within 0.0023 Cu.

### Middle nodes loaded by the shield (quesar_auxdac, spec)

The first floorplan put a Metal4 shield on VSS under the whole capacitor array and spaced every group's series pair at the column of the largest shunt. Each middle node then carried 5.4 fF to 5.8 fF of wiring against the schematic's 0.2 fF, 2.7 fF to 3.9 fF of it to VSS, and value 3 (the smallest shunt) coupled 0.354 Cu against 0.403 Cu at tt. The shield now lies only under the spine and the top caps' TopMetal1, where it keeps TOP off the metal 3 lines, and each series pair follows its own shunt, so the middle node's TopMetal1 is as short as the shunt allows. The middle nodes fell to 3.5 fF to 4.5 fF and the worst deviation at tt from 0.051 Cu to 0.032 Cu.

### Extracted couplings above the headings (quesar_auxdac, spec, open)

Every value except value 3 couples 0.013 Cu to 0.034 Cu more than its heading on the extracted array (tt, ss_cold and ff_hot), and value 3 0.004 Cu to 0.007 Cu less, while the schematic stays within 0.008 Cu. Most of it is 0.38 fF to 0.49 fF between TOP and each middle node. TopMetal1 must be 1.64 um wide (TM1.a), so the top cap's TopMetal1 overhangs its 1.14 um MIM and crosses the 0.6 um Metal5 margin (MIM.c) on its way to the spine, which adds about 18 % to the top cap. A further 0.33 fF between the middle node and its own plate and 0.62 fF to each neighbouring middle node raise it a little more, and about 2.5 fF to VSS and VDEC take part of it back. The shunts are the schematic's and were not resized. tools/aux_weights.py sizes them against a wire load to VSS only, so the couplings can be met only once the shunts are chosen with these couplings included.

### Short rails below the minimum area (quesar_precharge, DRC)

In the pre-charger's own floorplan each row has a metal 2 rail for every net that its devices take out, and a rail whose net meets only one or two stripes came out shorter than the kit's minimum Metal2 area. The rails are now at least 0.76 um long, stretched on the grid.

### Gate stub beside the start-up rail (quesar_precharge, DRC)

The riser of pg first stood 0.25 um closer to the su rail of the mirror row, and the gate stub of MNI on metal 2 came within the Metal2 spacing of su. The riser moved 250 nm, and the floorplan's own spacing check now runs on every metal before the cell is written.

### Reservoir terminal beside a spine (quesar_pcd_pair, DRC)

Once both blocks had their own floorplans, the pair's reservoir kept its place while the blocks shrank, and its VSS terminal dropped to its track 0.10 um from the metal 4 pad of a detector port's via stack (one M4.b marker). Where the terminals fall depended on the blocks' widths. The pair now slides the reservoir right in 0.5 um steps until every terminal is 1 um clear of every block spine.

### Detector latches flipped in long-step decks (quesar_pcd_pair, spec)

With the redrawn detector the pcd_pair bench lost its crossings at tt and ff_hot: in the first two measured frames CHG fell 1 mV to 5 mV before VDEC reached VREF, and in the third at ff_hot CHG never fell and VDEC ran to VDD. Saving the latch nodes showed why. The decks allow steps of up to 4 ns since a cost cut, and the step before the event was 3.0 ns long (4115.3 ns to 4118.3 ns at ff_hot), across the whole decision: with steps of at most 0.5 ns VDEC crosses VREF at 4116.4 ns and CHG falls 1.4 ns later. The next step, of 320 ps, found the done and off latches flipped while set had never risen. The old detector, with 3.4 ns from crossing to CHG at ff_hot, did not show it in the same decks. A first mend put a bench-only source with a corner every 1 ns over 120 ns from each rise of ARM into those decks. It held the figures, but each corner restarts the integration with a short step, and in the clean-clone CI run of 2026-12-25 (stopped at 40 minutes) the whole-ADC runs took 956 s to 1014 s of CPU against 424 s before, and the clocked block frames 398 s to 439 s against about 141 s. Every deck that runs the detector (the pcd decks, the whole-ADC decks and the clocked front-end decks) now takes steps of at most 1 ns throughout, the limit those decks had before the cost cut, while the memory decks keep 4 ns. The pair at tt and ff_hot (`signoff sim`) then gave the figures of the run with 0.5 ns steps throughout within 15 uV and 0.01 ns, in 317 s and 291 s of CPU.

### Output tracks beside the regeneration tracks (quesar_comp, systematic offset)

The first drawing of the comparator ran the cross-coupling tracks of y1 and y2 and of OUTN and OUTP straight across the channel between the latch rows, each twin on its own track. OUTN lay next to y2 over the whole width, so the extracted netlist had 1.06 fF from OUTN to y2 against 0.27 fF from OUTP to y1, and the trip point at tt without mismatch moved from -0.01 mV (schematic) to -1.12 mV. A design run that averaged every twin coupling except those two gave -1.22 mV, and one with every coupling averaged gave -0.01 mV. Each twin pair now takes two tracks and swaps them at the axis (side 1 crosses on Metal4, side 2 on Metal2), so both nets see the same neighbours over the same length. The pair's tail bar also moved between the x1 and x2 bars. The trip point without mismatch is now +0.13 mV, and what is left comes mostly from the input gate bars, which lie at two levels under the ABBA pair.

### PCD with VDEC just under VREF after reset (reset_vdec, main configuration)

With the redrawn detector reset_vdec failed its own check at ff_hot (`signoff sim`, 2026-12-25): PCD was high while VDEC stood below the reference source. In the second frame after reset VDEC already stood 4.3 mV above VREF, so the detector ended the charge 0.4 ns after ARM, and the switch's channel charge, drawn as it turned on and off, dipped VDEC to 1.5 mV under VREF just as PCD rose; in the first frame VDEC settled 1.7 mV under VREF once the switch opened. The old detector, 2 ns slower at ff_hot, left more overshoot and hid both. The check asked for PCD never to be high with VDEC under VREF at all, which no detector with the negative offset that the specification accepts as a gain error can keep. It now fails where VDEC is more than 3 mV, the specification's untrimmed offset sigma, under VREF while PCD is high, and the bench prints the deepest such point (1.71 mV at ff_hot).

### vdec crossing measured against the wrong reference (vdec, main configuration)

With the redrawn detector one of the 30 vdec samples at tt (sample 29, offset -3.65 mV) stopped the bench: VDEC peaked 0.2 mV above VREF as sampled at ARM's edge, so the deck measured the crossing, but VREF itself had moved with the detector's kick and VDEC never reached it. The deck now measures the crossing only where VDEC - VREF itself rises above zero (commit ef10d2e); the sample then printed its offset of -3.65 mV.
