.subckt outbuf_tspc vdd vss d clk q
* true single-phase flip-flop, rising edge of clk; its nodes are dynamic,
* which holds at the ring's 2.5 GHz and up
Na1 x1 d vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Na2 y1 clk x1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Na3 y1 d vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Nb1 y2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Nb2 y2 y1 x2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Nb3 x2 clk vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Nc1 qb y2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Nc2 qb clk x3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Nc3 x3 y2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at the ring rate
Nd1 q qb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, one gate load
Nd2 q qb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, one gate load

Cw1 x1 vss {0.15f*wscale}
Cw2 y1 vss {0.15f*wscale}
Cw3 y2 vss {0.15f*wscale}
Cw4 x2 vss {0.15f*wscale}
Cw5 qb vss {0.15f*wscale}
Cw6 x3 vss {0.15f*wscale}
.ends

.subckt outbuf vdd vss in oe out
* ring clock, squared
Ni1 ckb in vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ light load on the ring node
Ni2 ckb in vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ light load on the ring node
Ni3 ck ckb vss vss nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07 $ clocks both flip-flops and the gate
Ni4 ck ckb vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07 $ clocks both flip-flops and the gate

* oe is taken on a rising edge, given half a cycle to settle from
* metastability, and passed on at the falling edge, so the gate's enable
* only moves while ck is low and every output pulse is whole
Xs1 vdd vss oe ck s1 outbuf_tspc
Xs2 vdd vss s1 ckb en outbuf_tspc

* gate and spine driver
Ng1 g ck x1 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the 5-fin spine driver
Ng2 x1 en vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the 5-fin spine driver
Ng3 g ck vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the 5-fin spine driver
Ng4 g en vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the 5-fin spine driver
Nd1 out g vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ drives the spine input and 3 fF
Nd2 out g vdd vdd pmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ drives the spine input and 3 fF

Cw1 ckb vss {0.15f*wscale}
Cw2 ck vss {0.15f*wscale}
Cw3 s1 vss {0.15f*wscale}
Cw4 en vss {0.15f*wscale}
Cw5 g vss {0.15f*wscale}
Cw6 x1 vss {0.15f*wscale}
.ends
