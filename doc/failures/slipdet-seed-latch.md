# Slip flag set as clr fell, from a decision taken on the seed

The averaging slip detector seeds its four averages by tying them to qp and qn while clr is high. In that time the shifted averages equal the preamplifier's outputs, so each comparator's pairs sit exactly at balance, and a pulse during clr leaves one latch decided either way. The set path is held off while clr is high, but the latched decision stays until the next pulse, so the flag rose 0.1 ns after clr fell with sp equal to sn (scratch transient at tt, 0.2 V common mode, pulses every 4 ns).

The comparators are now clocked by pulse or a copy of clr delayed by two inverters. They stay in reset through clr and decide only after bp and bn have stepped to vh and vl. With that change the same run stayed clear with sp equal to sn and set the flag after a step to 0.2 V.
