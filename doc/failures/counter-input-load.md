# Counter missed every edge at ss with the ring node loaded directly

The first counter passed the ring node through a transmission-gate select straight into the enable latch and the gating NAND, four gates and a gate's diffusion on the ring node. In the bench at ss, the ring-like source (a 1-fin inverter into 1 fF, driven at 12 GHz) then swung only 0.07 to 0.45 V, the gated clock reached 0.27 V at its lowest, and the counter counted nothing (ring_count = 0, count_error = 384). At 8 GHz the same source swung 0.05 to 0.55 V and counted. The ring reaches only about 7 GHz at ss, but the load would slow and shrink the real ring node in the same way.

Each input now enters through a 1-fin inverter, so the ring node and posc each see two gates, the same load that div2's input presents. The select, latch and gate run on the restored swing. With this, the bench counts at up to 11 GHz at ss and at 16 GHz or more at tt and ff. The price is the input inverter and select node toggling while the gate is low, which raised the gated-off power at 7 GHz from 0.14 uW to 2.7 uW, still under the 10 uW budget.
