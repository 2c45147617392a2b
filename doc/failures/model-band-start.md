# Band table unsettled at the model bench's first start-up

The model bench first read each band at 0.35 V after a start-up of 1.5 ns and held every window to a drift of 0.03% between its halves, running a band again with 2.5 times the start-up when it drifted more. At tt bands 0, 1 and 2 drifted by 0.131%, 0.092% and 0.046%. At ss 13 of the 16 bands and both bands of seven levels drifted by 0.035% to 0.186%, so the band table took 13.6 CPU minutes, most of the bench's budget. Two slow nodes cause it, as in the ring bench: the replica's vbp, slowest at ss, and the band decoder, which charges the switch gates of the lowest bands slowly from a cold start. The start-up is now 2 ns, the three lowest bands take 2.5 times that at once, each level after a step settles for 0.8 ns, and a window may drift by 0.1%. That is 6 MHz at 6 GHz, or 2 mV of lock voltage, and since the levels are stepped by equal amounts in one direction every level lags alike, which the slope read between them does not see.
