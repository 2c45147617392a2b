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

* delay cell: x precharged while a is low, discharged through Rd once a rises.
* vbn is left open, since the constant-gm current on it rises about 1.7 times from
* -40 to 125 C
* 16 fins bring k4 to 98.5% of vdd before the next ramp at code 31 as an
* oscillator at ff and 125 C, 12 fins to 97.5%
Npre x a vdd vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=4.82e-07 pdej=4.82e-07
* 16.1 ps a code at tt
Rd x s {19k*rscale}
* on the far side of Rd, so its drain junction is not on x
Ndis s a vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07

* trim bank, 18 gate fins a code behind transmission gates. Gate capacitance
* moves against the resistor at ss and ff, and the step holds at 15.4 to
* 16.5 ps a code over tt, ss and ff
Xtb0 vdd vss t0 tb0 pulser_inv n=1 p=1
Xtb1 vdd vss t1 tb1 pulser_inv n=1 p=1
Xtb2 vdd vss t2 tb2 pulser_inv n=1 p=1
Xtb3 vdd vss t3 tb3 pulser_inv n=1 p=1
Xtb4 vdd vss t4 tb4 pulser_inv n=1 p=1
* switch fins in proportion to the capacitor from bit 2 up
Nn0 x t0 k0 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Np0 x tb0 k0 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nn1 x t1 k1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Np1 x tb1 k1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nn2 x t2 k2 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Np2 x tb2 k2 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nn3 x t3 k3 vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Np3 x tb3 k3 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nn4 x t4 k4 vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Np4 x tb4 k4 vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Nk0 vss k0 vss vss nmos_lvt l=20n nfin=18 asej=1.215e-14 adej=8.262e-15 psej=5.86e-07 pdej=6.8e-08
Nk1 vss k1 vss vss nmos_lvt l=20n nfin=36 asej=2.041e-14 adej=1.652e-14 psej=6.54e-07 pdej=1.36e-07
Nk2 vss k2 vss vss nmos_lvt l=20n nfin=72 asej=3.823e-14 adej=3.305e-14 psej=8.84e-07 pdej=2.04e-07
Nk3 vss k3 vss vss nmos_lvt l=20n nfin=144 asej=7.232e-14 adej=6.61e-14 psej=1.15e-06 pdej=3.4e-07
Nk4 vss k4 vss vss nmos_lvt l=20n nfin=288 asej=1.391e-13 adej=1.322e-13 psej=1.508e-06 pdej=6.12e-07

* threshold, 2 and 4 fins. A 1 and 2 fin inverter bowed the code line by
* 0.24 codes at tt, this one by 0.18
Xix vdd vss x xn pulser_inv n=2 p=4
Xixb vdd vss xn xb pulser_inv

* the oscillator's return path, loaded by gate capacitors so that it slows
* with the trim bank. With 2 fF capacitors the period step was 0.946 of the
* width step at ff and 125 C, and 50 fins hold it at 0.990 to 1.016 over the
* corners and the two crossings
Xd1 vdd vss xb xd1 pulser_inv n=1 p=1
Xd2 vdd vss xd1 xd2 pulser_inv n=1 p=1
Xd3 vdd vss xd2 xd3 pulser_inv n=1 p=1
Xd4 vdd vss xd3 xd4 pulser_inv n=1 p=1
Nc1 vss xd1 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07
Nc2 vss xd2 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07
Nc3 vss xd3 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07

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
Cw7 tb0 vss {0.15f*wscale}
Cw8 tb1 vss {0.15f*wscale}
Cw9 tb2 vss {0.15f*wscale}
Cw10 tb3 vss {0.15f*wscale}
Cw11 tb4 vss {0.15f*wscale}
Cw12 k0 vss {0.15f*wscale}
Cw13 k1 vss {0.15f*wscale}
Cw14 k2 vss {0.15f*wscale}
Cw15 k3 vss {0.15f*wscale}
Cw16 k4 vss {0.15f*wscale}
Cw17 xn vss {0.15f*wscale}
Cw18 xb vss {0.15f*wscale}
Cw19 g1 vss {0.15f*wscale}
Cw20 g2 vss {0.15f*wscale}
Cw21 xd1 vss {0.15f*wscale}
Cw22 xd2 vss {0.15f*wscale}
Cw23 xd3 vss {0.15f*wscale}
Cw24 xd4 vss {0.15f*wscale}
.ends pulser
