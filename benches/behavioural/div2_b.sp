.subckt div2_b vdd vss clk q qb params: g=2m
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func clk_lo(x) {1 - ease((x - 0.15*v(vdd,vss))/(0.2*max(v(vdd,vss), 0.1)))}
.func clk_hi(x) {ease((x - 0.65*v(vdd,vss))/(0.2*max(v(vdd,vss), 0.1)))}

* master follows not slave while clk is low, slave follows master while clk is high,
* with windows apart so the two are never open together
Bm vss m I = {g}*clk_lo(v(clk,vss))*(v(vdd,vss)*(1 - hi(v(s,vss))) - v(m,vss))
Cm m vss 10f
Bs vss s I = {g}*clk_hi(v(clk,vss))*(v(m,vss) - v(s,vss)) - (time > 0 ? 0 : {g}*v(s,vss))
Cs s vss 10f

Bq qi vss V = v(vdd,vss)*hi(v(s,vss))
Rq qi q 1k
Cq q vss 4f
Bqb qbi vss V = v(vdd,vss)*(1 - hi(v(s,vss)))
Rqb qbi qb 1k
Cqb qb vss 4f

* leaks give the held nodes a dc path
Rkm m vss 1e10
Rks s vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.3e-3/0.7
.ends div2_b
