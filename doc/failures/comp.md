# Comparator failures

## Hysteresis from the output latch

The first cut drove a NAND SR latch straight from the regeneration nodes. The latch loads those nodes differently depending on the decision it holds, so a 0.35 mV input of the opposite sign to the previous decision came out wrong at tt (comp_resolve). Inverters now buffer both nodes into a NOR latch, and all 24 decisions at every corner are right.

## Noise over budget at ff_hot

With only the drain junctions on the integration nodes and a 2u/0.13u tail, the integration window was under 0.4 ns and the noise estimate was 318 uV at ff_hot (comp_noise). A current-limiting 1u/0.5u tail and an 8u input pair raised gm/ID only a little, so the integration nodes got 86 fF cap_cmim each. The estimate is now 232 uV at ff_hot, and the cost is about 3.9 uW at tt.

## Timestep too small on a clock edge

The first resolve bench stopped with "timestep too small" at a CLKC edge 484 ns into the run. A maximum step of 50 ps in the tran line cured it. The resolve times of the slots that had run before moved by about 20 ps.

## Offset sigma over its bound

comp_offset, run through `signoff sim` with 30 fixed-seed samples at tt and the clock running, gave a sigma of 3.68 mV against a 3 mV target. The ten seeds of the first cut (3.2 mV) had hidden it. The input pair has 4 um2 per device, and about 1.5 times that area would bring the sigma to 3 mV. The devices were not changed, because the DAC-driver work balances the kickback of the comparator as it stands, and the record (`make mismatch`, outside CI) stays above its target.
