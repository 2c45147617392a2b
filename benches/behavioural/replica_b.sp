.subckt replica_b vdd vss vctrl en vbp vbn params: ibias=10u
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}

* 10 uA into a diode-connected two-fin device, as in the block benches
Bbias vdd vbn I = {ibias}*bit(v(en,vss))
Nbias vbn vbn vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
* dc path while en is low; it takes 0.3 uA of the 10 uA
Rleak vbn vss 1meg

* header bias mirrors the footer current at vctrl
Nfoot mid vctrl vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Bswitch vbp mid I = 1m*bit(v(en,vss))*v(vbp,mid)
Nhead vbp vbp vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07

* dc paths while en is low
Rhead vbp vdd 100meg
Rmid mid vss 100meg
.ends replica_b
