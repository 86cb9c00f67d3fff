Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, and a second
reading of the plan added four more cases (R1 to R4). Each finding below gives the failing
case, its severity, what we changed, and the test or run that now covers it. Where a run is
named, its figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - Split halves 64 to 2, 2 Cu did not match the weights 512 to 16, 8, 8, 4, 2, 1 and the
       offset of 4, so 0 V read 507 and the transfer was non-monotonic.
     - blocking
     - Halves 64, 32, 16, 8, 4, 2, 1, 1 Cu with monotonic 1 Cu and Cu/2. One decision table
       (``model/quesar/table.py``, repeated in the logic's block note) sets the DAC cell's
       elements, the RTL's steps and weights, and the model.
     - RTL ramp test against an ideal DAC (``make check``); ``sweep`` at tt.
   * - F2
     - A 0.4 mA source overshoots VREF by 57 to 84 mV, above the smallest droop, so the next
       frame skips its recharge and the gain moves from frame to frame.
     - blocking
     - Output source of about 25 uA at tt (40 uA overshot by 15.7 mV at ff, 1.08 V), sized at ff and 1.08 V. Overshoot plus three sigma of
       offset is held under 15 mV at every corner.
     - ``pcd`` deck (three frames of the largest droop, one CHG pulse each, VDEC at each
       sampling instant); ``vdec`` deck.
   * - F3
     - With TRK high in reset the boost capacitors never charge, ARM's only edge came while
       the bias was off, and DRDY could publish a power-up code.
     - serious
     - In reset TRK, ARM, DETEN and PCD are low and every DAC control is 0. CHG needs BRDY.
       DRDY marks a frame only if PCD rose in its own tracking phase.
     - ``dc_codes`` starts from all nodes at 0 V with VDD ramped and compares the first
       published code with the model at every corner; ``logic_reset``; ``logic_bench``.
   * - F4
     - VDEC floats about 590 ns from PCD to sampling, and 38 nA of leakage moves it 2.4 mV.
     - serious
     - Net leakage on VDEC at most 15 nA at ff_hot. The model takes VDEC at the sampling
       instant from the reservoir's block simulation at the same corner.
     - ``pcd`` and ``vdec`` run to the sampling instant; ``dc_codes`` at ff_hot.
   * - F5
     - The error budget sat exactly at 55 dB, CDEC was only 17.5 CT, and unit mismatch was
       missing.
     - serious
     - CDEC 12 pF; the budget is 723 uV with the quantization taken at the worst corner's
       gain.
     - The ``model`` bench prints every error term in uV rms at every corner beside SNDR and
       SFDR (comparator and detector noise as estimates from ``.noise``), with capacitor
       mismatch drawn from the kit's model with a fixed seed.
   * - F6
     - DAC controls decoded after the flops could pulse the wrong half.
     - serious
     - Every DAC and aux control is the output of its own flip-flop.
     - ``power`` prints ``control_max_rises`` (project row: at most one rise per control per
       frame) with the logic at transistor level.
   * - F7
     - Ungated flops and an always-on detector OTA cost about 114 uW.
     - serious
     - Control flops clocked only in cycles 0 and 20 to 30, DOUT only at cycle 0; the OTA is
       biased only while DETEN.
     - ``power`` prints the logic's supply apart.
   * - F8
     - The whole ADC with its logic at transistor level costs 40 to 120 s per simulated us.
     - serious
     - RTL in d_cosim for ``dc_codes`` and ``sweep``, one input per ngspice run; transistor
       logic only in the power deck.
     - CPU times in ``doc/simulation_time.md``; ``.ci/run`` prints its wall time.
   * - R1
     - With CT near 0.6 pF the first step is about 0.37 V rather than 0.4 V, so the DAC's full
       scale is about 1.47 V and the end inputs of ``dc_codes`` clip in circuit and model alike.
     - serious
     - A share capacitor (``quesar_share``, 90 fF a side, precharged to VDD) is connected to
       each top plate for half a cycle after sampling and released before the first step. It
       scales the held input by about 0.87, so the full scale is about 1.65 V.
     - ``dc_codes`` prints ``clipped`` (project row: no end input may read 0 or 1023).
   * - R2
     - The plan did not say which aux line serves which b1 b2 b3 case, so a swapped pair
       moves a code by about one LSB and passes every row.
     - serious
     - The aux value of each case, its polarity and its cell line are one table
       (``AUX_AGAINST`` in the RTL, value j on ``AUXAj``/``AUXBj``), which the model reads.
     - ``sweep`` at tt converts an input in each of the eight cases with the RTL driving the
       transistor arrays. It prints steps 2 and 3 and each aux value's correction beside the
       model's, and the project rows aux_cases (all eight converted) and aux_steps (largest step
       difference, at most 0.5 LSB) hold them.
   * - R3
     - The pre-charge-done row is judged on schematics, while extraction of the pre-charger and
       detector together could make it late.
     - serious
     - Both drawn blocks go under one top cell with the reservoir, in a configuration of kind
       analog, and the main configuration simulates both blocks extracted.
     - ``pcd_pair`` on the extracted pair at every corner (``signoff/quesar_pcd_pair.toml``);
       ``pcd``, ``vdec`` and the whole-ADC benches on the extracted blocks.
   * - R4
     - A long reset at ff_hot let source leakage lift VDEC above VREF, so the first frame
       after reset raised PCD without charging.
     - serious
     - ``quesar_precharge`` has a reset port (``RST``, driven by the logic's ``dis``) that keeps
       the discharge switch on for the whole reset; ``quesar_xdet`` has its ``BRDY`` port.
     - Block deck with VDEC preset to 1.25 V and reset asserted on a running pre-charger.

Review of the first cut
-----------------------

The first cut was reviewed after it landed, with short block runs, a step-by-step comparison of a
whole-ADC run against the model, and a CI run on a clean clone. Its findings C1 to C12 and what
we did about each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - The comparator's trip point followed the DAC state (about -1.1 mV at the ends of the
       range against +-0.4 mV with balanced plates), because plates on PMOS drivers to VDEC saw
       a higher resistance than plates on NMOS drivers to VSS.
     - blocking
     - Every plate driver has a two-device NMOS stack and a PMOS 2.5 times as wide as one of
       them, which balances the two rails at tt. The trip point that remains is measured in a
       clocked block at the end and mid-scale states at each corner and taken into the model.
     - The model's characterisation in ``dc_codes`` and ``sweep`` prints the trip points;
       ``driver_ron`` gives the rail resistances.
   * - C2
     - The plate drivers drew charge from VDEC beyond their plates, and the model averaged the
       bottom-plate wiring.
     - serious
     - A driver block integrates the charge that each driver size draws from VDEC on each
       transition, beyond its plate and wiring, at the corner; the model subtracts it from the
       reservoir at every step and at the reset. Bottom-plate wiring is taken per plate.
     - ``dc_codes`` (printed driver charges); unit tests of the charge bookkeeping.
   * - C3
     - The model's front end was characterised with the comparator held in reset and an ideal
       VDEC.
     - serious
     - The front end is characterised in frames clocked as in the ADC, with its real reservoir,
       pre-charger and detector, one VREF resistor per copy. The first step turned out 0.25 %
       smaller at the ends than at mid-scale, and it shrinks nearly in proportion to the held
       input: the share switches open after the held input is read and leave a charge that
       follows it. The model carries a top-plate load that grows with the square of the
       plate's distance from its common mode and that relative change of the held input, both
       fitted to three clocked frames (mid-scale, 0.4 V and 0.784 V) at each corner.
     - ``dc_codes`` prints the fitted load, and the largest residue difference before a decision.
   * - C4
     - VDEC leaked 32.5 nA at ff_hot through the idle A-plate pull-downs.
     - serious
     - The stacked pull-downs of the drivers bring it to 9.2 nA.
     - ``leakage`` with the arrays, project row ``vdec_leakage`` (15 nA at ff_hot).
   * - C5
     - The detector's input pair went into triode at ff, 1.08 V, 105 C.
     - serious
     - Smaller rppd loads keep the drop at 0.29 V there; wider pair and second-stage loads.
     - Project row ``vdec_offset_ff_low``: 30-sample sigma at ff_hot and 1.08 V.
   * - C6
     - The sampling switch's pull-down cascode saw 1.65 V on the sampling edge.
     - serious
     - A second cascode with its gate on the boost capacitor's top plate, so node k follows the
       gate; the weakly driven nodes of both cells take smaller kicks from fast edges
       (``doc/failures/bootsw.md``).
     - ``bootsw`` bench, project row ``frontend_stress``: met at tt and ss_cold, open at ff_hot
       with 1.354 V against 1.32 V after three attempts. The bench's own kit inverters reach
       1.343 V, so the row is out of reach with this bench (``signoff/pending``).
   * - C7
     - Two pre-charger devices were longer than the kit's 10 um.
     - blocking for layout
     - Series devices of 10 um.
     - ``startup`` at every corner.
   * - C8
     - Frames that DRDY did not mark were not counted.
     - serious
     - ``dc_codes`` prints ``unmarked_frames``, the frames after the first that were not
       marked; a first frame charged from empty that is not marked is written down.
     - Project row ``frames_marked`` at every corner.
   * - C9
     - The project built its own corner headers and runner, and its logic scripts judged their
       own figures.
     - serious
     - Design runs, the sizing tables and the main job go through ``signoff sim``; the logic
       scripts print their figures and exit 0 once they are read.
     - ``make demo``; ``make tables``; the logic rows in ``signoff run``.
   * - C10
     - Measurement tests missed wrong windows and edges.
     - moderate
     - New tests: per-frame currents with a known two-frame average and the TRK edge, a third
       step worst, flow-report fixtures, trip-point ramps, driver-charge bookkeeping, garbled
       inputs.
     - ``tests/``
   * - C11
     - Document figures differed from the runs they cited; departures from the specification's
       text were not written down.
     - moderate
     - The README and datasheet take their figures from the CI run they name and list the
       departures.
     - Reading the documents against that run.
   * - C12
     - CI took 4711 s on 8 cores.
     - serious
     - One whole-ADC run per corner for ``dc_codes`` with five frames, four side by side for
       the sweep, each two inputs with compensation on and off in alternate frames, the power
       split into the analog supply of a whole-ADC run and the logic supply of a logic-only run,
       and every configuration run at once with all the cores, so that the longest whole-ADC
       runs start first. The whole-ADC runs drive the logic's clock from a pulse source, which
       the RTL senses with its bridge alone: buffered clock edges had set most of their time
       steps, and the block frames and whole-ADC runs take steps of at most 4 ns
       (``doc/failures/ci.md``). The whole-ADC runs keep ngspice's truncation tolerance at 3
       rather than the 1 it sets for XSPICE circuits, and every simulation of a command bench
       takes one of as many machine-wide slots as there are cores, so that the cores are never
       oversubscribed. Times per bench are in ``doc/simulation_time.md``.
     - ``.ci/run`` prints its wall and CPU time.

Review of the built specification
---------------------------------

The built design was read and run again: a clean-clone CI run, the layout script and its
extracted netlists, the detector's crossing times at ff_hot, the sampling switch's stress
waveforms, a split-supply run of the routed logic and the model's printed terms. D1, D9 and D10
led to the fourth compensated step, which was itself reviewed (next table).

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - id
     - failing case
     - fix or reason for none
     - covered by
   * - D1
     - Model static ramp: INL sawtooth of about 2 LSB restarting at every b1 b2 b3 boundary,
       missing codes 126 and 897, SFDR 65.6 dB, about 400 uV rms of error in no printed term.
     - Step 4 is compensated in the DAC: seven more aux values chosen by b1..b4. Reconstruction
       weights by case were tried first and dropped, because rounding their fractional levels to
       ten bits cost 0.5 dB of SNDR (``doc/failures/model.md``). INL stays above 0.5 LSB and DNL
       below -0.5 LSB: steps 5 to 10 still droop by up to 1.5 % of their size, which no
       compensated step covers.
     - Project rows ``static_missing_codes``, ``static_inl`` and ``static_dnl`` on the model's
       static ramp at every corner (the last two listed in ``signoff/pending``); ``make boundary``
       (``doc/boundary_runs.md``); ``sweep`` with row ``aux4_values``.
   * - D2
     - The extracted detector overshot 13.6 mV at ff_hot against 8 mV.
     - Pre-charger output source halved; the offset is taken as printed, negative or not.
     - Row ``crossing_offset`` on ``quesar_xdet`` and on ``quesar_pcd_pair``.
   * - D3
     - The layout script packs tracks and searches metal-5 spines, a general router.
     - Waits for the issue that draws the CDAC, the aux arrays and the comparator, which rewrites
       the script as one floorplan per block.
     - Not covered yet.
   * - D4
     - Dummies tied to signal nets, load mirrors not interleaved, CHG coupling onto the start-up
       node.
     - Mended in the same redraw as D3.
     - Not covered yet.
   * - D5
     - ``frontend_stress`` judges picosecond edge peaks against the supply's ceiling, not the
       device rating.
     - The row and its limit stay; its pending reason states the peak's duration and both bounds.
       A row against the kit's rating was added (VDS 1.5 V, VGS and VGD 1.6 V, capacitors held to
       1.6 V because the kit gives cap_cmim no working voltage).
     - ``bootsw`` bench, rows ``frontend_stress`` (pending) and ``frontend_rating``.
   * - D6
     - The share capacitors' own noise was not a model term.
     - Added: the precharge kT/C of each share capacitor and the kT/C left when its switch opens,
       referred to the input through the held input's gain.
     - ``model`` bench prints it, with a known-answer test.
   * - D7
     - CI took 2162 s and 171.5 min of CPU; the power chain started 41st.
     - Every run of the main configuration starts at once, the power chain takes the first
       simulation slots, the routed logic deck runs with KLU and without its idle reset and tail,
       the charge network is solved with one inverse per state (twice as fast), the whole-ADC
       runs end one cycle after their last frame, the block frames that dc_codes, sweep and model
       write alike are simulated once, logic_flow and power share one OpenROAD flow, and the pcd
       deck ends after its last measured frame. The clean-clone run of 2026-12-24, 23:49 UTC,
       took 1448 s and 163.3 min: within the 25 minutes, 13 min over the 2.5 hours, listed in
       ``signoff/pending`` (ci_budget) with its attempts.
     - ``.ci/run`` prints its wall and CPU time (``doc/simulation_time.md``).
   * - D8
     - Logic 48.55 uW at tt, mostly clock tree and always-clocked flops (55.16 uW with step 4
       compensated, clean-clone CI run of 2026-12-24, 23:49 UTC).
     - Waits: the power row is met with margin (84.81 uW against 100 uW); per-step clock gating is
       later work.
     - ``power`` bench, logic supply apart.
   * - D9
     - The model read 127 where the circuit read 125 after a -175 mV residue: the trip table held
       its mid-scale value at negative imbalance and had no memory of the previous decision.
     - Clocked runs of the comparator on the ADC's own top-plate loads give the trip point in the
       state of N decisions and after a 172 mV lead, at each corner; the model takes both.
     - ``make boundary``: four inputs about each of codes 126 and 897 and two more case
       boundaries, circuit and model within 1 LSB; ``dc_codes`` at every corner.
   * - D10
     - The printed terms did not add up to the printed total.
     - Quantization at the circuit's own full scale, distortion from harmonics 2 to 50, the share
       capacitors' noise, and the sum in quadrature printed beside the total.
     - ``model`` bench, every corner.
   * - D11
     - The datasheet put every device within the kit's rating, and called the largest-droop
       pre-charge-done time the worst frame.
     - Both corrected; the later frame after reset at ss_cold is given.
     - ``bootsw`` note; ``dc_codes`` at ss_cold.

Review of the fourth compensated step
-------------------------------------

The fourth compensated step changed the architecture, so it was read by a reviewer who had no
part in it, working the case boundaries, the ends of the range, unresolved decisions, COMP_OFF
changing between frames and reset through the RTL, the model, the characterisation decks, the
logic references and the cells. The aux value picked for every b1..b4 pattern, its half and side
agreed everywhere, and so did the port order of every instance of the aux array.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R4-1
     - blocking
     - The leakage deck still gave the aux array twelve controls, so ``vdec_leakage`` could not
       run; two unused characterisation decks had the same fault.
     - Deck mended, unused decks removed.
     - ``leakage`` at ff_hot.
   * - R4-2
     - serious
     - Leakage into VDEC reached 13.8 nA at ff_hot and 15.2 nA at ff, 1.08 V, 105 C against the
       15 nA budget of F4.
     - Step 4 has no aux value for the pattern in which b2, b3 and b4 each differ from the
       decision before: its ideal weight is -0.012 to -0.022 Cu, about 0.03 LSB. That removes
       four attenuators and their drivers per side. Narrower and longer aux drivers were tried and
       leaked more.
     - ``leakage`` at ff_hot and at ff_hot, 1.08 V.
   * - R4-3
     - serious
     - ``static_inl`` and ``static_dnl`` had no pending entry.
     - Listed in ``signoff/pending`` with their attempts.
     - ``model`` bench at every corner.
   * - R4-4
     - serious
     - The seed study and the static ramp multiplied the model bench's conversions by thirteen;
       CI would have passed its CPU budget.
     - The charge network solves each state with one inverse for all its passes (1.9 times
       faster, same voltages to 1e-13 V), and the seed study uses records of 1024 points.
     - ``.ci/run`` wall and CPU.
   * - R4-5
     - serious
     - ``tools/aux_weights.py`` read the wire load of single-digit values only.
     - Regular expression mended; a test runs the tool on a fixture of every value.
     - ``tests/test_aux_weights.py``.
   * - R4-6
     - moderate
     - The pair deck left the new aux controls floating and carried frames older than the pcd
       deck's.
     - The new controls are driven low and the deck's frames follow ``gen_pcd.py``.
     - ``pcd_pair``.
   * - R4-7
     - moderate
     - The sweep reached only step-4 values 6, 9, 11 and 12; those switched against their step
       never ran on transistors.
     - Sweep inputs that reach every b1 b2 b3 case and every step-4 value at each capacitor
       corner, and a row counting the step-4 values.
     - ``sweep``, row ``aux4_values``.
   * - R4-8
     - moderate
     - CDEC fell to 18.3 times the top-plate capacitance against about 20.
     - Written down as a departure from the specification's text: the droop it leaves is what
       the aux DAC corrects, and the model takes CDEC from the cell.
     - README.
   * - R4-9
     - minor
     - The share noise lacked the kT/C left when the share switch opens.
     - Added, with a known-answer test.
     - ``tests/test_errors.py``.
   * - R4-10
     - minor
     - The aux array's top-plate wire load was not scaled to its new length.
     - 9 fF.
     - The fitted top-plate load.
   * - R4-11
     - minor
     - Value 13 was worth 0.03 LSB and cost area, leakage and a sign that could change between
       corners.
     - Removed (R4-2).
     - ``tools/aux_weights.py``.
   * - R4-12
     - minor
     - Stale text in the logic note, README, datasheet and comments.
     - Brought up to date.
     - Reading the documents.
