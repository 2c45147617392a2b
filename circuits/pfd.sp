.subckt pfd_edge vdd vss clk rst rstb q qb
* armed flag: set while clk is low, cleared by rst
Nma1 m clk x1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, light internal load
Nma2 x1 mb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, light internal load
Nma3 m rst vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ reset must win quickly
Nmp1 x2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, light internal load
Nmp2 x2 mb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, light internal load
Nmp3 m rst x2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, light internal load
Nmi1 mb m vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, keeper
Nmi2 mb m vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, keeper

* output latch: set by clk and m, cleared by rstb
Nqn1 qb rstb y1 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ sets up on the clock edge
Nqn2 y1 clk y2 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ sets up on the clock edge
Nqn3 y2 m vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ sets up on the clock edge
Nqn4 y1 q vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, hold path only
Nqp1 qb rstb vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07 $ clears up within the reset pulse
Nqp2 qb q y3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, hold path only
Nqp3 y3 clk vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, hold path only
Nqp4 y3 m vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, hold path only
Nqi1 q qb vss vss nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07 $ drives the port
Nqi2 q qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07 $ drives the port

Cw1 m vss {0.15f*wscale}
Cw2 mb vss {0.15f*wscale}
Cw3 x1 vss {0.15f*wscale}
Cw4 x2 vss {0.15f*wscale}
Cw5 y1 vss {0.15f*wscale}
Cw6 y2 vss {0.15f*wscale}
Cw7 y3 vss {0.15f*wscale}
.ends

.subckt pfd vdd vss clks div rstn up dn
* reference clock buffer
Nci1 ckb clks vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ light load on clks
Nci2 ckb clks vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ light load on clks
Nci3 ck ckb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ drives four transmission gates
Nci4 ck ckb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ drives four transmission gates

* reference divide-by-2, master open while clks is low
Ntm1 m1 ckb s3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum switch
Ntm2 m1 ck s3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum switch
* master output held high in reset so the first clks edge sets ref2
Ntm3 m2 m1 z1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at 250 MHz
Ntm4 z1 rstn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at 250 MHz
Ntm5 m2 m1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at 250 MHz
Ntm6 m2 rstn vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, switches at 250 MHz
Ntm7 m3 m2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, keeper
Ntm8 m3 m2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, keeper
Ntm9 m1 ck m3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, keeper
Ntm10 m1 ckb m3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, keeper

* slave open while clks is high
Nts1 s1 ck m2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum switch
Nts2 s1 ckb m2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum switch
Nts3 ref2 s1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, pull-down of the nor2
Nts4 ref2 rdiv vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, pull-down of the nor2
Nts5 ref2 s1 z2 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up drives the up flip-flop clock
Nts6 z2 rdiv vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up drives the up flip-flop clock
Nts7 s3 ref2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, feedback and next data
Nts8 s3 ref2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, feedback and next data
Nts9 s1 ckb s3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, keeper
Nts10 s1 ck s3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, keeper

* divider reset from rstn
Nri1 rdiv rstn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static
Nri2 rdiv rstn vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static

* phase-frequency flip-flops
Xup vdd vss ref2 rst rstb up qbu pfd_edge
Xdn vdd vss div rst rstb dn qbd pfd_edge

* reset while up and dn are both high, or rstn is low
Nrn1 rst rstn w1 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ lets rst fall quickly at the end of the reset
Nrn2 w1 qbu vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ lets rst fall quickly at the end of the reset
Nrn3 w1 qbd vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ lets rst fall quickly at the end of the reset
Nrp1 rst rstn vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ rstn path is static
Nrp2 rst qbu w2 vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07 $ fast stacked pull-up keeps the reset pulse on nmos edges
Nrp3 w2 qbd vdd vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07 $ fast stacked pull-up keeps the reset pulse on nmos edges
Nrb1 rstb rst vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ pulls rstb down into its gate load
Nrb2 rstb rst vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07 $ release edge is not critical
* gate load on rstb sets the reset pulse; gate capacitance falls with the slow
* corner, so this delay spreads less over corners than a wire load would
Nrc1 rcd rstb vss vss nmos_lvt l=20n nfin=38 asej=2.155e-14 adej=1.744e-14 psej=6.81e-07 pdej=1.36e-07 $ sets the reset pulse, 22 to 36 ps over corners
Nrc2 rcd rstb vdd vdd pmos_lvt l=20n nfin=38 asej=2.155e-14 adej=1.744e-14 psej=6.81e-07 pdej=1.36e-07 $ sets the reset pulse, 22 to 36 ps over corners

Cw1 ckb vss {0.15f*wscale}
Cw2 ck vss {0.15f*wscale}
Cw3 m1 vss {0.15f*wscale}
Cw4 m2 vss {0.15f*wscale}
Cw5 m3 vss {0.15f*wscale}
Cw6 z1 vss {0.15f*wscale}
Cw7 s1 vss {0.15f*wscale}
Cw8 s3 vss {0.15f*wscale}
Cw9 z2 vss {0.15f*wscale}
Cw10 ref2 vss {0.15f*wscale}
Cw11 rdiv vss {0.15f*wscale}
Cw12 rst vss {0.15f*wscale}
Cw13 rstb vss {0.15f*wscale}
Cw14 qbu vss {0.15f*wscale}
Cw15 qbd vss {0.15f*wscale}
Cw16 w1 vss {0.15f*wscale}
Cw17 w2 vss {0.15f*wscale}
Cw18 rcd vss {0.15f*wscale}
.ends
