# Slip threshold moved with common mode and fell short of the reference

The first slipdet comparator was a strongarm latch with a switched tail shared by the sp, sn pair and a reference pair 0.15 V apart. Its threshold at tt was 49, 126 and 293 mV at a common mode of 0.15, 0.25 and 0.35 V, because the pair nearer its tail took more of the shared current. The signal and reference pairs now have a 4 uA tail each from vbn, stacked three high so that the two tails stay equal, and the threshold at tt moves by less than 30 mV from 0.15 to 0.35 V. With the reference 0.15 V apart the threshold was still 115 mV at tt, although a DC run of the pairs balances at 150 mV; the latch decides while its inner nodes rise and the pairs' currents shift. Reference capacitors did not move it (20 fF gave the same 100 to 120 mV), so kickback onto the references is not the cause. The reference difference is now 0.2 V, and the threshold is 124 mV at tt, 152 mV at ss and 96 mV at ff (slipdet bench). Reference capacitors of 50 fF also left the references unsettled in a bench that starts from zero, so every decision went one way; they are not used.
