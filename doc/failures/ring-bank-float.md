# Open bank nodes drifted with junctions

The loop bench at tt on 8856a0c stopped before its ten transistor cycles, because the transistor ring ran at 5.9848 GHz after its pre-roll, 0.25% under the 6 GHz that the fitted ring held in the settling run. The inner node of every bank capacitor whose switch is open has no DC path but the switch's leakage. Without junctions that node followed the ring node through the gate and the ring did not see its level. With junctions in series, the ring's frequency follows the node's level, which the junctions pump up on every cycle and leakage pulls down over microseconds. On the lean deck at tt, band 10 at 0.33 V started with uic ran at 5.996 GHz after 2 ns, 6.019 GHz after 10 ns and 6.027 GHz after 59 ns, still rising. A run started with uic also takes no charge into the devices, so in the pre-roll these nodes fell from about 0.28 V to 0.13 V in the first time step and took nanoseconds to climb back.

Each open node now has a keeper of 100 kOhm to vdd, which sets its level in about 3.5 ns and leaves it floating at 6 GHz, since the resistor is eight times the reactance of the capacitor's junctions there. With the keepers the same lean run settled at 6.1308 GHz within 10 ns and moved by 0.001% from 15 to 29 ns. The off state also carries less capacitance, as its junctions now sit reverse-biased at vdd, so the top band rose from 8.93 to 9.18 GHz at tt in the ring bench by hand. Every run that starts with uic (the ring bench's seed, the loop and model benches' free runs and transistor decks, the noise estimate's kicks) holds the open nodes at vdd through a conductance that falls from 1 mS to zero over its first nanosecond, so that they start from their keepers' level.
