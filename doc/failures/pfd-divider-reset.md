# Reference divider rose on the release of rstn

In the first pfd run at tt, ref/2 rose at 2.527 ns, the moment rstn was released, instead of on the next rising edge of clks. rstn was released while clks was high. The master latch's NOR gate forced its output low in reset, and a low master output means "next state high", so the open slave passed a high ref/2 as soon as the reset let go. The master now uses a NAND with rstn, which holds its output high in reset, consistent with a low ref/2. The rerun shows the first ref/2 edge on the first clks edge after the release, at every corner.
