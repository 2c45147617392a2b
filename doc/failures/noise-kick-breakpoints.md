# Charge kicks at ff

The first kicks were triangular current pulses of 2 ps from a PWL source, with the run without kicks carrying the same source at zero charge so that both runs stepped alike. At tt and ss this worked (fit residual near 2% of the sensitivity's peak), but at ff each PWL breakpoint cut the time step far down and the kit reference buffer's low-ohm straps then needed many Newton iterations. A 3 ns run with three kicks took 38 CPU s against 13 CPU s without the source, each of the two 18 ns runs took about 6 CPU minutes, and a wider 8 ps triangle stopped on a time step too small at the buffer's node n_m0_g. The shifts read at ff also scattered by 20 to 50% between kicks at one phase, so the check of two kick sizes failed at 14.9% of the peak. A behavioural current source without breakpoints stopped the same way. Each kick is now a smooth voltage step (tanh, 2 ps) from a behavioural source through 0.5 fF into the node, which sets no breakpoints and delivers exactly 0.5 fF times the step. At ff the two runs then took 75 and 77 CPU s, repeated kicks at one phase agreed within a few percent, the fit residual fell to 3% of the peak and the check of two sizes to 5%. The kicks alternate in sign along each node, so the step source stays within two steps of zero.
