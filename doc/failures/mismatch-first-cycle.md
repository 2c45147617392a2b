# Mismatch seeds started their ten cycles off frequency

The first run of the mismatch bench, seed 1 at tt by hand on the uncommitted working tree (schematic), started the whole transistor top level with vctrl and vc1 at the lock voltage from the seed's lean probes (0.3500 V). Its first reference cycle ran at 6.005212 GHz, 5.2 MHz fast, so the seed failed the bench's 1 MHz test although every reference cycle held 24 ring cycles. In the pre-roll vctrl stood at 355.3 mV after the first time step, fell back to 350.8 mV by 0.2 ns, rose again to 352.2 mV by 1 ns and was still 1.6 mV high at 3 ns. The cause is the ring's start from the models' internal nodes at zero, which pushes charge through the footers' gates into vctrl, where 0.4 pF of C2 and the 10 kOhm zero resistor give it about 3.9 ns to leak into C1. The lean probes drive vctrl from a source, so they never see it. The bench now holds vctrl at the lock voltage through 10 mS until 2 ns into the run and ramps the hold off over 20 ps, more than 1 ns before the first sampling edge. With the hold, vctrl averaged within 0.03 mV of the lock voltage over whole ring periods both during the hold and after it.

The next run, all four CI seeds under `signoff sim` with the hold, placed the first sampling edge 9.5 ps after the ring's falling crossing, the loop bench's settled phase at tt. The first cycles ran +1.136, +0.719, +3.348 and -0.200 MHz off, so seeds 1 and 3 failed. Over the ten cycles the sampling phase moved from about 10.5 ps to 16.4, 15.7, 29.8 and 11.7 ps and was still moving, so each seed locks at its own phase, up to 20 ps from the typical one, and the first cycles carried the loop's pull towards it. The bench now places the first sampling edge at the seed's lock phase as the loop bench's model finds it from the seed's own held and pump probes. Seeds 1 and 3, rerun by hand, then had model lock phases of 17.04 and 29.45 ps and first cycles of -0.252 and +0.375 MHz, about what their rings ran open loop after the hold (5.99974 and 6.00035 GHz).
