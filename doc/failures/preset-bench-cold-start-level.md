# Preset bench started its filters at the wrong level at slow and cold

With five taps, make crossings on cce1f3c stopped the preset bench at ss, 0.665 V and -40 C. Gmin and source stepping failed at the operating point, the transient operating point that followed dropped the .ic values, and the filter that should have started at vdd started at 0.07 V. It then rose to the 7/14 level instead of falling to it, so the measure of its settling from vdd found no crossing and the bench gave no settle_ns.

The bench now holds each filter's start level through a 0.1 S conductance that lets go over 0.1 ns before the first code edge at 10 ns, so the operating point carries the start levels however it is found.
