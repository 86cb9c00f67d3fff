# Conversion logic (quesar_ctrl)

quesar_ctrl sequences one conversion every 32 cycles of the 32 MHz clock, drives every DAC, aux and tracking control from a flip-flop of its own, picks the compensation value for steps 2, 3 and 4, and rebuilds the 10-bit code. It is one SystemVerilog file, `rtl/quesar_ctrl.sv`. The same source runs in Icarus for the testbenches and in ngspice's d_cosim for the whole-ADC benches, and Yosys maps it to sg13g2 cells, both on its own and inside the OpenROAD flow. Either netlist can be written out as SPICE and simulated at transistor level.

## Frame

A 5-bit counter numbers the cycles 0 to 31, and every control is a flop loaded from a decode of the counter, so each changes only at a clock edge. The counter advances on the falling edge, so the decodes that a rising edge samples have been steady for half a cycle and stay so for another half. Most flops are behind clock gates that add a few hundred picoseconds to their clock, and this keeps them clear of hold races with the free clock.

| cycle | what happens |
|---|---|
| 31 | deten rises |
| 0 | trk rises and trkb falls, every DAC and aux control returns to 0, dout takes the code just converted, drdy is high for this cycle if pcd was seen in the frame just converted |
| 1 | arm rises |
| 20 | trk, arm and deten fall and trkb rises at the rising edge (the sampling instant); shr is high for the first half of the cycle |
| 20 to 30 | clkc is high in the second half of each cycle; decision k is compared in cycle 19+k and captured at the edge that starts cycle 20+k |

shr is the AND of a rising-edge flop that is high during cycle 20 and the inverse of a falling-edge flop that copies it, so neither of its edges is decoded. clkc is `~clk` gated by a flop that changes only just after a rising edge, while `~clk` is low, so it cannot glitch.

A decision is P higher when outp is 1 and outn is 0, and then the X flop of the step is set (dx, mx). N higher sets the Y flop (dy, my). With both outputs high or both low neither flop is set and the bit counts as 0. The X flops, and one more flop for b11, are the raw bits, and dout is their weighted sum less 4, clipped to 0 to 1023:

| decision | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | b10 | b11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| weight | 512 | 256 | 128 | 64 | 32 | 16 | 8 | 8 | 4 | 2 | 1 |
| flops set | dx[7] / dy[7] | dx[6] / dy[6] | dx[5] / dy[5] | dx[4] / dy[4] | dx[3] / dy[3] | dx[2] / dy[2] | dx[1] / dy[1] | dx[0] / dy[0] | mx[1] / my[1] | mx[0] / my[0] | own flop |

## Compensation

When the frame's compensation is on, one aux value is switched with each of steps 2, 3 and 4. At the b2 capture the value is j = 0 if b2 equals b1 and 1 otherwise. At the b3 capture it is j = 2 + 2·(b2 ≠ b1) + (b3 ≠ b2). At the b4 capture it is j = 6 + 4·(b2 ≠ b1) + 2·(b3 ≠ b2) + (b4 ≠ b3), except when b2, b3 and b4 each differ from the decision before, where step 4 needs no correction and no value is switched. The value switches with its step (ax[j] when the step's X flop is set, ay[j] when its Y flop is set), unless bit j of the parameter AUX_AGAINST is 1, in which case it switches against it. The default is 13'b0000110001010: values 1, 3, 7 and 8 switch against their step, as the error-and-noise model's ideal weights give (doc/blocks/dac.md). The value is set only in the RTL parameter, and an Icarus build can override it (`cosim_wrapper.py --aux-against`).

comp_off passes through a two-flop synchroniser on the falling edge and is taken at cycle 0 for the whole frame, so a frame follows the pin as it was 1.5 cycles before the frame starts. The synchroniser has no reset, so the edges around the reset release load it and the first frame already follows the pin.

## Pre-charge-done and reset

pcd is asynchronous. A flop takes it at the rising edge that starts cycle 20 and a second flop copies it one cycle later, so a metastable first stage has a whole cycle to settle. The second flop gates drdy at the next cycle 0.

rst_n clears every flop except the comp_off synchroniser at once, and is released through two flops. In reset trk, arm, deten, shr and clkc are low, trkb and dis are high, and every DAC and aux control, dout and drdy are 0. dis is high only in reset. The counter is held at 30 and reaches 31 at the falling edge after release, so the first frame starts at the third rising edge after rst_n rises. In that first frame deten rises with trk at cycle 0, because the cycle 31 before it was spent in reset. The first frame after reset publishes no drdy unless pcd was seen in its own tracking phase.

## Clock gating

Three latch-based clock gates keep most flops idle. The DAC, aux and b11 flops see only the edges that start cycles 0 and 21 to 31, dout only the edge that starts cycle 0, and the tracking controls, the shr and clkc enables, the pcd capture, frame_comp_off and drdy only the edges that start cycles 0, 1, 20, 21 and 31. These last flops are loaded from a decode of the counter that does not change between the edges they see, so gating them changes no output. Only the counter, the two synchronisers and the falling-edge shr flop run on the free clock. The gates are behavioural in simulation and sg13g2_lgcp_1 cells when `QUESAR_SG13G2_CELLS` is defined, as it is for synthesis. trkb must be high in reset and the kit has no flop that sets, so it is taken from the Q_N of an sg13g2_dfrbp_1 under the same define.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | 32 MHz clock, 32 cycles per conversion |
| rst_n | in | asynchronous reset, low active |
| comp_off | in | turns compensation off from the next frame |
| outp, outn | in | comparator decision, held by its latch until the next decision |
| pcd | in | pre-charge-done, asynchronous, high from the crossing until arm falls |
| trk, trkb | out | track and its complement, from two flops |
| arm | out | arms the crossing detector, cycles 1 to 19 |
| deten | out | biases the detector, cycles 31 to 19 |
| shr | out | top-plate share pulse, first half of cycle 20 |
| clkc | out | comparator clock, second half of cycles 20 to 30 |
| dis | out | holds the reservoir discharged, high only in reset |
| dx[7:0], dy[7:0] | out | split steps 1 to 8, bit 7 is step 1 |
| mx[1:0], my[1:0] | out | monotonic steps 9 and 10, bit 1 is step 9 |
| ax[12:0], ay[12:0] | out | aux values 0 to 12 |
| dout[9:0] | out | code of the last conversion, from cycle 0 |
| drdy | out | dout is valid, one cycle at cycle 0 |

The SPICE subcircuits have the ports in this order with the buses written MSB first (dx7 to dx0), then VDD and VSS.

## Builds

Every command is run from the project root. It exits non-zero when a compile, a simulation or the flow did not run, or when a figure it prints could not be read. The figures of logic_bench, logic_reset and logic_flow are judged by signoff's rows (logic_bench, logic_reset, flow_routed, flow_setup, flow_hold and flow_derate), so `bench`, `reset` and `flow` exit 0 once their figures are read, whatever the values. The ramp test, the gate-level runs and the ngspice tests are our own checks, and they also fail when their closing figure is not 0.

| command | what it does |
|---|---|
| `make -f logic/logic.mk ramp` | ramp test of the RTL against an ideal DAC and comparator (`logic/run_tb.py ramp --require-clean`) |
| `make -f logic/logic.mk bench` | logic_bench, prints `failures = N` |
| `make -f logic/logic.mk reset` | logic_reset, prints `unknown_outputs = N` |
| `make -f logic/logic.mk synth` | Yosys to sg13g2 cells: build/logic/quesar_ctrl.v and quesar_ctrl.spice |
| `make -f logic/logic.mk gl` | logic_bench and logic_reset on the synthesised netlist with the kit's Verilog models |
| `make -f logic/logic.mk cells_test` | three frames of the synthesised netlist at transistor level (bench ctrl_cells) |
| `make -f logic/logic.mk cosim` | build/logic/quesar_ctrl_cosim.spice, the RTL in d_cosim |
| `make -f logic/logic.mk cosim_test` | three frames of the d_cosim wrapper (bench ctrl_cosim) |
| `make -f logic/logic.mk decks` | rewrites benches/logic from the scenario in `logic/frames.py` |
| `make -f logic/logic.mk flow` | logic_flow, the kit's stock OpenROAD flow |
| `make -f logic/logic.mk routed` | build/logic/quesar_ctrl_routed.spice from the flow's netlist, with each net's extracted capacitance |
| `make -f logic/logic.mk routed_gl` | logic_bench and logic_reset on the routed netlist |
| `make -f logic/logic.mk routed_test` | three frames of the routed netlist at transistor level (bench ctrl_routed) |

`logic/run_tb.py` reads the closing figure (`failures = N` or `unknown_outputs = N`) from the last line of the testbench's output. A log in which that line is missing, appears twice or is not the last line fails, as does a testbench that stops with an error.

logic_bench (`logic/run_tb.py bench`) checks the design against a reference model of the frame written apart from the RTL. It runs 2000 frames with random decisions (P, N, both and neither), comp_off toggled at random times, pcd early, late or absent, and a reset at a random point every 25 to 40 frames. Every output is compared with the model in each half cycle, every output change must fall on the clock edge that the table gives, each control may rise and fall at most once in a frame, clkc must pulse 11 times and shr once, and the three gated clocks must tick 12, 1 and 5 times a frame at the right cycles. A second instance with AUX_AGAINST = 13'b1111001110101, the complement, covers the other direction of every aux value. The bench also counts its own coverage (each aux value in both directions, the step-4 pattern with no value, compensation off, drdy with and without pcd, both kinds of first frame, clipping at both ends) and fails where a bin is empty.

The d_cosim wrapper senses each input behind an sg13g2_buf_1, converts at VDD/2 in an adc_bridge, runs the RTL compiled by Icarus with a 1 ps time unit, and drives the complement of each output through a dac_bridge (50 ps edges) into an sg13g2_inv_1, which stands for a flop's output stage. The adc_bridge and d_cosim delays are 10 ps each, where XSPICE would otherwise add 1 ns to each.

The ngspice tests (`logic/spice_test.py`) run through `signoff sim` as the benches ctrl_cells, ctrl_cosim and ctrl_routed, which no row reads, so each run gets the corner's models, supply and the project's SPICE options from signoff. Their decks in benches/logic are written by `make -f logic/logic.mk decks` from the scenario in `logic/frames.py`, and the unit tests fail when a committed deck differs from what the scenario gives. The script then reads the waveforms that the deck writes (waves.txt in build/signoff/ctrl_KIND_CORNER/spec/ctrl_KIND/CORNER) and checks them against the reference model of `logic/frames.py`. The supply that the checks use is the one the deck prints, and the CPU time includes signoff's own start.

The SPICE netlist writer (`logic/spice_netlist.py`) refuses a netlist in which a DAC, aux or tracking control is not a flop output (buffers aside), or in which a DAC, aux or dout flop is not behind its clock gate.

## Flow

`logic/flow/run.sh` runs the kit's stock OpenROAD flow on `logic/flow/config.mk` in build/logic/flow and prints its figures with `logic/flow/figures.py`. That script fails if a report or metric is missing or cannot be parsed, or if the final report did not load both Liberty corners, and otherwise exits 0. The derate it prints is the smallest margin over every early and late, cell and net, clock and data derate of the final SDC, and a delay that no derate covers (early without late, or cell delay without net delay) fails. The die is 160 um square with a 120 um core, because the power ring needs a core of 100 um or more. The flow synthesises the RTL itself through yosys-slang with `QUESAR_SG13G2_CELLS`, so its netlist has the same three sg13g2_lgcp_1 gates and the Q_N flop. Both Liberty corners are loaded and repaired, and the clock tree is built from sg13g2_buf_2 without dummy loads or insertion delay. The constraints in `logic/flow/constraint.sdc` are:

| path | constraint |
|---|---|
| clk | 31.25 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| every cell and net | derate 0.95 early, 1.05 late |
| outp, outn | input delay 27.625 ns max (12 ns after the falling edge), 0.25 ns min |
| rst_n, comp_off, pcd | 5 ns max from the pin, no hold check (each enters a synchroniser) |
| DAC, aux and tracking controls, shr, clkc, dis | 3 ns max from the clock edge, clock tree included |
| dout, drdy | output delay 10 ns max, 0 ns min |
| inputs and outputs | driven by sg13g2_buf_4, loaded with 10 fF |

## Results

Every figure below is from one run of the command named, on this machine, at tt unless the corner is given. The transistor tests drive the clock through an sg13g2_buf_4 on a supply of its own, load every output with 10 fF, and hold each comparator decision until the next one as quesar_comp's latch does. Logic power is the logic supply averaged over the second frame, so it leaves out the clock pin's own load, which the clock buffer charges.

| check | netlist | figure | run |
|---|---|---|---|
| ramp, 16448 held inputs at 1/16 LSB | RTL | 0 wrong codes, monotonic, no missing code, largest \|DNL\| 0.000 LSB | `make -f logic/logic.mk ramp` |
| logic_bench, 2000 frames and 61 resets | RTL | failures = 0 | `make -f logic/logic.mk bench` |
| logic_reset | RTL | unknown_outputs = 0 | `make -f logic/logic.mk reset` |
| logic_bench and logic_reset | Yosys netlist, kit Verilog models | failures = 0, unknown_outputs = 0 | `make -f logic/logic.mk gl` |
| synthesis | Yosys netlist | 316 cells, 77 flops, 3 clock gates, 6011 um2 (with step 4 compensated; 260 cells, 63 flops and 4921 um2 before) | `make -f logic/logic.mk synth`, 2026-12-24 |
| three frames, levels and one clean transition per control | Yosys netlist, transistors | 0 failures, 1207 s of CPU per simulated us, logic 31.9 uW | `make -f logic/logic.mk cells_test` |
| the same | d_cosim wrapper | 0 failures at tt, ss_cold and ff_hot, 37.6, 26.0 and 28.3 s of CPU per simulated us | `make -f logic/logic.mk cosim_test` (CORNER=...) |
| the same with a 20 ps step | d_cosim wrapper, earlier form | 0 failures, 130 s of CPU per simulated us | an earlier `logic/spice_test.py cosim --step 20p` |
| logic_bench and logic_reset | routed netlist, kit Verilog models | failures = 0, unknown_outputs = 0 | `make -f logic/logic.mk routed_gl` |
| logic_flow | routed, placement density 0.60 | route_violations = 0, setup_slack_ns = 1.354, hold_slack_ns = 0.116, derate_pct = 5 | bench logic_flow, clean-clone CI run of 2026-12-25, 09:22 UTC (1.33 and 0.103 ns at density 0.75, run of 2026-12-24, 23:49 UTC) |
| power | routed netlist with wire capacitance, transistors, one frame | logic 56.39 uW at tt (55.16 uW at density 0.75) | bench power, the same CI runs |
| three frames | routed netlist with wire capacitance, transistors | 0 failures, 617 s of CPU per simulated us, logic 48.9 uW | an earlier `make -f logic/logic.mk routed_test` |

The ngspice tests now run through `signoff sim` with the project's SPICE options, among them reltol = 1e-4. The two rows marked earlier come from the former runner at ngspice's default reltol of 1e-3, which cost about a quarter of the CPU (314 s per simulated us for the Yosys netlist, 8 to 10 s for the wrapper), and have not been repeated. The `--step` option is gone because the decks are now fixed files. The 20 ps run used the wrapper with an sg13g2_buf_1 on each output and an earlier RTL, from before the tracking gate and the falling-edge counter. It has not been repeated with the inverters. The slack figures are the worst over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, after extraction. The worst setup path is outn into a monotonic-step flop at the slow corner, the worst hold path a counter bit into an aux flop at the fast corner.

Clock to output at tt, from clk at the pin to the output at VDD/2. The routed column is from the earlier routed_test run.

| output | Yosys netlist | routed netlist | d_cosim wrapper |
|---|---|---|---|
| trk (cycle 0) | 431 ps | 761 ps | 102 ps |
| dx7 (cycle 21) | 797 ps | 926 ps | 104 ps |
| clkc falling (cycle 21) | 77 ps | 352 ps | 97 ps |
| shr rising (cycle 20) | 544 ps | 885 ps | 102 ps |

## Open points

- The routed logic draws 56.39 uW at tt in the power bench (55.16 uW at the placement density of 0.75, 48.55 uW before step 4 was compensated), above the 35 uW that the architecture gives logic and clock. The Yosys netlist, with no clock tree, no port buffers and no wire, draws 31.9 uW, so about 17 uW came from those before step 4 was compensated. We do not know the rest of the split yet. The flow's own power report assumes default activities and gives 24 uW at its slow corner, so a split needs the real activity (a VCD of the gate-level bench) or a supply of its own for the clock tree in the SPICE netlist. Not tried yet: a tree of sg13g2_buf_1 and fewer flops on the free clock. The placement density went from 0.75 to 0.60 to shorten the flow's detailed route (logic/flow/config.mk), which cost 1.23 uW.
- The Yosys netlist has no clock tree and no hold repair. One clock gate drives the 33 control flops with a 1 ns edge, and its capture of decisions works only because the counter moved to the falling edge. It also draws less power than the routed netlist, so the power bench simulates the routed netlist of the OpenROAD flow that it shares with logic_flow in a signoff run, with its clock tree, port buffers and extracted wire capacitance (56.39 uW of logic at tt, clean-clone CI run of 2026-12-25, 09:22 UTC; 55.16 uW with the placement density of 0.75 before it).
- dout takes the code from the control flops at the same edge that clears them, across two gated clocks. In the routed netlist the flow's timing covers this at both corners. In the Yosys netlist it holds only because the dout gate drives 10 flops and the control gate 33, so the dout clock comes first.
- At transistor level the logic costs 1207 s of CPU per simulated microsecond as the Yosys netlist at reltol = 1e-4 (314 s at 1e-3), and the routed one cost 617 s at 1e-3. Both are well above the 40 to 120 s that the design review expected for the whole ADC. The d_cosim wrapper costs 26 to 38 s per microsecond at 1e-4, almost all of it in its 56 kit cells.
- The decisions are timed in the flow from a 0.25 ns minimum input delay after the rising edge. quesar_comp's latch holds a decision for half a cycle, so this is a margin the comparator gives, not one it needs.
- There are 63 flops, ten more than the first estimate. Besides the 33 control flops, the 10 dout flops and drdy, they are the counter, the two synchronisers, the two pcd flops, frame_comp_off, the four tracking controls, the shr pair and the clkc enable.
- In the routed netlist every output has a port buffer (sg13g2_buf_1) after its flop. It decodes nothing, and the netlist writer accepts buffers between a control and its flop.
- Not run: the transistor tests of the Yosys and routed netlists at ss_cold and ff_hot, the routed test through `signoff sim`, the flow's KLayout DRC and LVS, and a formal equivalence check between the RTL and the routed netlist. The routed netlist was checked by the gate-level benches and by the three-frame transistor test only.
