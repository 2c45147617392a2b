.subckt replica vdd vss vctrl en vbp vbn

* enable
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum

* replica stage, a twentieth of one ring stage with its nmos held on
Nha hr vbp vdd vdd pmos_lvt l=20n nfin=36 asej=2.041e-14 adej=1.652e-14 psej=6.54e-07 pdej=1.36e-07 $ a twentieth of the ring header stack
Nhb vbp vbp hr vdd pmos_lvt l=20n nfin=36 asej=2.041e-14 adej=1.652e-14 psej=6.54e-07 pdej=1.36e-07 $ diode, the headers mirror its current
Nin vbp en xr vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ a twentieth of the inverter nmos, opened by en
Nfa xr vctrl fr vss nmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ a twentieth of the tuning footer
Nfb fr vctrl vss vss nmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ a twentieth of the tuning footer
Nga xr vdd gr vss nmos_lvt l=20n nfin=9 asej=6.075e-15 adej=6.075e-15 psej=2.93e-07 pdej=2.93e-07 $ a twentieth of the fixed footer
Ngb gr vdd vss vss nmos_lvt l=20n nfin=9 asej=6.075e-15 adej=6.075e-15 psej=2.93e-07 pdej=2.93e-07 $ a twentieth of the fixed footer
Npd vbp en vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ holds the headers off while en is low

* constant-gm bias, gm of Nb1 times R holds over corners
Nb1 vbn vbn vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ diode, 10 uA at tt as in the bias contract
Nb2 bp vbn sr vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07 $ four times Nb1
Rb sr vss {7k*rscale} $ sets 10 uA in Nb1 at tt
Npa1 pa bp vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ mirror into Nb1, 2-stack for output resistance
Npa2 vbn bp pa vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ mirror, upper half of the stack
Npb1 pb bp vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ diode of the mirror
Npb2 bp bp pb vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ diode of the mirror, upper half
Ncv vss vbn vss vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=9.18e-15 psej=6.4e-07 pdej=6.8e-08 $ about 1 fF on vbn against kickback
Npu bp en vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ mirror off while en is low
Nvd vbn enb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ vbn low while en is low

* start-up, pulls the mirror on until vbn passes about 0.2 V
Nsp1 s1 enb vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ weak, so the sense nmos wins early
Nsp2 st vbn s1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ weak, so the sense nmos wins early
Nsn1 st enb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ holds start off while en is low
Nsn2 st vbn vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07 $ sense, trips near 0.2 V
Nms bp st vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ start kick into the mirror

* wire loads
Cwenb enb vss {0.15f*wscale}
Cwhr hr vss {0.15f*wscale}
Cwxr xr vss {0.15f*wscale}
Cwfr fr vss {0.15f*wscale}
Cwgr gr vss {0.15f*wscale}
Cwsr sr vss {0.15f*wscale}
Cwpa pa vss {0.15f*wscale}
Cwpb pb vss {0.15f*wscale}
Cwbp bp vss {0.15f*wscale}
Cws1 s1 vss {0.15f*wscale}
Cwst st vss {0.15f*wscale}
Cwvbp vbp vss {0.15f*wscale}
Cwvbn vbn vss {0.15f*wscale}
.ends replica
