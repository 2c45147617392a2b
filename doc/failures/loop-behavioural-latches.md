# Behavioural latches raced and leaked

The first behavioural divider counted 24 in 16 clock cycles. Its master and slave latches were opened by tanh functions of the clock, so both were partly open near mid-rail and the count ran on while the clock crossed, and the reset path, weighted by one less a tanh of rstn, kept pulling the count with 0.2% of its strength when released. The same tails would have leaked 4.5 nA from the pump into vctrl and let the held sampler value drift by 18% over a hold. Every switch in the behavioural blocks is now a smooth step that is exactly 0 or 1 outside a window (0.3 to 0.7 of vdd, and 0.15 to 0.35 and 0.65 to 0.85 for master and slave, so the two are never open together), and static controls are decoded exactly. The divider then gave 8.000 ns at N = 24 and 5.333 ns at N = 16 from a 6 GHz ring, and the held value stays flat over 2 ns.
