# Kit buffer straps stalled Newton in the loop deck

The extracted kit cells carry strap resistors of 10 uOhm between device terminals and their wires. With the cells included as they are and the default sparse solver, a bench of three kit buffers (BUFx2, BUFx4, BUFx12f) took 22 Newton iterations a time step and 21 s for 2 ns at tt, and the behavioural loop deck with its 30 buffers stopped near 0 ns with "too many iterations without convergence". Raising the straps to 1 mOhm cured it, but by-hand runs would then differ from signoff's, which keeps the straps. Every loop deck now runs with the KLU solver instead, which the ring bench found to clear the same stall, and the kit cells are converted by hand exactly as signoff converts them (devices renamed from M to N, w dropped, straps kept).
