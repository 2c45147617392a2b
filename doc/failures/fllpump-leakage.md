# Pump switches leaked into vctrl at ss

With the sources always on and 15-fin switches in stacked pairs between the sources and vctrl, the idle pump leaked 21.6 nA into vctrl at ss (125 C), since the switch next to vctrl sees the whole source-to-vctrl voltage and the stack gave only a factor of two. The sources are now switched at their gates, with nothing else in series, and each is a stack of two devices whose gates go to the rail when idle. The idle leakage is 6.6 nA at ss and 0.5 nA at tt (fllpump bench), and the path to vctrl lost the switches' drop, which helps the up source at vctrl 0.5 V.
