# Down pulses delivered less charge than up pulses

A 300 ps down pulse delivered 5.9% less charge than a 300 ps up pulse at tt. The down source's gate takes its charge from the local copy of vbn when it turns on, and with 200 fF on that node the bias fell 2.2 mV during the pulse, which lowered the down current by 3%. The local bias capacitor is now 1 pF behind 10 kOhm from vbn, and the pulse charges differ by 1.8% at tt, 2.8% at ss and 1.0% at ff (fllpump bench).
