# Output check charged the logic for the kick itself

The bench first judged oe against the ring's frequency at each clks edge, so the relock case failed in the cycle right after the 20 fC kick, when vctrl had jumped by 50 mV and the ring ran 3% fast while oe was still high. No logic can see that cycle in time, because the slip reaches oe through the next pulse's strobe, the flag's edge, two synchroniser flops and oe's own flip-flop. The bench now judges each reference cycle by its mean ring frequency and reports the four cycles after a kick apart. The relock and lost cases each show one such cycle and none after it.
