.subckt pulser_inv vdd vss a y params: n=2 p=2
* 2 fins drive a few gates in under 10 ps
Nn y a vss vss nmos_lvt l=20n nfin={n} asej={6.75e-16*n} adej={6.75e-16*n} psej={5e-08+2.7e-08*n} pdej={5e-08+2.7e-08*n}
Np y a vdd vdd pmos_lvt l=20n nfin={p} asej={6.75e-16*p} adej={6.75e-16*p} psej={5e-08+2.7e-08*p} pdej={5e-08+2.7e-08*p}
.ends pulser_inv

.subckt pulser_nand2 vdd vss a b y
Nna y a mid vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nnb mid b vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cmid mid vss {0.15f*wscale}
.ends pulser_nand2

.subckt pulser_nor2 vdd vss a b y
* 3-fin pmos stack balances the 2-fin nmos
Nna y a vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nnb y b vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Npa mid a vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Npb y b mid vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Cmid mid vss {0.15f*wscale}
.ends pulser_nor2

.subckt pulser vdd vss clks vbn en osc t0 t1 t2 t3 t4 pulse posc

* input select: clks, or the cell's own output with osc high
Xio vdd vss osc oscb pulser_inv
Xm1 vdd vss clks oscb m1 pulser_nand2
Xm2 vdd vss xd4 osc m2 pulser_nand2
Xm3 vdd vss m1 m2 a pulser_nand2

* delay cell: x precharged while a is low, ramps down on 25 uA once a rises
* 12 fins restore 34 fF to 90% of vdd in 82 ps at tt
Npre x a vdd vdd pmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=3.74e-07 pdej=3.74e-07
* 4 fins, well above the current source's drop
Ndis x a s vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
* 5 fins, 25 uA from vbn, about 14 ps a fF at tt
Ncs s vbl vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07

* local bias filter keeps the ramp's kick off the shared vbn
Rvb vbn vbl {50k*rscale}
Cvb vbl vss {20f*cscale}

* trim capacitors, 1.025 fF a code, so that the fixed load on x stays near
* three codes with junctions in; switches of 1 to 5 fins settle each
* capacitor with a time constant under 18 ps at tt
C0 x c0 {1.025f*cscale}
C1 x c1 {2.05f*cscale}
C2 x c2 {4.1f*cscale}
C3 x c3 {8.2f*cscale}
C4 x c4 {16.4f*cscale}
Nt0 c0 t0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nt1 c1 t1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nt2 c2 t2 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nt3 c3 t3 vss vss nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nt4 c4 t4 vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07

* threshold, 1-fin nmos to load x least; the 2-fin pmos trips it early,
* which shortens the fixed part of the width
Xix vdd vss x xn pulser_inv n=1 p=2
Xixb vdd vss xn xb pulser_inv

* the oscillator's return path is delayed about 100 ps, so that x is fully
* precharged before the next ramp and the period follows the trimmed ramp
Xd1 vdd vss xb xd1 pulser_inv n=1 p=1
Xd2 vdd vss xd1 xd2 pulser_inv n=1 p=1
Xd3 vdd vss xd2 xd3 pulser_inv n=1 p=1
Xd4 vdd vss xd3 xd4 pulser_inv n=1 p=1
Cd1 xd1 vss {2f*cscale}
Cd2 xd2 vss {2f*cscale}
Cd3 xd3 vss {2f*cscale}

* outputs: pulse while a and xb are high, posc follows xb with osc high
Xg1 vdd vss a xb g1 pulser_nand2
Xg2 vdd vss en oscb g2 pulser_nand2
Xg3 vdd vss g1 g2 pulse pulser_nor2
Xg4 vdd vss xn oscb posc pulser_nor2

Cw1 oscb vss {0.15f*wscale}
Cw2 m1 vss {0.15f*wscale}
Cw3 m2 vss {0.15f*wscale}
Cw4 a vss {0.15f*wscale}
Cw5 x vss {0.15f*wscale}
Cw6 s vss {0.15f*wscale}
Cw7 c0 vss {0.15f*wscale}
Cw8 c1 vss {0.15f*wscale}
Cw9 c2 vss {0.15f*wscale}
Cw10 c3 vss {0.15f*wscale}
Cw11 c4 vss {0.15f*wscale}
Cw12 xn vss {0.15f*wscale}
Cw13 xb vss {0.15f*wscale}
Cw14 g1 vss {0.15f*wscale}
Cw15 g2 vss {0.15f*wscale}
Cw16 xd1 vss {0.15f*wscale}
Cw17 xd2 vss {0.15f*wscale}
Cw18 xd3 vss {0.15f*wscale}
Cw19 xd4 vss {0.15f*wscale}
Cw20 vbl vss {0.15f*wscale}
.ends pulser
