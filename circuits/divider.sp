.subckt divider vdd vss clk rstn n0 n1 n2 n3 n4 div

* clock buffer
xck1 vdd vss clk ckb divider_inv fins=2
xck2 vdd vss ckb ck divider_inv fins=4

* reset synchroniser, rb high reloads n every cycle
xrst vdd vss rstn ck rb divider_tspc

* count registers, yk is the inverse of bit k
xf0 vdd vss d0 ck y0 divider_tspc
xf1 vdd vss d1 ck y1 divider_tspc
xf2 vdd vss d2 ck y2 divider_tspc
xf3 vdd vss d3 ck y3 divider_tspc
xf4 vdd vss d4 ck y4 divider_tspc
xq0 vdd vss y0 q0 divider_inv fins=2 $ 2 fins, q starts the borrow ripple
xq1 vdd vss y1 q1 divider_inv fins=2 $ 2 fins, q starts the borrow ripple
xq2 vdd vss y2 q2 divider_inv fins=2 $ 2 fins, q starts the borrow ripple
xq3 vdd vss y3 q3 divider_inv fins=2 $ 2 fins, q starts the borrow ripple
xq4 vdd vss y4 q4 divider_inv fins=2 $ 2 fins, q starts the borrow ripple
xqb0 vdd vss q0 qb0 divider_inv fins=2 $ 2 fins, drives the 2-fin load stack
xqb1 vdd vss q1 qb1 divider_inv fins=2 $ 2 fins, drives the 2-fin load stack
xqb2 vdd vss q2 qb2 divider_inv fins=2 $ 2 fins, drives the 2-fin load stack
xqb3 vdd vss q3 qb3 divider_inv fins=2 $ 2 fins, drives the 2-fin load stack
xqb4 vdd vss q4 qb4 divider_inv fins=2 $ 2 fins, drives the 2-fin load stack

* borrow chain, zk high while the bits below k are zero
xz2 vdd vss q0 q1 z2 divider_nor2
xzb2 vdd vss z2 zb2 divider_inv fins=2 $ 2 fins, borrow ripple within a cycle at ss
xz3 vdd vss zb2 q2 z3 divider_nor2
xzb3 vdd vss z3 zb3 divider_inv fins=2 $ 2 fins, borrow ripple within a cycle at ss
xz4 vdd vss zb3 q3 z4 divider_nor2
xzb4 vdd vss z4 zb4 divider_inv fins=2 $ 2 fins, borrow ripple within a cycle at ss

* count down, bit k toggles when zk is high
xt1 vdd vss q1 qb1 qb0 q0 t1 divider_mux
xt2 vdd vss q2 qb2 z2 zb2 t2 divider_mux
xt3 vdd vss q3 qb3 z3 zb3 t3 divider_mux
xt4 vdd vss q4 qb4 z4 zb4 t4 divider_mux

* reload n after the count of 1, or every cycle in reset
xd0 vdd vss qb0 n0 load loadb d0 divider_mux
xd1 vdd vss t1 n1 load loadb d1 divider_mux
xd2 vdd vss t2 n2 load loadb d2 divider_mux
xd3 vdd vss t3 n3 load loadb d3 divider_mux
xd4 vdd vss t4 n4 load loadb d4 divider_mux

* loadb is low at the count of 1 and in reset
Nl1 loadb rb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nl2 loadb q0 l2 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, five-high stack, load in time at ss
Nl3 l2 qb1 l3 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, five-high stack, load in time at ss
Nl4 l3 qb2 l4 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, five-high stack, load in time at ss
Nl5 l4 qb3 l5 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, five-high stack, load in time at ss
Nl6 l5 qb4 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, five-high stack, load in time at ss
Nl7 l7 rb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, ends the load in time at ss
Nl8 loadb q0 l7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nl9 loadb qb1 l7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nl10 loadb qb2 l7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nl11 loadb qb3 l7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nl12 loadb qb4 l7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
xld vdd vss loadb load divider_inv fins=2

* div is high from count N down to count 9, one cycle late, and low in reset
Nv1 ddiv rb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv2 ddiv qb4 v2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv3 v2 qb3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv4 v2 qb2 v4 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv5 v4 qb1 v5 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv6 v5 qb0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv7 v7 rb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv8 ddiv qb4 v7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv9 v9 qb3 v7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv10 ddiv qb2 v9 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv11 ddiv qb1 v9 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
Nv12 ddiv qb0 v9 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static gate
xdf vdd vss ddiv ck ydiv divider_tspc
xout vdd vss ydiv div divider_inv fins=2

* wire loads
Cw1 ckb vss {0.15f*wscale}
Cw2 ck vss {0.15f*wscale}
Cw3 rb vss {0.15f*wscale}
Cw4 d0 vss {0.15f*wscale}
Cw5 d1 vss {0.15f*wscale}
Cw6 d2 vss {0.15f*wscale}
Cw7 d3 vss {0.15f*wscale}
Cw8 d4 vss {0.15f*wscale}
Cw9 y0 vss {0.15f*wscale}
Cw10 y1 vss {0.15f*wscale}
Cw11 y2 vss {0.15f*wscale}
Cw12 y3 vss {0.15f*wscale}
Cw13 y4 vss {0.15f*wscale}
Cw14 q0 vss {0.15f*wscale}
Cw15 q1 vss {0.15f*wscale}
Cw16 q2 vss {0.15f*wscale}
Cw17 q3 vss {0.15f*wscale}
Cw18 q4 vss {0.15f*wscale}
Cw19 qb0 vss {0.15f*wscale}
Cw20 qb1 vss {0.15f*wscale}
Cw21 qb2 vss {0.15f*wscale}
Cw22 qb3 vss {0.15f*wscale}
Cw23 qb4 vss {0.15f*wscale}
Cw24 z2 vss {0.15f*wscale}
Cw25 z3 vss {0.15f*wscale}
Cw26 z4 vss {0.15f*wscale}
Cw27 zb2 vss {0.15f*wscale}
Cw28 zb3 vss {0.15f*wscale}
Cw29 zb4 vss {0.15f*wscale}
Cw30 t1 vss {0.15f*wscale}
Cw31 t2 vss {0.15f*wscale}
Cw32 t3 vss {0.15f*wscale}
Cw33 t4 vss {0.15f*wscale}
Cw34 load vss {0.15f*wscale}
Cw35 loadb vss {0.15f*wscale}
Cw36 l2 vss {0.15f*wscale}
Cw37 l3 vss {0.15f*wscale}
Cw38 l4 vss {0.15f*wscale}
Cw39 l5 vss {0.15f*wscale}
Cw40 l7 vss {0.15f*wscale}
Cw41 ddiv vss {0.15f*wscale}
Cw42 v2 vss {0.15f*wscale}
Cw43 v4 vss {0.15f*wscale}
Cw44 v5 vss {0.15f*wscale}
Cw45 v7 vss {0.15f*wscale}
Cw46 v9 vss {0.15f*wscale}
Cw47 ydiv vss {0.15f*wscale}
.ends divider

* true single-phase flip-flop, y = not d after the rising edge of ck
.subckt divider_tspc vdd vss d ck y
Np1 a1 d vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, precharge stage
Np2 a ck a1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, precharge stage
Nn1 a d vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, precharge stage
Np3 b ck vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, precharges b in half a period
Nn2 b a b1 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, b falls before y can glitch
Nn3 b1 ck vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, b falls before y can glitch
Np4 y b vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output stage
Nn4 y ck y1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output stage
Nn5 y1 b vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output stage
Cw1 a1 vss {0.15f*wscale}
Cw2 a vss {0.15f*wscale}
Cw3 b vss {0.15f*wscale}
Cw4 b1 vss {0.15f*wscale}
Cw5 y1 vss {0.15f*wscale}
.ends divider_tspc

.subckt divider_inv vdd vss a y params: fins=1
Nn y a vss vss nmos_lvt l=20n nfin={fins} asej={6.75e-16*fins} adej={6.75e-16*fins} psej={5e-08+2.7e-08*fins} pdej={5e-08+2.7e-08*fins} $ set per use
Np y a vdd vdd pmos_lvt l=20n nfin={fins} asej={6.75e-16*fins} adej={6.75e-16*fins} psej={5e-08+2.7e-08*fins} pdej={5e-08+2.7e-08*fins} $ set per use
.ends divider_inv

.subckt divider_nor2 vdd vss a b y
Nn1 y a vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, pull-down is parallel
Nn2 y b vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, pull-down is parallel
Np1 y1 a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, series pull-up sets the borrow ripple
Np2 y b y1 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, series pull-up sets the borrow ripple
Cw1 y1 vss {0.15f*wscale}
.ends divider_nor2

* y = b when s is high, a when s is low
.subckt divider_mux vdd vss a b s sb y
Nan y sb a vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, drives one gate pair
Nap y s a vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, drives one gate pair
Nbn y s b vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, drives one gate pair
Nbp y sb b vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, drives one gate pair
.ends divider_mux
