.subckt gmpump_b vdd vss sp sn pulse vbn vctrl params: gm=25u imax=10u
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}

* sp above sn sources current into vctrl, only during the pulse
Bout vss vctrl I = {imax}*tanh({gm}/{imax}*v(sp,sn))*hi(v(pulse,vss))

* supply current of the power budget
Bsupply vdd vss I = 0.025e-3/0.7
.ends gmpump_b
