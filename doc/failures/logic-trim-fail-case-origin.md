# Trim failure case trimmed at ff

The logic bench's trim_fail case scaled the code-dependent part of the pulser's width and oscillator period by 0.15. While the width was taken as w_step (c + 3), that left no code from 0 to 31. With the width's origin a fixed 46 ps, the origin carries most of the width at ff, so the case trimmed to code 15 and locked on the ff plant converted from a CI run's saved model inputs, while it still failed as wanted at tt and ss. The logic was right to trim. The case now scales the pulser, in hundredths, until the oscillator counts at codes 8 and 24 differ by 4 or less, which the logic refuses at every corner (0.01 at tt and ff, 0.03 at ss). The trim grid case covers the search's end past code 31.
