# Released preset leaked into vc1 at ss

The first preset floated its whole ladder when released, with the header and footer both off. At ss and 125 C the header's leakage won and carried the taps towards vdd, so the large PMOS halves of the vc1 gates saw almost no reverse gate drive. The preset bench showed vc1 drifting by 7.4 mV in 1 us at 0.2 V (about 100 nA on 14.4 pF), against 15 uV at tt. An always-on keeper ladder of 100 kOhm now holds the taps near their levels when released, and the weak half of each outer gate (the PMOS at the 0.25 V tap, the NMOS at the 0.45 V tap) is smaller. The same bench then gave 0.34 mV in 1 us at ss, the worst case being vc1 at 0.5 V, for 5 uW of keeper current.
