# Replica loop slow to settle from a cold start

The first fllpump bench ramped the supply from zero and measured 35 to 40 ns later. It read an up current of 11 uA at vctrl 0.5 V at tt and 1 uA at 0.35 V at sc, because the replica loop had not settled, and the amplifier's 1 uA tail slews the capacitor on vbpz slowly. With a 1 uA tail and 500 fF, a run from a cold start took 105 to 220 ns to bring the replica within 5 mV of vctrl. The bench now measures from operating points. The tail is now 2 uA and the capacitor 250 fF, which still settles a 150 mV step in vctrl without overshoot, and the loop settles from a cold start in 48 ns at ff, 80 ns at tt and 155 ns at ss. The replica and amplifier run whether en is high or low, so the loop has settled before the helper starts.
