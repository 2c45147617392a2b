# Ring noise deck stopped at the band bank

The first .noise deck of the held ring took in the whole ring subcircuit and stopped on a singular matrix at the band bank's capacitor nodes. A bank capacitor whose switch is open leaves its node joined to the rest only through capacitance, so the operating point has no solution there, and with a shunt to ground on every node the 111 transfer runs still hit singular matrices inside the bank's devices and took 5.7 CPU minutes for one bias point. The deck now holds only the devices that conduct to the six held outputs (inverters, latches, headers and footers) with the replica, 42 and 24 devices, and one bias point runs in 2.5 to 5 CPU s. The bank's switches and capacitors and the fixed capacitors are left out of .noise, because at the offsets of the estimate their noise reaches a held output only through a capacitor. Their thermal noise folded down from the ring's harmonics is therefore missing from the estimate.
