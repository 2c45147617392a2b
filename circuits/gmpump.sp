.subckt gmpump_inv vdd vss a y params: n=1 p=1
Nn y a vss vss nmos_lvt l=20n nfin={n}
Np y a vdd vdd pmos_lvt l=20n nfin={p}
.ends gmpump_inv

.subckt gmpump vdd vss sp sn pulse vbn vctrl

* bias, 5 uA into a pmos diode
Nb1 pb vbn vss vss nmos_lvt l=20n nfin=1
Nb2 pb pb vdd vdd pmos_lvt l=20n nfin=4

* input pair, one tail per side and the degeneration between the sources
* sets gm near 25 uS with gm times the filter resistor held over corners
Nta sa pb vdd vdd pmos_lvt l=20n nfin=4
Ntb sb pb vdd vdd pmos_lvt l=20n nfin=4
Rdeg sa sb {65k*rscale}
Nia da sp sa vdd pmos_lvt l=20n nfin=4
Nib db sn sb vdd pmos_lvt l=20n nfin=4
Nla da da la vss nmos_lvt l=20n nfin=16
Nla2 la da vss vss nmos_lvt l=20n nfin=16
Nlb db db lb vss nmos_lvt l=20n nfin=16
Nlb2 lb db vss vss nmos_lvt l=20n nfin=16

* output, the sn side's current out and the sp side's current in; mirrors are
* stacked pairs, which halves the offset from the output's swing with vctrl
Nma pm db ma vss nmos_lvt l=20n nfin=16
Nma2 ma db vss vss nmos_lvt l=20n nfin=16
Nmp pm pm mp vdd pmos_lvt l=20n nfin=8
Nmp2 mp pm vdd vdd pmos_lvt l=20n nfin=8
Nop o pm op vdd pmos_lvt l=20n nfin=8
Nop2 op pm vdd vdd pmos_lvt l=20n nfin=8
Non o da on vss nmos_lvt l=20n nfin=16
Non2 on da vss vss nmos_lvt l=20n nfin=16

* steering, to vctrl during the pulse and to the dump otherwise
Xp1 vdd vss pulse pn gmpump_inv n=1 p=1
Xp2 vdd vss pn pl gmpump_inv n=1 p=1
Nsn1 o pl vctrl vss nmos_lvt l=20n nfin=1
Nsp1 o pn vctrl vdd pmos_lvt l=20n nfin=1
Nsn2 o pn dump vss nmos_lvt l=20n nfin=1
Nsp2 o pl dump vdd pmos_lvt l=20n nfin=1

* dump follower, nmos and pmos pairs in parallel to cover vctrl from 0.2 to 0.5 V
Nfa fx vctrl ft vss nmos_lvt l=20n nfin=4
Nfb dump dump ft vss nmos_lvt l=20n nfin=4
Nft ft vbn vss vss nmos_lvt l=20n nfin=1
Nfc fx fx vdd vdd pmos_lvt l=20n nfin=4
Nfd dump fx vdd vdd pmos_lvt l=20n nfin=4
Nga gy vctrl gt vdd pmos_lvt l=20n nfin=4
Ngb dump dump gt vdd pmos_lvt l=20n nfin=4
Ngt gt pb vdd vdd pmos_lvt l=20n nfin=4
Ngc gy gy vss vss nmos_lvt l=20n nfin=4
Ngd dump gy vss vss nmos_lvt l=20n nfin=4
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
