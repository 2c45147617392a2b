# Kit code buffers cost the loop a block's worth of time

Every code reached the top level through a kit BUFx2_ASAP7_75t_L, 28 cells each with about 40 parasitic nodes. In a nanosecond of the settling deck at tt they cost 3.9 of 13.8 CPU s, although every code is held for the whole run. The codes now pass through codebuf, two transistor inverters of the kit buffer's sizes (2 fins into 6 fins), which brought that nanosecond to 9.9 CPU s. The reference keeps its kit BUFx4 and the output its kit BUFx12f spine load.
