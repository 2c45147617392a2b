.subckt pulser_b vdd vss clks vbn en osc t0 t1 t2 t3 t4 pulse posc params: wmin=50p wspan=280p
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

* ramp of 1 V/ns from the clks rising edge, reset while clks is low
Bcode code vss V = bit(v(t0,vss)) + 2*bit(v(t1,vss)) + 4*bit(v(t2,vss)) + 8*bit(v(t3,vss)) + 16*bit(v(t4,vss))
Bwidth width vss V = 1e9*({wmin} + {wspan}*v(code,vss)/31)
Bramp vss ramp I = 1e-3*hi(v(clks,vss)) - 0.1*v(ramp,vss)*(1 - hi(v(clks,vss)))
Cramp ramp vss 1p

* pulse while the ramp is below the width, gated by en, ends over 10 ps
Bp pi vss V = v(vdd,vss)*hi(v(clks,vss))*(1 - ease((v(ramp,vss) - v(width,vss))/0.01 + 0.5))*bit(v(en,vss))*(1 - bit(v(osc,vss)))
Rp pi pulse 1k
Cp pulse vss 4f

* with osc high a square wave of period twice the width
Bosc oi vss V = v(vdd,vss)*bit(v(osc,vss))*ease(0.5 + 2*sin(pi*time/(1e-9*v(width,vss))))
Ro oi posc 1k
Co posc vss 4f

* leaks give the held nodes a dc path
Rkramp ramp vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.025e-3/0.7
.ends pulser_b
