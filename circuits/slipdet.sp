.subckt slipdet_cmp vdd vss inx refx iny refy clk vbp ox oy
* strongarm latch with pmos inputs; ox goes high when inx - iny lies below
* refy - refx. Each pair has a tail of its own, so its current split depends
* on its own difference only. The tails run while clk is high too, so the
* split is settled when the latch is released. Each tail is a stack of three
* that keeps the two tails equal although their drains sit at different
* voltages.
Nts1 ts1 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail, 4 fins against the 5-fin diode at 5 uA
Nts2 ts2 vbp ts1 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Nts3 ts vbp ts2 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Ntr1 tr1 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Ntr2 tr2 vbp tr1 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Ntr3 tr vbp tr2 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 uA tail
Nix a inx ts vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 fins, 8.5 mV offset sigma
Niy b iny ts vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ 4 fins, 8.5 mV offset sigma
Nrx a refx tr vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ matches the other pair
Nry b refy tr vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ matches the other pair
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

.subckt slipdet_avg vss q a bm bt smp trf sd
* one average: cs takes q against bm during the pulse and gives its charge to
* ca against bt between pulses, so a settles at the mean of q plus bt - bm.
* sd ties a to q while bt sits at bm, and bt then steps by the shift.
Cs ct cb {0.5f*cscale} $ with its switches' junctions about 1/37 of ca
Ca a bt {23.5f*cscale} $ time constant about 37 cycles
Nst ct smp q vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, cs settles in 20 ps
Nsb cb smp bm vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, cs settles in 20 ps
Ntt ct trf a vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, a moves by about 1/37 a cycle
Ntb cb trf bt vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, a moves by about 1/37 a cycle
Nsd a sd q vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ seed, a within 1 mV of q after four pulses at tt

Cw1 ct vss {0.15f*wscale}
Cw2 cb vss {0.15f*wscale}
.ends

.subckt slipdet_pre vdd vss sp sn vbp qp qn
* qp - qn is sp - sn times about 1.2; the replica copies it so that the shift
* it makes follows the same gain
Nua1 u1a vbp vdd vdd pmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ 10 uA tail, stacked as the comparators' tails
Nua2 u2a vbp u1a vdd pmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ 10 uA tail
Nua3 ua vbp u2a vdd pmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ 10 uA tail
Nub1 u1b vbp vdd vdd pmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ 10 uA tail
Nub2 u2b vbp u1b vdd pmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ 10 uA tail
Nub3 ub vbp u2b vdd pmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ 10 uA tail
Npa qn sp ua vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07 $ 8 fins, 8.5 mV offset sigma, cancelled by the average
Npb qp sn ub vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07 $ 8 fins, 8.5 mV offset sigma, cancelled by the average
Rd ua ub {14k*rscale} $ degeneration, linear past the held peak
Rlp qp vss {15k*rscale} $ load, outputs near 0.15 V keep the pair saturated at low common mode
Rln qn vss {15k*rscale} $ load, outputs near 0.15 V keep the pair saturated at low common mode

Cw1 ua vss {0.15f*wscale}
Cw2 ub vss {0.15f*wscale}
Cw3 u1a vss {0.15f*wscale}
Cw4 u2a vss {0.15f*wscale}
Cw5 u1b vss {0.15f*wscale}
Cw6 u2b vss {0.15f*wscale}
.ends

.subckt slipdet vdd vss sp sn pulse upz dnz vbn clr slip
* preamplifier on sp and sn, and its replica on a ladder difference; the shift
* rp - rn is the replica's output, so the threshold at sp - sn stays near
* rip - rin whatever the preamplifier's gain
Xpa vdd vss sp sn vbp qp qn slipdet_pre
Xpr vdd vss rip rin vbp rp rn slipdet_pre

* replica inputs 0.215 V apart about 0.13 V, below the held common mode
R1 vdd rip {132k*rscale} $ rip at 0.34 of vdd
R2 rip vm {25k*rscale} $ vm near the outputs' common mode
R3 vm rin {36.4k*rscale} $ rin at 0.032 of vdd
R4 rin vss {6.4k*rscale} $ 3.5 uA through the ladder
Cdh rip vss {20f*cscale} $ steadies the replica's inputs
Cdm vm vss {20f*cscale} $ takes the switches' charge at clr
Cdl rin vss {20f*cscale} $ steadies the replica's inputs
Cdp rp vss {20f*cscale} $ takes the averages' charge as bp steps
Cdn rn vss {20f*cscale} $ takes the averages' charge as bn steps

* bp and bn sit at vm while clr is high, then at rp and rn
Nbp1 bp clr vm vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, carries the shift's charge only
Nbp2 bp clrb rp vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, carries the shift's charge only
Nbn1 bn clr vm vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, carries the shift's charge only
Nbn2 bn clrb rn vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, carries the shift's charge only
Nci1 clrb clr vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, clr inverter
Nci2 clrb clr vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, clr inverter

* h is set by clr and falls in the first pulse after it, so the comparators
* stay in reset from clr to the end of that pulse and decide on a held value;
* released at the fall of clr they decided on the tracking sampler
Nh1 h pulse g12 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, aoi of pulse and clrb with hb
Nh2 g12 clrb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, aoi of pulse and clrb with hb
Nh3 h hb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, aoi of pulse and clrb with hb
Nh4 g13 pulse vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nh5 g13 clrb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nh6 h hb g13 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nh7 hb clr vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nor of clr and h
Nh8 hb h vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nor of clr and h
Nh9 hb h g14 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nh10 g14 clr vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down

Nck1 ckb pulse vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nor of pulse and h
Nck2 ckb h vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nor of pulse and h
Nck3 ckb pulse g10 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nck4 g10 h vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, twice the pull-down
Nck5 ck ckb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives eight reset gates
Nck6 ck ckb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives eight reset gates

* smp is the pulse less its first 20 ps, trf its complement with a gap at each edge
Npi1 pb pulse vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, one gate on pulse
Npi2 pb pulse vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, one gate on pulse
Npi3 pd pb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, delay
Npi4 pd pb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, delay
Nna1 nsm pulse g8 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nand of pulse and pd
Nna2 g8 pd vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nand of pulse and pd
Nna3 nsm pulse vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nand of pulse and pd
Nna4 nsm pd vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nand of pulse and pd
Nsi1 smp nsm vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ drives eight switch gates
Nsi2 smp nsm vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives eight switch gates
Nno1 trf pulse vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nor of pulse and smp
Nno2 trf smp vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nor of pulse and smp
Nno3 trf smp g9 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, drives eight switch gates
Nno4 g9 pulse vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, drives eight switch gates

* the seed runs only in pulses under clr, so it takes held values and never
* the tracking sampler's
Nsg1 sd clrb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nor of clrb and nsm
Nsg2 sd nsm vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, nor of clrb and nsm
Nsg3 sd nsm g11 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, drives four seed gates
Nsg4 g11 clrb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ stacked pull-up, drives four seed gates

* averages of qp and qn, each shifted up and down
Xapp vss qp app vm bp smp trf sd slipdet_avg
Xapm vss qp apm vm bn smp trf sd slipdet_avg
Xanp vss qn anp vm bp smp trf sd slipdet_avg
Xanm vss qn anm vm bn smp trf sd slipdet_avg

* tail bias from vbn, 5 uA
Nb1 vbp vbn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ half the 10 uA of 2 fins at vbn
Nb2 vbp vbp b1 vdd pmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ three 5-fin devices in series, tail mirror diode
Nb3 b1 vbp b2 vdd pmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ three 5-fin devices in series, tail mirror diode
Nb4 b2 vbp vdd vdd pmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ three 5-fin devices in series, tail mirror diode

* each comparator sets its side when qp - qn passes its shifted average; its
* pairs compare qp with one average and qn with the other, so both sit near
* balance at the threshold. They decide on the falling edge of pulse, inside
* the hold, and their kickback lands on qp and qn, not on sp and sn.
Xp vdd vss app qn qp anm ck vbp op opb slipdet_cmp
Xn vdd vss anp qp qn apm ck vbp on onb slipdet_cmp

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
Cw4 op vss {0.15f*wscale}
Cw5 opb vss {0.15f*wscale}
Cw6 on vss {0.15f*wscale}
Cw7 onb vss {0.15f*wscale}
Cw8 opn vss {0.15f*wscale}
Cw9 onn vss {0.15f*wscale}
Cw10 cp vss {0.15f*wscale}
Cw11 cn vss {0.15f*wscale}
Cw12 g1 vss {0.15f*wscale}
Cw13 g2 vss {0.15f*wscale}
Cw14 sa vss {0.15f*wscale}
Cw15 sb vss {0.15f*wscale}
Cw16 g3 vss {0.15f*wscale}
Cw17 g4 vss {0.15f*wscale}
Cw18 s vss {0.15f*wscale}
Cw19 g5 vss {0.15f*wscale}
Cw20 y vss {0.15f*wscale}
Cw21 g6 vss {0.15f*wscale}
Cw22 g7 vss {0.15f*wscale}
Cw23 qp vss {0.15f*wscale}
Cw24 qn vss {0.15f*wscale}
Cw25 rip vss {0.15f*wscale}
Cw26 vm vss {0.15f*wscale}
Cw27 rin vss {0.15f*wscale}
Cw28 bp vss {0.15f*wscale}
Cw29 bn vss {0.15f*wscale}
Cw30 clrb vss {0.15f*wscale}
Cw31 pb vss {0.15f*wscale}
Cw32 pd vss {0.15f*wscale}
Cw33 nsm vss {0.15f*wscale}
Cw34 g8 vss {0.15f*wscale}
Cw35 smp vss {0.15f*wscale}
Cw36 trf vss {0.15f*wscale}
Cw37 g9 vss {0.15f*wscale}
Cw38 app vss {0.15f*wscale}
Cw39 apm vss {0.15f*wscale}
Cw40 anp vss {0.15f*wscale}
Cw41 anm vss {0.15f*wscale}
Cw42 h vss {0.15f*wscale}
Cw43 ckb vss {0.15f*wscale}
Cw44 g10 vss {0.15f*wscale}
Cw45 ck vss {0.15f*wscale}
Cw46 rp vss {0.15f*wscale}
Cw47 rn vss {0.15f*wscale}
Cw48 sd vss {0.15f*wscale}
Cw49 g11 vss {0.15f*wscale}
Cw50 hb vss {0.15f*wscale}
Cw51 g12 vss {0.15f*wscale}
Cw52 g13 vss {0.15f*wscale}
Cw53 g14 vss {0.15f*wscale}
.ends
