# Gmpump gain and offset rose with junctions on its output node

With junction areas and perimeters on every device, the gmpump bench gave 28.4, 26.6 and 25.6 uS at vctrl 0.20, 0.35 and 0.50 V at tt, against 27.1, 25.9 and 24.9 uS without them. offset_ac_max rose from 114.6 to 118.5 aC at tt, from 103.8 to 108.7 aC at ss and from 148.5 to 152.7 aC at ff, and leak_na rose from 0.039 to 0.044 nA at tt and from 0.058 to 0.063 nA at ss. Runs of the bench deck with ngspice, with junctions on one group of devices at a time, placed the whole change on the output node o, that is on the output devices' drains and the steering switches. A 0.5 fF capacitor on o without junctions gave nearly the same gain (28.2, 26.7 and 25.8 uS). Between pulses o sits on the dump node, which moved by 7.6 mV between the bench's inputs of +20 and -20 mV, so the charge on o followed the signal into vctrl at every pulse.

Two sizings, run the same way, missed. Output mirrors of 4 pmos fins instead of 8 brought the offset at tt down to 92.5 aC, but at ss the gain at 0.50 V fell to 17.2 uS and the leakage rose to 0.073 nA. A dump follower of twice the current alone brought the gain back (27.1, 25.7 and 24.4 uS at tt) and cut the leakage to 0.015 nA, but left offset_ac_max at 114 aC at tt and 147 aC at ff, within 1% of the figures before junctions.

The dump follower now has 10 uA tails and 8-fin pairs, and dump moves by 3.9 mV between the same inputs. The upper devices of the load, mirror and output stacks have 18 fins, which fold into two fingers with the drain inside, so most of the drain junction leaves o. Their lower gate drive also gives the lower devices more drain voltage, which lowers the offset at 0.20 V. The bench then gives 27.3, 26.0 and 25.0 uS at tt, offset_ac_max of 99.4, 94.0 and 122.5 aC and leak_na of 0.013, 0.033 and 0.004 nA at tt, ss and ff.
