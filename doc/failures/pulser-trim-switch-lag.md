# Pulser linearity lost to trim switch lag

The first resizing for junctions raised the trim capacitors from 0.75 to 0.9375 fF a code and the current source from 4 to 5 fins, with the trim switches unchanged. At tt the pulser bench gave 46.8, 154.6, 270.5, 382.3 and 475.1 ps at codes 0, 8, 16, 24 and 31 and lin_err_codes 0.203, close to the widths without junctions. At ss lin_err_codes rose to 0.353 against 0.255 without junctions, with code 8 lying 0.35 codes below the line.

The switches still had 1, 2 and 4 fins for capacitors 25% larger. The 2-fin switch of the code-8 capacitor has about 3.7 kOhm at ss, so with passives at +20% its capacitor of 9 fF lagged the ramp with a time constant near 33 ps and took less charge before the threshold. The error is largest where that capacitor is alone.

The switches of the three largest capacitors now have 2, 3 and 5 fins, at most 3.3 fF a fin. The extra drain capacitance moved the origin to -3.51 codes at tt on a reduced copy of the bench, so the threshold inverter's pmos went from 1 to 2 fins, which trips it earlier and shortens the fixed part of the width, and the trim unit went to 1.025 fF a code to restore the slope. The pulser bench then gave lin_err_codes 0.154 (tt), 0.127 (ss) and 0.218 (ff), with the origin at -2.96 codes at tt.
