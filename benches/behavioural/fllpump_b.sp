.subckt fllpump_b vdd vss upz dnz vbn en vctrl params: ipump=50u
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

* upz sources and dnz sinks, with the output compliance of a real pump
Bout vss vctrl I = {ipump}*bit(v(en,vss))*(hi(v(upz,vss))*tanh(10*v(vdd,vctrl)) - hi(v(dnz,vss))*tanh(10*v(vctrl,vss)))

* supply current of the power budget
Bsupply vdd vss I = 0.025e-3/0.7
.ends fllpump_b
