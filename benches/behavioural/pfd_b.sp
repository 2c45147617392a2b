.subckt pfd_b vdd vss clks div rstn up dn params: g=2m
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func clk_lo(x) {1 - ease((x - 0.15*v(vdd,vss))/(0.2*max(v(vdd,vss), 0.1)))}
.func clk_hi(x) {ease((x - 0.65*v(vdd,vss))/(0.2*max(v(vdd,vss), 0.1)))}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

Bgo go vss V = bit(v(rstn,vss))*(time > 0 ? 1 : 0)

* reference divided by 2, low in reset, rises on the first clks edge after it
Brm vss rm I = {g}*clk_lo(v(clks,vss))*(v(vdd,vss)*(1 - hi(v(rs,vss))) - v(rm,vss))
Crm rm vss 10f
Brs vss rs I = {g}*v(go,vss)*clk_hi(v(clks,vss))*(v(rm,vss) - v(rs,vss)) - {g}*(1 - v(go,vss))*v(rs,vss)
Crs rs vss 10f
Bref2 ref2i vss V = v(vdd,vss)*hi(v(rs,vss))
Rref2 ref2i ref2 1k
Cref2 ref2 vss 4f

* up and dn flip-flops with d high, cleared by the delayed and of both
Bclear clear vss V = v(go,vss)*(1 - hi(v(rd,vss)))
Bum vss um I = {g}*v(clear,vss)*clk_lo(v(ref2,vss))*(v(vdd,vss) - v(um,vss)) - 5*{g}*(1 - v(clear,vss))*v(um,vss)
Cum um vss 10f
Bus vss us I = {g}*v(clear,vss)*clk_hi(v(ref2,vss))*(v(um,vss) - v(us,vss)) - 5*{g}*(1 - v(clear,vss))*v(us,vss)
Cus us vss 10f
Bdm vss dm I = {g}*v(clear,vss)*clk_lo(v(div,vss))*(v(vdd,vss) - v(dm,vss)) - 5*{g}*(1 - v(clear,vss))*v(dm,vss)
Cdm dm vss 10f
Bds vss ds I = {g}*v(clear,vss)*clk_hi(v(div,vss))*(v(dm,vss) - v(ds,vss)) - 5*{g}*(1 - v(clear,vss))*v(ds,vss)
Cds ds vss 10f

* reset delay sets a pulse of about 30 ps
Band andi vss V = v(vdd,vss)*hi(v(us,vss))*hi(v(ds,vss))
Rand andi rd 1k
Crd rd vss 50f

Bup upi vss V = v(vdd,vss)*hi(v(us,vss))
Rup upi up 1k
Cup up vss 4f
Bdn dni vss V = v(vdd,vss)*hi(v(ds,vss))
Rdn dni dn 1k
Cdn dn vss 4f

* leaks give the held nodes a dc path
Rkrm rm vss 1e10
Rkrs rs vss 1e10
Rkum um vss 1e10
Rkus us vss 1e10
Rkdm dm vss 1e10
Rkds ds vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.025e-3/0.7
.ends pfd_b
