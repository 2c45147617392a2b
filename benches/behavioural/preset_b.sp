.subckt preset_b vdd vss s0 s1 vctrl vc1 params: gon=1m
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

* 0.25, 0.35 or 0.45 V at 0.7 V for s1 s0 = 01, 10, 11, released at 00
Bcode code vss V = bit(v(s0,vss)) + 2*bit(v(s1,vss))
Bon on vss V = min(1, v(code,vss))
Bhold hold vss V = v(vdd,vss)*(0.15 + 0.1*v(code,vss))/0.7
Bc vss vctrl I = {gon}*v(on,vss)*v(hold,vctrl)
Bc1 vss vc1 I = {gon}*v(on,vss)*v(hold,vc1)

* supply current of the power budget
Bsupply vdd vss I = 0.05e-3/0.7
.ends preset_b
