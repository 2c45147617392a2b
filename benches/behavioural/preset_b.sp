.subckt preset_b vdd vss s0 s1 s2 vctrl vc1 params: gon=1m
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

* (4 + code)/14 of vdd for s2 s1 s0 = 001 to 101, released at 000, 110 and 111
Bcode code vss V = bit(v(s0,vss)) + 2*bit(v(s1,vss)) + 4*bit(v(s2,vss))
Bon on vss V = (v(code,vss) > 0.5 && v(code,vss) < 5.5) ? 1 : 0
Bhold hold vss V = v(vdd,vss)*(4 + v(code,vss))/14
Bc vss vctrl I = {gon}*v(on,vss)*v(hold,vctrl)
Bc1 vss vc1 I = {gon}*v(on,vss)*v(hold,vc1)

* supply current of the power budget
Bsupply vdd vss I = 0.05e-3/0.7
.ends preset_b
