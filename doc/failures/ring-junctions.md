# Ring top band lost to junction capacitance

The ring was first sized on devices with no junction areas or perimeters, which BSIM-CMG then takes as zero. Every band capacitor is a MOS gate whose source and drain sit on the node its switch grounds, so with the switch open that node's junctions lie in series with the gate. With the planar convention of the first trial (each diffusion 34 nm long with one edge across all of a device's fins, no folding), a 1,042-fin bank capacitor carries 29 fF of junction at zero bias against a gate of about 57 fF, and an open switch leaves about a third of the capacitor on the ring node. The trial on the lean ring deck reported in the design review (Review of the loop, model and margins as built, M1) gave 5.09 GHz at tt and 3.46 GHz at ss for the top band at 0.50 V, against 9.90 and 7.98 GHz with no junctions, so range_high failed at both corners.

The design now takes the junction rule of drisa/junctions.py, which folds every device of more than 16 fins into an even number of fingers with the drains inside, as a wide device is drawn. A diffusion between two gates then has no edge across the fins, and the same capacitor carries 3.2 fF of junction at zero bias. With that rule the ring bench by hand on the ring as first sized gave 8.21 GHz at tt, 6.41 GHz at ss and 10.17 GHz at ff for the top band at 0.50 V. The top band at ss fell short of the 6.3 GHz that it must keep with doubled wire loads, since those cost about 0.3 GHz.

The fixed capacitor on each ring node was cut from 950 to 800 fins. By hand the ring bench then gave 6.73 GHz at ss with doubled wire loads, 8.93 GHz at tt and 11.13 GHz at ff for the top band, and 3.33 GHz for the bottom band at 0.20 V at ff. On the same resized ring, before its keepers (failure note Open bank nodes drifted with junctions), the commands of `make junction-trial` run by hand gave 3.76 GHz for the top band at ss with the planar convention, so the range rests on drawing the wide devices folded.
