.subckt slipdet_cmp vdd vss inx refx iny refy clk vbp ox oy
* strongarm latch with pmos inputs for the low common mode of sp and sn; ox
* goes high when inx - iny lies below refy - refx. The signal pair and the
* reference pair have tails of their own, so each pair's current split
* depends on its own difference only, and the threshold does not move with
* the common mode of sp and sn. The tails run while clk is high too, so the
* split is settled when the latch is released. Each tail is a stack of three
* that keeps the two tails equal although their drains sit at different
* voltages.
Nts1 ts1 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail, 4 fins against the 5-fin diode at 5 uA
Nts2 ts2 vbp ts1 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Nts3 ts vbp ts2 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Ntr1 tr1 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Ntr2 tr2 vbp tr1 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Ntr3 tr vbp tr2 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Nix a inx ts vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ signal input, 2 fins for 12 mV offset sigma
Niy b iny ts vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ signal input, 2 fins for 12 mV offset sigma
Nrx a refx tr vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ reference input, matches the signal pair
Nry b refy tr vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ reference input, matches the signal pair
Npx ox oy a vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch regenerates in a few ps
Npy oy ox b vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch regenerates in a few ps
Nnx ox oy vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch regenerates in a few ps
Nny oy ox vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, latch regenerates in a few ps
Nsx ox clk vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, reset while clk is high
Nsy oy clk vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, reset while clk is high
Nsa a clk vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ sinks the 8 uA of both tails while clk is high
Nsb b clk vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ sinks the 8 uA of both tails while clk is high

Cw1 ts vss {0.15f*wscale}
Cw2 tr vss {0.15f*wscale}
Cw3 a vss {0.15f*wscale}
Cw4 b vss {0.15f*wscale}
Cw5 ts1 vss {0.15f*wscale}
Cw6 ts2 vss {0.15f*wscale}
Cw7 tr1 vss {0.15f*wscale}
Cw8 tr2 vss {0.15f*wscale}
.ends

.subckt slipdet vdd vss sp sn pulse upz dnz vbn clr slip
* reference pair: 0.429 and 0.214 of vdd, 0.15 V apart at 0.7 V. The pairs
* balance statically at the reference difference, but the latch decides
* while its inner nodes rise, so the threshold is near 0.125 V at tt. With
* the junctions' load on the latch, 0.2 V apart gave 137 mV at tt and no
* trip at a common mode of 0.15 V and ss.
R1 vdd rh {160k*rscale}
R2 rh rl {60k*rscale}
R3 rl vss {60k*rscale}

* tail bias from vbn, 5 uA
Nb1 vbp vbn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ half the 10 uA of 2 fins at vbn
Nb2 vbp vbp b1 vdd pmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ three 5-fin devices in series, tail mirror diode
Nb3 b1 vbp b2 vdd pmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ three 5-fin devices in series, tail mirror diode
Nb4 b2 vbp vdd vdd pmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ three 5-fin devices in series, tail mirror diode

* the comparators reset while pulse is high and decide on its falling
* edge, inside the hold, so their kickback lands after the gmpump's window
Xp vdd vss sn rh sp rl pulse vbp op opb slipdet_cmp
Xn vdd vss sp rh sn rl pulse vbp on onb slipdet_cmp

* set when a comparator has decided and the other side has fallen back
Nip1 opn op vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Nip2 opn op vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Nin1 onn on vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Nin2 onn on vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Ngp1 cp opn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Ngp2 cp opb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Ngp3 cp opn g1 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Ngp4 g1 opb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Ngn1 cn onn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Ngn2 cn onb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Ngn3 cn onn g2 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Ngn4 g2 onb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down

* set: either comparator, upz or dnz
Nsa1 sa cp vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Nsa2 sa cn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Nsa3 sa cp g3 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nsa4 g3 cn vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nsb1 sb upz vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Nsb2 sb dnz vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Nsb3 sb upz g4 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nsb4 g4 dnz vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nss1 s sa g5 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Nss2 g5 sb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Nss3 s sa vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic
Nss4 s sb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 250 MHz logic

* sticky flag, clr wins over set
Nfa1 y slip vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, flag latch
Nfa2 y s vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, flag latch
Nfa3 y slip g6 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nfa4 g6 s vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nfb1 slip clr vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the port and the logic's synchroniser
Nfb2 slip y vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the port and the logic's synchroniser
Nfb3 slip clr g7 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ drives the port and the logic's synchroniser
Nfb4 g7 y vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ drives the port and the logic's synchroniser

Cw1 vbp vss {0.15f*wscale}
Cw2 b1 vss {0.15f*wscale}
Cw3 b2 vss {0.15f*wscale}
Cw4 rh vss {0.15f*wscale}
Cw5 rl vss {0.15f*wscale}
Cw6 op vss {0.15f*wscale}
Cw7 opb vss {0.15f*wscale}
Cw8 on vss {0.15f*wscale}
Cw9 onb vss {0.15f*wscale}
Cw10 opn vss {0.15f*wscale}
Cw11 onn vss {0.15f*wscale}
Cw12 cp vss {0.15f*wscale}
Cw13 cn vss {0.15f*wscale}
Cw14 g1 vss {0.15f*wscale}
Cw15 g2 vss {0.15f*wscale}
Cw16 sa vss {0.15f*wscale}
Cw17 sb vss {0.15f*wscale}
Cw18 g3 vss {0.15f*wscale}
Cw19 g4 vss {0.15f*wscale}
Cw20 s vss {0.15f*wscale}
Cw21 g5 vss {0.15f*wscale}
Cw22 y vss {0.15f*wscale}
Cw23 g6 vss {0.15f*wscale}
Cw24 g7 vss {0.15f*wscale}
.ends
