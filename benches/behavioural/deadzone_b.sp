.subckt deadzone_b vdd vss up dn en upz dnz params: zone=280p
.func clip(x) {min(max(x, 0), 1)}
.func ease(x) {clip(x)*clip(x)*(3 - 2*clip(x))}
.func hi(x) {ease((x - 0.3*v(vdd,vss))/(0.4*max(v(vdd,vss), 0.1)))}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

* each pulse is delayed by the zone and passed only if it lasted longer than the zone
Bua uai vss V = v(vdd,vss)*hi(v(up,vss))
Tu uai vss ud vss z0=1k td={zone}
Rud ud vss 1k
Bur vss ur I = 1m*hi(v(up,vss)) - 0.1*v(ur,vss)*(1 - hi(v(up,vss)))*(1 - hi(v(ud,vss)))
Cur ur vss 1p
Bupz upzi vss V = v(vdd,vss)*hi(v(ud,vss))*(1 - bit(v(en,vss))*(1 - ease((v(ur,vss) - 1e9*{zone})/0.01 + 0.5)))
Rupz upzi upz 1k
Cupz upz vss 4f

Bda dai vss V = v(vdd,vss)*hi(v(dn,vss))
Td dai vss dd vss z0=1k td={zone}
Rdd dd vss 1k
Bdr vss dr I = 1m*hi(v(dn,vss)) - 0.1*v(dr,vss)*(1 - hi(v(dn,vss)))*(1 - hi(v(dd,vss)))
Cdr dr vss 1p
Bdnz dnzi vss V = v(vdd,vss)*hi(v(dd,vss))*(1 - bit(v(en,vss))*(1 - ease((v(dr,vss) - 1e9*{zone})/0.01 + 0.5)))
Rdnz dnzi dnz 1k
Cdnz dnz vss 4f

* leaks give the held nodes a dc path
Rkur ur vss 1e10
Rkdr dr vss 1e10

* supply current of the power budget
Bsupply vdd vss I = 0.025e-3/0.7
.ends deadzone_b
