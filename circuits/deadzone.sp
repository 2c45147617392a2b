.subckt deadzone_stage vdd vss a y
* nmos edges set the delay; nmos gate capacitance falls with the slow
* corner, so the stage spreads about 1.4 to 1 from ss to ff, against 1.7 for
* plain inverters
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ slow edge into the load
Np y a vdd vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07 $ fast edge, keeps both pulse edges delayed alike
Nc vss y vss vss nmos_lvt l=20n nfin=202 asej=9.895e-14 adej=9.272e-14 psej=1.287e-06 pdej=4.76e-07 $ 202 fins of gate, about 50 ps a stage at tt
.ends

.subckt deadzone_side vdd vss p en enb pz
* delay line
X1 vdd vss p d1 deadzone_stage
X2 vdd vss d1 d2 deadzone_stage
X3 vdd vss d2 d3 deadzone_stage
X4 vdd vss d3 d4 deadzone_stage
X5 vdd vss d4 d5 deadzone_stage
X6 vdd vss d5 pd deadzone_stage

* set while p and its delayed copy are both high
Nsn1 sb p x1 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, 125 MHz logic
Nsn2 x1 pd vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, 125 MHz logic
Nsp1 sb p vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Nsp2 sb pd vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic

* latch: set by sb low, cleared while pd is low
Nln1 q sb x2 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, latch
Nln2 x2 qb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, latch
Nlp1 q sb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, latch
Nlp2 q qb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch
Nln3 qb pd x3 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, latch
Nln4 x3 q vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, latch
Nlp3 qb pd vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch
Nlp4 qb q vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, latch

* output: latch with en high, the pulse itself with en low
Nmn1 a1 q x4 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, output select
Nmn2 x4 en vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, output select
Nmp1 a1 q vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output select
Nmp2 a1 en vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output select
Nmn3 a2 p x5 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, output select
Nmn4 x5 enb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ minimum, output select
Nmp3 a2 p vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output select
Nmp4 a2 enb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, output select
Nmn5 pz a1 x6 vss nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07 $ drives the pump, slipdet and 1 fF of wire
Nmn6 x6 a2 vss vss nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07 $ drives the pump, slipdet and 1 fF of wire
Nmp5 pz a1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the pump, slipdet and 1 fF of wire
Nmp6 pz a2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the pump, slipdet and 1 fF of wire

Cw1 d1 vss {0.15f*wscale}
Cw2 d2 vss {0.15f*wscale}
Cw3 d3 vss {0.15f*wscale}
Cw4 d4 vss {0.15f*wscale}
Cw5 d5 vss {0.15f*wscale}
Cw6 pd vss {0.15f*wscale}
Cw7 sb vss {0.15f*wscale}
Cw8 x1 vss {0.15f*wscale}
Cw9 q vss {0.15f*wscale}
Cw10 qb vss {0.15f*wscale}
Cw11 x2 vss {0.15f*wscale}
Cw12 x3 vss {0.15f*wscale}
Cw13 a1 vss {0.15f*wscale}
Cw14 a2 vss {0.15f*wscale}
Cw15 x4 vss {0.15f*wscale}
Cw16 x5 vss {0.15f*wscale}
Cw17 x6 vss {0.15f*wscale}
.ends

.subckt deadzone vdd vss up dn en upz dnz
Xup vdd vss up en enb upz deadzone_side
Xdn vdd vss dn en enb dnz deadzone_side

Nen1 enb en vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static
Nen2 enb en vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static

Cw1 enb vss {0.15f*wscale}
.ends
