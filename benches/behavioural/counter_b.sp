.subckt counter_b vdd vss ring posc sel gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 params: g=2m
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func clk_lo(x) {1 - ease((x - 0.15*v(vdd,vss))/(0.2*max(v(vdd,vss), 0.1)))}
.func clk_hi(x) {ease((x - 0.65*v(vdd,vss))/(0.2*max(v(vdd,vss), 0.1)))}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}
.func whole(x) {floor(x + 0.5)}
.func bitof(k) {floor(whole(v(c,vss))/pwr(2,k)) - 2*floor(whole(v(c,vss))/pwr(2,k+1))}

* count in volts on master and slave latches of the gated clock, cleared by clr
Bclk cclk vss V = v(vdd,vss)*bit(v(gate,vss))*(bit(v(sel,vss))*hi(v(posc,vss)) + (1 - bit(v(sel,vss)))*hi(v(ring,vss)))
Bgo go vss V = (1 - bit(v(clr,vss)))*(time > 0 ? 1 : 0)
Bm vss m I = {g}*v(go,vss)*clk_lo(v(cclk,vss))*((whole(v(c,vss)) + 1 > 4095 ? 0 : whole(v(c,vss)) + 1) - v(m,vss)) - {g}*(1 - v(go,vss))*v(m,vss)
Cm m vss 10f
Bc vss c I = {g}*v(go,vss)*clk_hi(v(cclk,vss))*(v(m,vss) - v(c,vss)) - {g}*(1 - v(go,vss))*v(c,vss)
Cc c vss 10f

Bq0 q0i vss V = v(vdd,vss)*bitof(0)
Bq1 q1i vss V = v(vdd,vss)*bitof(1)
Bq2 q2i vss V = v(vdd,vss)*bitof(2)
Bq3 q3i vss V = v(vdd,vss)*bitof(3)
Bq4 q4i vss V = v(vdd,vss)*bitof(4)
Bq5 q5i vss V = v(vdd,vss)*bitof(5)
Bq6 q6i vss V = v(vdd,vss)*bitof(6)
Bq7 q7i vss V = v(vdd,vss)*bitof(7)
Bq8 q8i vss V = v(vdd,vss)*bitof(8)
Bq9 q9i vss V = v(vdd,vss)*bitof(9)
Bq10 q10i vss V = v(vdd,vss)*bitof(10)
Bq11 q11i vss V = v(vdd,vss)*bitof(11)
Rq0 q0i q0 1k
Rq1 q1i q1 1k
Rq2 q2i q2 1k
Rq3 q3i q3 1k
Rq4 q4i q4 1k
Rq5 q5i q5 1k
Rq6 q6i q6 1k
Rq7 q7i q7 1k
Rq8 q8i q8 1k
Rq9 q9i q9 1k
Rq10 q10i q10 1k
Rq11 q11i q11 1k

* leaks give the held nodes a dc path
Rkm m vss 1e10
Rkc c vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.01e-3/0.7
.ends counter_b
