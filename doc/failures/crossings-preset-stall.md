# Preset bench stalled at ff with passives x1.2

At ff with passives x1.2 the preset bench was still running after the 30 minutes that signoff allows. Shorter copies of the deck showed the stall before the first code edge at 10 ns. A copy that stopped at 4 ns took 4 CPU s, one that stopped at 5 ns hit its time-out after 60 s, and one that stopped at 5.5 ns ran in 7 s, so the place depends on where the steps fall. The cause inside the solver was not found.

A shunt of 10 TOhm from every node to ground (`.option rshunt=1e13`) lets the whole run finish in 82 CPU s, settling in 78.5 ns at levels of 0.261, 0.368 and 0.475 V. The bench now carries it. With 1e14 the run stalled again. With 1e12 it also ran, but at tt it raised drift_050_uv from 14.1 to 14.6 uV, because the shunt draws 0.5 pA from the released filter at 0.5 V, about 1 pF. With 1e13 the same figure reads 14.2 uV, one step of its 0.1 uV print, against the 0.05 uV that the shunt's current predicts, and every other figure at tt is unchanged to the digits ngspice prints.

These runs were made with `signoff sim` at tt and on copies of the crossing's deck, on the schematic and the uncommitted working tree.

The rerun of the slow and cold crossing on 3b27fab then stopped in the preset bench: with 1e13 its operating point failed at ss, 0.665 V and -40 C, where the bench without a shunt had run. A settling fallback for the operating point (optran) ran but ignored the bench's initial conditions, so its first level measure found nothing. The bench now carries 1e12, with which it ran at both crossings (levels of 0.237, 0.332 and 0.428 V settling in 92.9 ns at slow and cold, and 0.261, 0.368 and 0.475 V in 78.5 ns at ff with passives x1.2). At tt every figure is as before except drift_050_uv, 14.6 uV against 14.1 uV without a shunt, which is the shunt's own 0.5 pA from the released filter at 0.5 V. These runs were made with `signoff sim`, on the schematic and the uncommitted working tree after b6f204b.
