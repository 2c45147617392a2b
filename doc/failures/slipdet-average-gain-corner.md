# Averaging slip detector's threshold rose at ss and at a low common mode

The first averaging slip detector sets its threshold as a shift of the averages by a ladder fraction of vdd, applied after a degenerated preamplifier (8-fin pmos pair, 10 uA a side, 20 kOhm between the sources, 22 kOhm loads). The threshold at sp and sn is the shift divided by the preamplifier's gain, and that gain was 1.50 at tt and 1.28 at ss (the averages' final value after a 60 mV step, slipdet bench). The gain also falls at a common mode of 0.15 V, where the pair's sources sit low, and rises at 0.35 V.

| figure (slipdet bench, schematic) | tt | ss |
| --- | --- | --- |
| threshold_mv, positive and negative, offset 0 | 141.2 / 141.2 | 183.4 / 183.4 |
| threshold about +60 mV, positive and negative | 155.9 / 141.8 | 209.8 / 172.3 |
| threshold about -60 mV, positive and negative | 141.8 / 155.9 | 172.3 / 209.8 |
| threshold_lowcm_mv (0.15 V) | 155.9 | 244.9 |
| threshold_highcm_mv (0.35 V) | 116.0 | 125.4 |

At ss the threshold is 0.68 of the 0.27 V held peak, above the 0.6 that a slip needs, and 0.91 of it at a common mode of 0.15 V. The design is not kept. A shift that follows the gain, for example a replica of the preamplifier driven by a ladder difference, or a gain set by a ratio of resistors, is the next step.
