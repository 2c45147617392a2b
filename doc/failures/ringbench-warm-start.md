# Ring bench points started warm ran late, off frequency or slowly

To cut the ring bench's CPU time, each point was to start from the last state of one settled run (the seed, band 15 at 0.35 V) instead of from the cold kick. With `uic` and that state on every node, band 0 at 0.20 V at tt made its first rising crossing only at 0.76 ns and ran 7% slow in its first period. The inner drain nodes of the BSIM-CMG devices cannot be given an .ic, so they started at zero, and the first step pulled vbp up to 0.92 V, which turned the headers off until the replica had pulled it back. The warm points now run without `uic`, so the operating point holds every node at its .ic value and solves only the inner nodes. The lean deck writes `uic` on its tran line, so the bench drops it from the text.

The first cycles from the state of another band or vctrl still kicked vbp by about 0.3 mV and vctrl by about 0.15 mV, which settle with the replica's time constant (about 0.2 ns at tt) and that of the filter's 1 kOhm source (about 0.4 ns). Band 12 at 0.20 V then read 880 ppm slow in its first period and 61 ppm over the window, and band 14 at 0.35 V read 35 ppm fast. The same points started from their own settled state were flat from the first period. The bench now holds vbp at the replica's level and vctrl at its set level through 10 mS each for the first period, then ramps the holds off over 20 ps, and opens the window after that period. In the whole bench at tt, band 12 at 0.20 V then read 7.02613 GHz against 7.02611 GHz from a 12 ns cold run at the same time step, band 14 at 0.35 V read 10 ppm fast and bands 1 and 2 read 43 ppm slow. A start-up of two periods instead of one moved no point by more than 57 ppm and cost 25% more CPU time.

At ff the warm points took 11.6 Newton iterations a time point against 3.8 for the same point from the cold kick, cost three times the CPU time and read 4.8096 to 4.8105 GHz for band 4 at 0.35 V, against 4.8085 GHz from the kick. The switched-out bank nodes barely leak at -40 C, and a pivot threshold of 0.01 instead of 0.001 nearly tripled the iterations again, so the factorization taken from the operating point is the likely cause. With 1 GOhm from every node to ground (`.option rshunt=1e9`) the same point took 3.9 iterations a time point and read 4.8084 to 4.8088 GHz. At tt the shunt moved band 12 at 0.20 V by 7 ppm. Every ring bench deck now carries it.

The runs were made by hand at tt and on the decks of a `signoff sim` run at ff, on the schematic, on the uncommitted working tree.
