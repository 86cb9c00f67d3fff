# Logic failures

## Buffers between flops and DAC outputs
The first synthesised netlist drove dx[7] and dx[6] through sg13g2_buf_1 cells, because the RTL named the two flops again as b1 and b2 and `insbuf` split the alias from the port. A control behind a buffer is no longer the Q of its own flop. The aliases were removed, and spice_netlist.py now refuses a netlist in which any DAC, aux or tracking control is not driven by a flop output.

## Instance name that is a keyword
Yosys-slang stopped with "expected a declaration name" on the kit-cell instances of the clock gate and the set flop, which were named `cell`, a SystemVerilog keyword (configurations). Icarus accepts the name, so only synthesis showed it. The instances are now `gate_cell` and `flop_cell`.

## Testbench stimulus drawn once
The first logic_bench run reported no frame without drdy and no clipped code. The random draws were declared with an initialiser inside `always` blocks, where the variable is static and is initialised only once, so every frame got the same scenario. The draws are now assigned after the declaration, and the coverage checks that caught it stay in the bench.

## Time step collapse in d_cosim
The d_cosim test stopped at 968.725 ns with "Timestep too small" on the clock buffer's supply when run with a 20 ps step. It did so with gear and with trapezoidal integration and with a 1 fs Verilog time unit, so neither the integrator nor the tick was the cause. It ran through once every input pin was sensed behind an sg13g2_buf_1 instead of by a bridge on the bare pin, and the wrapper now has these receivers.

## Decisions lost with a short comparator hold
The first transistor-level run of the Yosys netlist lost b1 and b5 of the first frame, because its stimulus dropped outp and outn 0.5 ns after the clock source edge. In that netlist one sg13g2_lgcp_1 drives all 33 control flops with no clock tree, so the gated clock reaches them about 0.4 ns after clk at the pin with a 1 ns ramp, and the data was gone before the flops closed. quesar_comp holds each decision in its SR latch until the next one resolves, so the stimulus now does the same. The routed netlist has a clock tree and the flow repairs hold against a 0.25 ns minimum input delay on outp and outn.

## Routed logic over its power budget
The first routed netlist drew 76.0 uW at tt in the three-frame transistor test, against 34.6 uW for the Yosys netlist and a budget of 35 uW for logic and clock. The clock tree that the flow built had 9 delay buffers at its root and 9 dummy loads to match the latency of the gated branches, all switching every cycle, and 20 flops on the free clock. The tree is now built with `-dont_use_dummy_load -no_insertion_delay` from sg13g2_buf_2, and the tracking flops sit behind a third clock gate that passes 5 edges a frame. That brought the routed logic to 48.9 uW, which is still over its budget.

## Step 6 lost after gating the tracking flops
With the third clock gate the Yosys netlist lost decision 6 in every frame at transistor level, while the zero-delay benches passed. The step select came from the cycle counter on the free clock, and the gated clock of the control flops arrives about 0.4 ns later with a slow edge, so the select moved before the flops closed. The counter and the comp_off synchroniser now run on the falling edge, which keeps every decode that a rising edge samples steady for half a cycle on either side.
