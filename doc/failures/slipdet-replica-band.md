# Replica-shifted slip threshold missed the band at tt, ss and ff

The second averaging slip detector takes its shift from a replica of the preamplifier. The replica has the same 8-fin pair, 10 uA tails, 14 kOhm degeneration and 15 kOhm loads, and its inputs sit 0.215 V apart about 0.13 V on a ladder. The comparators see rp - rn against the preamplifier's output less its average, so the threshold at sp - sn stays near the ladder difference whatever the preamplifier's gain. The loads were cut from 22 to 15 kOhm so that the outputs sit near 0.15 V and the pair stays saturated at a common mode of 0.15 V.

The gain no longer moves the threshold, but the ladder is a ratio of vdd, which changes by 5% over the corners while the smallest held peak falls from 0.37 V at tt to 0.27 V at ss. The slipdet bench (schematic) gives the following, as a share of a held peak of 0.37 V at tt and ff and 0.27 V at ss. The ss and ff runs lacked the wire loads on the preamplifiers' tail and source nodes, and adding them left every tt figure unchanged.

| threshold (slipdet bench) | tt | ss | ff |
| --- | --- | --- | --- |
| offset 0, cm 0.2 V | 164.6 mV, 0.44 | 148.2 mV, 0.55 | 167.0 mV, 0.45 |
| beyond a 60 mV offset | 181.6 mV, 0.49 | 165.2 mV, 0.61 | 214.5 mV, 0.58 |
| back across a 60 mV offset | 160.5 mV, 0.43 | 144.1 mV, 0.53 | 162.9 mV, 0.44 |
| cm 0.15 V | 167.6 mV, 0.45 | 165.2 mV, 0.61 | 167.6 mV, 0.45 |
| cm 0.35 V | 160.5 mV, 0.43 | 137.1 mV, 0.51 | 169.9 mV, 0.46 |

The lowest tt figure needs the ladder 4% higher to reach 0.45, and the highest ss figure needs it 2% lower to stay at 0.6, so no ladder setting meets both. Against a 0.40 V peak at tt and ff the shortfall is 12%. Lowering the replica's input common mode from 0.13 to 0.12 V, towards where DC runs put the gain lower at ss than at tt, left the ratio of the ss threshold to the tt threshold at 0.95 in a lean copy of the bench. The next step is a shift that follows the sampler's swing rather than vdd, and a preamplifier whose gain at ss holds at a common mode of 0.15 V.
