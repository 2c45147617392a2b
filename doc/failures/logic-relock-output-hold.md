# Relock held oe open for a cycle

The start's one-cycle hold of every output was written as a hold whenever the next step was the settle step's first cycle. A relock that enters the settle step from run would then have kept oe, the pumps and the divider as they were for one more cycle, and oe would have reached the specification's loss latency a cycle late. The hold now applies only to the cycle of the start write, so a relock and a fall back to the whole calibration close oe and open the loop at once. The logic bench's relock cases count oe high for no more than the four-cycle latency after the kick.
