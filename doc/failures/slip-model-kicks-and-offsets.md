# Slip flags without a slip, and the loop at 3 and 4 sigma of pump offset

The slip model bench (`python -m drisa.slipmodel --corner tt`, then ss and ff, on the committed plants, working tree after 4dbd23d) kicked the locked plant with 10 to 40 fC of either sign at eight timings a reference period. No kick slipped a ring cycle without a flag, but every 10 fC kick at tt, ss and ff, and every 20 fC kick at N = 24 at tt, set the flag without a slip. The 10 fC kick moves vctrl by 25 mV through C2, and the phase excursion that follows carries the held difference past the slip threshold relative to its average while the loop pulls back inside the same ring cycle. The flag is then a true report of a large phase error, but relock follows it. Not mended here.

At ss the held table (the pump's view of the held difference) ends at +220 mV, so a part whose pump offset needs +220 mV of held difference at lock has no lock point. At ss and ff a part at 4 sigma (+275 mV) has none either. A part at +220 mV locks at tt and ff, where the bandwidth falls to 6.7 to 7.3 MHz, below the specification's 8 MHz, as the held table's slope there is about half its slope at zero. These are model figures on the schematic's probes, and the cause is the pump's offset and its range, which stand on signoff/pending as gmpump_offset and mismatch_loop_gain.

At ff at N = 16, 20 of the 64 kicks (+30 fC at every timing, -30 and -40 fC at most) left the loop short of a whole ring cycle from its lock point after 300 cycles (0.9 of a cycle for +30 fC at the clks edge), setting 28 to 47 flags on the way. The bench counts such a kick as unsettled, a failure, rather than stopping. A scratch run of the +30 fC kick at the clks edge over 600 cycles (the same plant and cold start) shows why. The sampling loop pulls the phase on towards the next lock point, a whole ring cycle on, and as it nears it the PFD's pulse outlasts the dead zone, so the helper passes (helper_passed rose by about one every ten cycles) and pushes the phase back to about 0.8 of a cycle. The two loops hold a limit cycle of about 300 reference cycles in which the held difference swings to 265 mV and the flag sets again and again. At ff the plant's dead zone is 246.7 ps, shorter than the 250 ps ring cycle at N = 16 (286.3 ps at tt and 347.1 ps at ss), so there a slip of one whole cycle passes it. Not mended here, as the dead zone and the helper are not the model's.
