# Ring bench transient stalled in the sparse solver

In the first full ring bench run at tt, band 2 at vctrl 0.35 V took 214 s against about 17 s for its neighbours. From about 2 ns on, the transient needed 27 Newton iterations a time point and rejected 721 steps. The stall hung on the time step to one part in 4000, since 4.229 ps stalled and 4.228 ps did not. It went away when the reference buffer (BUFx4_ASAP7_75t_L holding ref low) or the sampler was taken out, and when the buffer's two 10 uOhm straps were raised to 1 mOhm, so the ill-conditioned matrix from those straps is the cause. The bench decks now use the KLU solver (`.option klu`), which ran the stalled point in 21 s with one rejected step and the same frequency within one part in a million. The kit cells stay as signoff converts them.
