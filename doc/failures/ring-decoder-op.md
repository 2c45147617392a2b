# Ring band decoder stopped the operating point at ff

The first band decoder was built from static NAND2 and NOR2 gates. At ff and -40 C the operating point failed for bands 3, 5 and 15 (gmin and source stepping both failed, with a singular matrix at the middle node of an off PMOS stack in a NOR gate). Two off devices in series leave their middle node with almost no conductance, because the ASAP7 model cards carry no junction leakage. The decoder was rebuilt from pass-gate multiplexers, in which every node is always driven by a conducting device, and all 16 bands then reach an operating point at tt, ss and ff. The failure was seen in sweep runs of the ring with its replica at vctrl 0.35 V.
