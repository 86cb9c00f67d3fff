# Comparator failures

## Hysteresis from the output latch

The first cut drove a NAND SR latch straight from the regeneration nodes. The latch loads those nodes differently depending on the decision it holds, so a 0.35 mV input of the opposite sign to the previous decision came out wrong at tt (comp_resolve). Inverters now buffer both nodes into a NOR latch, and all 24 decisions at every corner are right.

## Noise over budget at ff_hot

With only the drain junctions on the integration nodes and a 2u/0.13u tail, the integration window was under 0.4 ns and the noise estimate was 318 uV at ff_hot (comp_noise). A current-limiting 1u/0.5u tail and an 8u input pair raised gm/ID only a little, so the integration nodes got 86 fF cap_cmim each. The estimate is now 232 uV at ff_hot, and the cost is about 3.9 uW at tt.

## Timestep too small on a clock edge

The first resolve bench stopped with "timestep too small" at a CLKC edge 484 ns into the run. A maximum step of 50 ps in the tran line cured it. The resolve times of the slots that had run before moved by about 20 ps.

## Offset sigma over its bound

The input pair was sized at 8u/0.5u (4 um2 per device) for a sigma near 3 mV from a Pelgrom estimate. comp_offset, run through `signoff sim` with 30 fixed-seed samples at tt and the clock running, gave 3.68 mV against the 3 mV target. The ten seeds of the first cut (3.2 mV) had hidden it. The estimate counted only the pair. The rest of the latch, most likely the minimum-length cross-coupled devices, adds an offset of its own that a larger pair does not reduce.

We doubled the pair to 16u/0.5u (8 um2 per device) and kept the tail and the integration capacitors. The same 30 samples now give 2.97 mV (build/mismatch), which meets the target by only 0.03 mV. Comparing the two records, about 2.0 mV of the sigma does not come from the pair, so more pair area would gain little. The wider pair also resolves faster at every corner, nearly doubles the kickback and adds 0.5 uW at tt (see the block note).
