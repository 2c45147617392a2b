# Shared bias collapsed at the start of the transistor loop

The first transistor run of the loop bench started every node at zero (uic), because the whole top level has no DC operating point that ngspice can find. The pulser probe then measured pulses of 743 ps at code 4, where the pulser bench gives about 110 ps. vbn sat at 0.24 V instead of the replica's 0.338 V. A bisection that tied one block at a time to its own bias showed the cause: the fllpump's local bias filter (10 kOhm into 1 pF) draws about 34 uA from vbn while it charges, three times what the replica's diode carries, and holds vbn down for tens of nanoseconds. In the product the bias settles at power-up, long before lock. The bench now reads vbn from a short run of the replica alone at the same corner and starts vbn and the fllpump's filter node there. Seen in the loop bench's pulser probe at tt.
