.subckt outbuf_b vdd vss in oe out params: rout=200
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

* enable taken while in is low, so the output never starts or ends on a runt
Ben vss en I = 1m*(1 - hi(v(in,vss)))*(v(vdd,vss)*bit(v(oe,vss)) - v(en,vss)) - (time > 0 ? 0 : 1m*v(en,vss))
Cen en vss 10f

* two stages, about 6 ps from in to out
Bs1 s1i vss V = v(vdd,vss)*hi(v(in,vss))
Rs1 s1i s1 1k
Cs1 s1 vss 6f
Bout outi vss V = v(vdd,vss)*hi(v(s1,vss))*hi(v(en,vss))
Rout outi out {rout}

* leaks give the held nodes a dc path
Rken en vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.2e-3/0.7
.ends outbuf_b
