.subckt div2 vdd vss clk q qb

* input buffer
Nin1 ckb clk vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, light load on the ring node
Nip1 ckb clk vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, light load on the ring node
Nin2 ck ckb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, drives four clocked gates
Nip2 ck ckb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, drives four clocked gates

* tspc toggle, y fed back as data
Np1 a1 y vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, precharge stage
Np2 a ck a1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, precharge stage
Nn1 a y vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, precharge stage
Np3 b ck vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, precharges b in half a period
Nn2 b a b1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, evaluates b
Nn3 b1 ck vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, evaluates b
Np4 y b vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output stage
Nn4 y ck y1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output stage
Nn5 y1 b vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output stage

* outputs
Nqn q y vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, drives the divider clock and 1 fF
Nqp q y vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, drives the divider clock and 1 fF
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, qb has no clock load
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, qb has no clock load

* wire loads
Cw1 ckb vss {0.15f*wscale}
Cw2 ck vss {0.15f*wscale}
Cw3 a1 vss {0.15f*wscale}
Cw4 a vss {0.15f*wscale}
Cw5 b vss {0.15f*wscale}
Cw6 b1 vss {0.15f*wscale}
Cw7 y vss {0.15f*wscale}
Cw8 y1 vss {0.15f*wscale}
.ends div2
