.subckt slipdet_b vdd vss sp sn pulse upz dnz vbn clr slip params: thresh=0.15 g=1m
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

* set by a held difference over the threshold during the pulse, or by any helper pulse
Bset set vss V = clip(hi(v(pulse,vss))*ease((abs(v(sp,sn)) - {thresh})/0.01 + 0.5) + hi(v(upz,vss)) + hi(v(dnz,vss)))
Bflag vss flag I = {g}*(1 - bit(v(clr,vss)))*v(set,vss)*(v(vdd,vss) - v(flag,vss)) - {g}*(bit(v(clr,vss)) + (time > 0 ? 0 : 1))*v(flag,vss)
Cflag flag vss 10f
Bslip slipi vss V = v(vdd,vss)*hi(v(flag,vss))
Rslip slipi slip 1k
Cslip slip vss 4f

* leaks give the held nodes a dc path
Rkflag flag vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.025e-3/0.7
.ends slipdet_b
