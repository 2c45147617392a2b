.subckt gmpump_inv vdd vss a y params: n=1 p=1
Nn y a vss vss nmos_lvt l=20n nfin={n} asej={6.75e-16*n} adej={6.75e-16*n} psej={5e-08+2.7e-08*n} pdej={5e-08+2.7e-08*n}
Np y a vdd vdd pmos_lvt l=20n nfin={p} asej={6.75e-16*p} adej={6.75e-16*p} psej={5e-08+2.7e-08*p} pdej={5e-08+2.7e-08*p}
.ends gmpump_inv

.subckt gmpump vdd vss sp sn pulse vbn vctrl

* bias, 5 uA into a pmos diode
Nb1 pb vbn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nb2 pb pb vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07

* input pair, one tail per side and the degeneration between the sources
* sets gm near 25 uS with gm times the filter resistor held over corners
Nta sa pb vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Ntb sb pb vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Rdeg sa sb {65k*rscale}
Nia da sp sa vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nib db sn sb vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nla da da la vss nmos_lvt l=20n nfin=18 asej=1.215e-14 adej=8.262e-15 psej=5.86e-07 pdej=6.8e-08
Nla2 la da vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=4.82e-07 pdej=4.82e-07
Nlb db db lb vss nmos_lvt l=20n nfin=18 asej=1.215e-14 adej=8.262e-15 psej=5.86e-07 pdej=6.8e-08
Nlb2 lb db vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=4.82e-07 pdej=4.82e-07

* output, the sn side's current out and the sp side's current in; mirrors are
* stacked pairs, which halves the offset from the output's swing with vctrl
* upper halves of 18 fins fold into two fingers with the drain inside, which
* keeps junction charge off o, and their lower gate drive leaves the lower
* halves more headroom
Nma pm db ma vss nmos_lvt l=20n nfin=18 asej=1.215e-14 adej=8.262e-15 psej=5.86e-07 pdej=6.8e-08
Nma2 ma db vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=4.82e-07 pdej=4.82e-07
Nmp pm pm mp vdd pmos_lvt l=20n nfin=18 asej=1.215e-14 adej=8.262e-15 psej=5.86e-07 pdej=6.8e-08
Nmp2 mp pm vdd vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Nop o pm op vdd pmos_lvt l=20n nfin=18 asej=1.215e-14 adej=8.262e-15 psej=5.86e-07 pdej=6.8e-08
Nop2 op pm vdd vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Non o da on vss nmos_lvt l=20n nfin=18 asej=1.215e-14 adej=8.262e-15 psej=5.86e-07 pdej=6.8e-08
Non2 on da vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=4.82e-07 pdej=4.82e-07

* steering, to vctrl during the pulse and to the dump otherwise
Xp1 vdd vss pulse pn gmpump_inv n=1 p=1
Xp2 vdd vss pn pl gmpump_inv n=1 p=1
Nsn1 o pl vctrl vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nsp1 o pn vctrl vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nsn2 o pn dump vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nsp2 o pl dump vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08

* dump follower, nmos and pmos pairs in parallel to cover vctrl from 0.2 to 0.5 V
* 10 uA tails hold dump close to vctrl, since o carries its junction charge
* from dump into vctrl at every pulse and would raise gm with the signal
Nfa fx vctrl ft vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Nfb dump dump ft vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Nft ft vbn vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nfc fx fx vdd vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Nfd dump fx vdd vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Nga gy vctrl gt vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Ngb dump dump gt vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Ngt gt pb vdd vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Ngc gy gy vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Ngd dump gy vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07
Cdump dump vss {20f*cscale}

Cw1 pb vss {0.15f*wscale}
Cw2 sa vss {0.15f*wscale}
Cw3 sb vss {0.15f*wscale}
Cw4 da vss {0.15f*wscale}
Cw5 db vss {0.15f*wscale}
Cw6 pm vss {0.15f*wscale}
Cw7 o vss {0.15f*wscale}
Cw8 pn vss {0.15f*wscale}
Cw9 pl vss {0.15f*wscale}
Cw10 dump vss {0.15f*wscale}
Cw11 fx vss {0.15f*wscale}
Cw12 ft vss {0.15f*wscale}
Cw13 gy vss {0.15f*wscale}
Cw14 gt vss {0.15f*wscale}
Cw15 la vss {0.15f*wscale}
Cw16 lb vss {0.15f*wscale}
Cw17 ma vss {0.15f*wscale}
Cw18 mp vss {0.15f*wscale}
Cw19 op vss {0.15f*wscale}
Cw20 on vss {0.15f*wscale}
.ends gmpump
