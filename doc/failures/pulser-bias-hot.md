# Pulser shortened by the constant-gm bias when hot

The pulser's delay cell ramped its node x down on a current source biased from vbn, the replica's constant-gm bias. That bias holds the gm of its diode times R, and its current rises about 1.7 times from -40 to 125 C and grows as R falls. On the crossing plants that the model bench wrote on 33b9f76, with the pulser biased by the replica as in the top level, the longest pulse was 216.5 ps at ff, 125 C, 0.735 V and 221.9 ps at 0.665 V, both with R and C x0.8, against 380.8 ps on the ff plant at -40 C. The trim search ran past code 31 at N = 16 and 20 at 0.735 V and at N = 17 at 0.665 V, and those cold starts ended in trim_fail without lock (logic bench on those plants). At N = 16 the kept band's local Kvco was 1.23 GHz/V, which needs a pulse of about 340 ps. The pulser bench at ff, 0.665 V and 125 C gave 225.5 ps once it took vbn from the replica (signoff sim on 33b9f76's tree).

The project's benches had passed because the calibration ran only on the tt, ss and ff plants, and the pulser bench took vbn from an ideal 10 uA into a diode, which gave 348.7 ps at the same crossing.

The delay cell now takes no bias. x discharges through Rd, an ideal resistor of 19 kOhm x rscale, onto MOS gate capacitors behind transmission gates. The kit's ff cards give about 23% more gate capacitance a fin than tt and its ss cards about 15% less, against R x0.8 at ff and x1.2 at ss, so the step holds at 15.4 to 16.5 ps a code over the three corners, and the longest pulse is 364.2 ps at its lowest, at ss, 125 C with R and C x0.8 (pulser bench under signoff sim on the new cell). A first cut of the new cell, with a 12-fin precharge device and the return path loaded by 2 fF capacitors, measured its oscillator's step at 0.87 to 0.88 of the pulse's step at three of the ff conditions, because the capacitors' nodes were not recharged before the next ramp. A 16-fin precharge device and 50-fin gate capacitors in the return path, which slow it with the trim bank, hold the ratio at 0.990 to 1.016.
