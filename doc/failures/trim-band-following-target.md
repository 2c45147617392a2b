# Trim target that followed the band

The trim set pulse width times the logic's Kvco to a target that rose a tenth for each band the kept band lay above the band N keeps at tt, as a stand-in for the sampler's gain and the pump's gm. Doubled wire loads slow the ring without lowering that gain, so they raised the target, and make wireload on 4ff9583 printed a bandwidth of 15.87 MHz at tt. Within one corner the bandwidth spread 8.96 to 13.04 MHz over N (CI on 9986146) because the logic read Kvco from the quadratic through 0.25, 0.35 and 0.45 V. The ring's local Kvco peaks near 0.33 V and halves by 0.45 V, so that quadratic gave 0.77 to 1.13 times the local slope at the lock voltage.

Three rules were tried on the model bench's saved inputs of the CI run on fdcc9fe (wscale 1) and of make wireload on 4ff9583 (wscale 2), by a script by hand that is not committed, with the model's exact discrete loop on the measured ring.

| rule | target (ps GHz/V) | wscale 1 | wscale 2 |
| --- | --- | --- | --- |
| one target, today's quadratic and width origin of 3 codes | 330 | 7.62 to 15.56 MHz | 6.69 to 17.91 MHz |
| one target, two more taps, the triple on the target's side, origin 42 ps | 370 | 8.94 to 13.37 MHz | 7.54 to 13.81 MHz |
| one target, the triple centred on the tap nearest the target, origin 42 ps | 370 | 9.03 to 13.37 MHz | 8.26 to 14.25 MHz |

The second rule went to review. The reviewers found that the triple on the target's side reads the slope at the end of its span, up to 1.24 times the local slope at ff, that its half step needs longer windows, and that its fourth window took the longest accepted lock past 4 us. The built rule is the third, with 64-cycle windows and the RTL's integer arithmetic, which drisa/trim.py holds bit for bit. modelbench.centre with that arithmetic on the same saved inputs put the bandwidth at 8.99 to 13.67 MHz at wscale 1 and 8.76 to 14.44 MHz at wscale 2 with a 46 ps origin and a target of 430 ps GHz/V (by hand on 3a6e334's rule). That pair put the trim at ff and N = 24 on code 2, a 62 ps pulse against the 84 ps wanted, since the 46 ps origin lies 6 ps above the pulser's at ff and the code rounds down. The loop was then slow enough that the settling run at ff in CI on e9fcb14 ended with a drift of 1.44 ps over its last 20 cycles, above the lock test's 1 ps, within its 36 cycles where the model wanted 61. With a 42 ps origin and a target of 420 ps GHz/V the same arithmetic gives 8.99 to 13.69 MHz at wscale 1 and 8.76 to 14.78 MHz at wscale 2, with code 3 at ff and N = 24, as before the change.

Kpd x gm x R is still neither measured nor held. It spreads 1.34 over the corners at wscale 1 and 1.58 with doubled wires, and it takes most of the room the limits leave.
