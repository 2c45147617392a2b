# Kit buffer straps stalled Newton in the loop deck

The extracted kit cells carry strap resistors of 10 uOhm between device terminals and their wires. With the cells included as they are, a bench of three kit buffers (BUFx2, BUFx4, BUFx12f) took 22 Newton iterations a time step and 21 s for 2 ns at tt, and the behavioural loop deck with its 30 buffers stopped near 0 ns with "too many iterations without convergence". When the loop bench includes the kit cells by hand, it raises every resistor below 1 mOhm to 1 mOhm. The buffer delay then moved by less than 1 fs (19.66093 ps against 19.66094 ps), the iterations fell to about 2 a step, and the same 2 ns ran in 1.9 s. Under signoff the cells come from signoff's own netlist, which the bench does not change. The devices were also renamed from M to N and their w dropped, as the osdi models need.
