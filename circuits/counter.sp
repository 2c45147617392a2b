.subckt counter vdd vss ring posc sel gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11

* input buffers keep the ring node light and restore its swing
Nrn rb ring vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, two gates of load on the ring node
Nrp rb ring vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, two gates of load on the ring node
Non pb posc vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, two gates of load on posc
Nop pb posc vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, two gates of load on posc

* source select
Nsbn selb sel vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static select
Nsbp selb sel vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, static select
Nmrn mc selb rb vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, four gates behind it at 12 GHz
Nmrp mc sel rb vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, four gates behind it at 12 GHz
Nmpn mc sel pb vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, four gates behind it
Nmpp mc selb pb vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, four gates behind it

* enable latch, open while mc is low so that gating never cuts a pulse
Ne1 e1 gate vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch
Ne2 ex mc e1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch
Ne3 ex gate vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch
Ne4 e2 ex vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch
Ne5 en mc e2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch
Ne6 en ex vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch

* gated clock, high while disabled, with en above mc so that the off stack draws nothing
Ng1 c0 en g1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, drives one stage at 12 GHz
Ng2 g1 mc vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, drives one stage at 12 GHz
Ng3 c0 en vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, drives one stage at 12 GHz
Ng4 c0 mc vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, drives one stage at 12 GHz
Nc0n c0b c0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, complement for stage 0
Nc0p c0b c0 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 1 fin, complement for stage 0

* ripple stages, each toggles as the one before falls
x0 vdd vss c0 c0b clr q0 qb0 counter_tff qf=2 $ 2-fin q, its 1 fF sits in the toggle loop
x1 vdd vss qb0 q0 clr q1 qb1 counter_tff
x2 vdd vss qb1 q1 clr q2 qb2 counter_tff
x3 vdd vss qb2 q2 clr q3 qb3 counter_tff
x4 vdd vss qb3 q3 clr q4 qb4 counter_tff
x5 vdd vss qb4 q4 clr q5 qb5 counter_tff
x6 vdd vss qb5 q5 clr q6 qb6 counter_tff
x7 vdd vss qb6 q6 clr q7 qb7 counter_tff
x8 vdd vss qb7 q7 clr q8 qb8 counter_tff
x9 vdd vss qb8 q8 clr q9 qb9 counter_tff
x10 vdd vss qb9 q9 clr q10 qb10 counter_tff
x11 vdd vss qb10 q10 clr q11 qb11 counter_tff

* wire loads
Cw0 rb vss {0.15f*wscale}
Cw00 pb vss {0.15f*wscale}
Cw1 selb vss {0.15f*wscale}
Cw2 mc vss {0.15f*wscale}
Cw3 e1 vss {0.15f*wscale}
Cw4 ex vss {0.15f*wscale}
Cw5 e2 vss {0.15f*wscale}
Cw6 en vss {0.15f*wscale}
Cw7 g1 vss {0.15f*wscale}
Cw8 c0 vss {0.15f*wscale}
Cw9 c0b vss {0.15f*wscale}
Cw10 qb0 vss {0.15f*wscale}
Cw11 qb1 vss {0.15f*wscale}
Cw12 qb2 vss {0.15f*wscale}
Cw13 qb3 vss {0.15f*wscale}
Cw14 qb4 vss {0.15f*wscale}
Cw15 qb5 vss {0.15f*wscale}
Cw16 qb6 vss {0.15f*wscale}
Cw17 qb7 vss {0.15f*wscale}
Cw18 qb8 vss {0.15f*wscale}
Cw19 qb9 vss {0.15f*wscale}
Cw20 qb10 vss {0.15f*wscale}
Cw21 qb11 vss {0.15f*wscale}
.ends counter

* static toggle flip-flop on the rising edge of ck, cleared to q = 0 while ck is high
.subckt counter_tff vdd vss ck ckb clr q qb params: qf=1
Nm1 m ckb q vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, master input
Nm2 m ck q vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, master input
Nm3 mb m vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, master gate
Nm4 mb clr vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, clear
Nm5 m1 clr vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, clear
Nm6 mb m m1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, master gate
Nm7 m2 mb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, master keeper
Nm8 m2 mb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, master keeper
Nm9 m ck m2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, master keeper
Nm10 m ckb m2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, master keeper
Ns1 s ck mb vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, slave input
Ns2 s ckb mb vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, slave input
Ns3 qb s vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, slave gate
Ns4 qb s vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, slave gate
Ns5 q qb vss vss nmos_lvt l=20n nfin={qf} asej={6.75e-16*qf} adej={6.75e-16*qf} psej={5e-08+2.7e-08*qf} pdej={5e-08+2.7e-08*qf} $ set per stage, drives 1 fF to the logic
Ns6 q qb vdd vdd pmos_lvt l=20n nfin={qf} asej={6.75e-16*qf} adej={6.75e-16*qf} psej={5e-08+2.7e-08*qf} pdej={5e-08+2.7e-08*qf} $ set per stage, drives 1 fF to the logic
Ns7 s ckb q vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, slave keeper
Ns8 s ck q vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, slave keeper
Cw1 m vss {0.15f*wscale}
Cw2 mb vss {0.15f*wscale}
Cw3 m1 vss {0.15f*wscale}
Cw4 m2 vss {0.15f*wscale}
Cw5 s vss {0.15f*wscale}
.ends counter_tff
