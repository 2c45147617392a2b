.subckt sampler_b vdd vss ref p3 n3 vbn clks sp sn params: gain=0.43 vcm=0.25 gon=1m
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}

* two stages from ref to clks, edges of about 10 ps
Bs1 s1i vss V = v(vdd,vss)*hi(v(ref,vss))
Rs1 s1i s1 1k
Cs1 s1 vss 8f
Bs2 clksi vss V = v(vdd,vss)*hi(v(s1,vss))
Rs2 clksi clks 1k
Cs2 clks vss 4f

* followers, then track while clks is low and hold from its rising edge
Bfp fp vss V = {vcm} + {gain}*(v(p3,vss) - 0.5*v(vdd,vss))
Bfn fn vss V = {vcm} + {gain}*(v(n3,vss) - 0.5*v(vdd,vss))
Btp fp hp I = {gon}*v(fp,hp)*(1 - hi(v(clks,vss)))
Btn fn hn I = {gon}*v(fn,hn)*(1 - hi(v(clks,vss)))
Chp hp vss 10f
Chn hn vss 10f
Bop spi vss V = v(hp,vss)
Bon sni vss V = v(hn,vss)
Rop spi sp 200
Ron sni sn 200

* leaks give the held nodes a dc path
Rkhp hp vss 1e10
Rkhn hn vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.2e-3/0.7
.ends sampler_b
