# Slip clear of one cycle does not seed

The logic held slip_clr high for one clks cycle, and the slip detector seeds its averages only in pulses under clr. The slipdet clear bench, which drives clr and sspd_en through code buffers with the routed logic's delays and the trimmed pulser at the logic's shortest and longest code, measured at tt a share of 7% a pulse at code 4 (94.7 ps) and 16% at code 10 (178.4 ps): an average started 100 mV off ended 93.3 and 84.3 mV off. With averages started 0.2 V off their seed, the first two decisions after the clear set the flag in 14 of 42 cases at tt, 9 at ss and 14 at ff (signoff sim on 3f715dd's deck with the clear at one cycle, 42 cases a corner, clear_flags = 2 at each corner). The slip model on the committed plants with those shares set 97 (tt), 196 (ss) and 81 (ff) flags in its offset sweep.

The clear is now eight cycles (SLIP_CLEAR_CYCLES = 8), with SLIP_BLANK following it. The slip model's offset sweep then set no flag at tt and two at ss, both at +220 mV, where the ss plant's held table has no lock point (python -m drisa.slipmodel with a copy of the RTL at eight cycles). A longer clear lengthens only the shortest lock path, from 804 to 811 cycles. A wider seed switch was not tried, as it changes the averages' junction load in the loop and mismatch benches.
