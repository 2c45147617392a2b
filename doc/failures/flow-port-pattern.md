# Input constraints reached the counter's control outputs

The first constraint file of the flow named the bus and counter inputs as `addr* wdata* we re cnt*`. The pattern cnt* also matched the outputs cnt_clr, cnt_gate and cnt_sel, so the flow's written constraints (2_floorplan.sdc of the trial run) gave those three outputs a driving cell as if they were inputs. Their output delay and load were right, and the trial's slack did not move, but the constraint was wrong. The file now names the buses by their bits, `addr[*] wdata[*] cnt[*] we re`, and the written constraints hold input delays and driving cells on the 25 inputs alone.
