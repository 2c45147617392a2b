.subckt divider_b vdd vss clk rstn n0 n1 n2 n3 n4 div params: g=2m
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func clk_lo(x) {1 - ease((x - 0.15*v(vdd,vss))/(0.2*max(v(vdd,vss), 0.1)))}
.func clk_hi(x) {ease((x - 0.65*v(vdd,vss))/(0.2*max(v(vdd,vss), 0.1)))}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}
.func whole(x) {floor(x + 0.5)}
.func next(x) {whole(x) + 1 >= whole(v(ratio,vss)) ? 0 : whole(x) + 1}

Bn ratio vss V = bit(v(n0,vss)) + 2*bit(v(n1,vss)) + 4*bit(v(n2,vss)) + 8*bit(v(n3,vss)) + 16*bit(v(n4,vss))
Bgo go vss V = bit(v(rstn,vss))*(time > 0 ? 1 : 0)

* count in volts on master and slave latches; reset holds both at ratio - 1
Bm vss m I = {g}*v(go,vss)*clk_lo(v(clk,vss))*(next(v(c,vss)) - v(m,vss)) + {g}*(1 - v(go,vss))*(whole(v(ratio,vss)) - 1 - v(m,vss))
Cm m vss 10f
Bc vss c I = {g}*v(go,vss)*clk_hi(v(clk,vss))*(v(m,vss) - v(c,vss)) + {g}*(1 - v(go,vss))*(whole(v(ratio,vss)) - 1 - v(c,vss))
Cc c vss 10f

* output high for the first half of the count on its own latches, so the first
* rising edge follows the first clk edge after reset
Bmo vss mo I = {g}*v(go,vss)*clk_lo(v(clk,vss))*(v(vdd,vss)*(next(v(c,vss)) < floor(whole(v(ratio,vss))/2) ? 1 : 0) - v(mo,vss)) - {g}*(1 - v(go,vss))*v(mo,vss)
Cmo mo vss 10f
Bo vss o I = {g}*v(go,vss)*clk_hi(v(clk,vss))*(v(mo,vss) - v(o,vss)) - {g}*(1 - v(go,vss))*v(o,vss)
Co o vss 10f
Bdiv divi vss V = v(vdd,vss)*hi(v(o,vss))
Rdiv divi div 1k
Cdiv div vss 4f

* leaks give the held nodes a dc path
Rkm m vss 1e10
Rkc c vss 1e10
Rkmo mo vss 1e10
Rko o vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.3e-3/0.7
.ends divider_b
