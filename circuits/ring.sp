.subckt ring vdd vss vctrl vbp b0 b1 b2 b3 p1 n1 p2 n2 p3 n3

* stage 1, driven by stage 3
Nh1a h1 vbp vdd vdd pmos_lvt l=20n nfin=720 asej=3.372e-13 adej=3.305e-13 psej=2.441e-06 pdej=1.564e-06 $ header, 2-stack for flicker, about 1 mA at 0.35 V
Nh1b t1 vbp h1 vdd pmos_lvt l=20n nfin=720 asej=3.372e-13 adej=3.305e-13 psej=2.441e-06 pdej=1.564e-06 $ header, upper half of the stack
Nf1a x1 vctrl f1 vss nmos_lvt l=20n nfin=200 asej=9.797e-14 adej=9.18e-14 psej=1.279e-06 pdej=4.76e-07 $ tuning footer, sets the fine range of about 14%
Nf1b f1 vctrl vss vss nmos_lvt l=20n nfin=200 asej=9.797e-14 adej=9.18e-14 psej=1.279e-06 pdej=4.76e-07 $ tuning footer, lower half of the stack
Ng1a x1 vdd g1 vss nmos_lvt l=20n nfin=180 asej=8.91e-14 adej=8.262e-14 psej=1.25e-06 pdej=4.08e-07 $ fixed footer, keeps the starving light
Ng1b g1 vdd vss vss nmos_lvt l=20n nfin=180 asej=8.91e-14 adej=8.262e-14 psej=1.25e-06 pdej=4.08e-07 $ fixed footer, lower half of the stack
Nipp1 p1 p3 t1 vdd pmos_lvt l=20n nfin=140 asej=7.031e-14 adej=6.426e-14 psej=1.128e-06 pdej=3.4e-07 $ inverter, matches the nmos edge
Ninp1 p1 p3 x1 vss nmos_lvt l=20n nfin=80 asej=4.248e-14 adej=3.672e-14 psej=9.56e-07 pdej=2.04e-07 $ inverter, single device for speed
Nlpp1 p1 n1 t1 vdd pmos_lvt l=20n nfin=28 asej=1.89e-14 adej=1.285e-14 psej=8.56e-07 pdej=6.8e-08 $ latch, a fifth of the inverter
Nlnp1 p1 n1 x1 vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ latch, a fifth of the inverter
Nipn1 n1 n3 t1 vdd pmos_lvt l=20n nfin=140 asej=7.031e-14 adej=6.426e-14 psej=1.128e-06 pdej=3.4e-07 $ inverter, matches the nmos edge
Ninn1 n1 n3 x1 vss nmos_lvt l=20n nfin=80 asej=4.248e-14 adej=3.672e-14 psej=9.56e-07 pdej=2.04e-07 $ inverter, single device for speed
Nlpn1 n1 p1 t1 vdd pmos_lvt l=20n nfin=28 asej=1.89e-14 adej=1.285e-14 psej=8.56e-07 pdej=6.8e-08 $ latch, a fifth of the inverter
Nlnn1 n1 p1 x1 vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ latch, a fifth of the inverter
Cwh1 h1 vss {0.15f*wscale}
Cwt1 t1 vss {0.15f*wscale}
Cwx1 x1 vss {0.15f*wscale}
Cwf1 f1 vss {0.15f*wscale}
Cwg1 g1 vss {0.15f*wscale}

* stage 2, driven by stage 1
Nh2a h2 vbp vdd vdd pmos_lvt l=20n nfin=720 asej=3.372e-13 adej=3.305e-13 psej=2.441e-06 pdej=1.564e-06 $ header, 2-stack for flicker, about 1 mA at 0.35 V
Nh2b t2 vbp h2 vdd pmos_lvt l=20n nfin=720 asej=3.372e-13 adej=3.305e-13 psej=2.441e-06 pdej=1.564e-06 $ header, upper half of the stack
Nf2a x2 vctrl f2 vss nmos_lvt l=20n nfin=200 asej=9.797e-14 adej=9.18e-14 psej=1.279e-06 pdej=4.76e-07 $ tuning footer, sets the fine range of about 14%
Nf2b f2 vctrl vss vss nmos_lvt l=20n nfin=200 asej=9.797e-14 adej=9.18e-14 psej=1.279e-06 pdej=4.76e-07 $ tuning footer, lower half of the stack
Ng2a x2 vdd g2 vss nmos_lvt l=20n nfin=180 asej=8.91e-14 adej=8.262e-14 psej=1.25e-06 pdej=4.08e-07 $ fixed footer, keeps the starving light
Ng2b g2 vdd vss vss nmos_lvt l=20n nfin=180 asej=8.91e-14 adej=8.262e-14 psej=1.25e-06 pdej=4.08e-07 $ fixed footer, lower half of the stack
Nipp2 p2 p1 t2 vdd pmos_lvt l=20n nfin=140 asej=7.031e-14 adej=6.426e-14 psej=1.128e-06 pdej=3.4e-07 $ inverter, matches the nmos edge
Ninp2 p2 p1 x2 vss nmos_lvt l=20n nfin=80 asej=4.248e-14 adej=3.672e-14 psej=9.56e-07 pdej=2.04e-07 $ inverter, single device for speed
Nlpp2 p2 n2 t2 vdd pmos_lvt l=20n nfin=28 asej=1.89e-14 adej=1.285e-14 psej=8.56e-07 pdej=6.8e-08 $ latch, a fifth of the inverter
Nlnp2 p2 n2 x2 vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ latch, a fifth of the inverter
Nipn2 n2 n1 t2 vdd pmos_lvt l=20n nfin=140 asej=7.031e-14 adej=6.426e-14 psej=1.128e-06 pdej=3.4e-07 $ inverter, matches the nmos edge
Ninn2 n2 n1 x2 vss nmos_lvt l=20n nfin=80 asej=4.248e-14 adej=3.672e-14 psej=9.56e-07 pdej=2.04e-07 $ inverter, single device for speed
Nlpn2 n2 p2 t2 vdd pmos_lvt l=20n nfin=28 asej=1.89e-14 adej=1.285e-14 psej=8.56e-07 pdej=6.8e-08 $ latch, a fifth of the inverter
Nlnn2 n2 p2 x2 vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ latch, a fifth of the inverter
Cwh2 h2 vss {0.15f*wscale}
Cwt2 t2 vss {0.15f*wscale}
Cwx2 x2 vss {0.15f*wscale}
Cwf2 f2 vss {0.15f*wscale}
Cwg2 g2 vss {0.15f*wscale}

* stage 3, driven by stage 2
Nh3a h3 vbp vdd vdd pmos_lvt l=20n nfin=720 asej=3.372e-13 adej=3.305e-13 psej=2.441e-06 pdej=1.564e-06 $ header, 2-stack for flicker, about 1 mA at 0.35 V
Nh3b t3 vbp h3 vdd pmos_lvt l=20n nfin=720 asej=3.372e-13 adej=3.305e-13 psej=2.441e-06 pdej=1.564e-06 $ header, upper half of the stack
Nf3a x3 vctrl f3 vss nmos_lvt l=20n nfin=200 asej=9.797e-14 adej=9.18e-14 psej=1.279e-06 pdej=4.76e-07 $ tuning footer, sets the fine range of about 14%
Nf3b f3 vctrl vss vss nmos_lvt l=20n nfin=200 asej=9.797e-14 adej=9.18e-14 psej=1.279e-06 pdej=4.76e-07 $ tuning footer, lower half of the stack
Ng3a x3 vdd g3 vss nmos_lvt l=20n nfin=180 asej=8.91e-14 adej=8.262e-14 psej=1.25e-06 pdej=4.08e-07 $ fixed footer, keeps the starving light
Ng3b g3 vdd vss vss nmos_lvt l=20n nfin=180 asej=8.91e-14 adej=8.262e-14 psej=1.25e-06 pdej=4.08e-07 $ fixed footer, lower half of the stack
Nipp3 p3 p2 t3 vdd pmos_lvt l=20n nfin=140 asej=7.031e-14 adej=6.426e-14 psej=1.128e-06 pdej=3.4e-07 $ inverter, matches the nmos edge
Ninp3 p3 p2 x3 vss nmos_lvt l=20n nfin=80 asej=4.248e-14 adej=3.672e-14 psej=9.56e-07 pdej=2.04e-07 $ inverter, single device for speed
Nlpp3 p3 n3 t3 vdd pmos_lvt l=20n nfin=28 asej=1.89e-14 adej=1.285e-14 psej=8.56e-07 pdej=6.8e-08 $ latch, a fifth of the inverter
Nlnp3 p3 n3 x3 vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ latch, a fifth of the inverter
Nipn3 n3 n2 t3 vdd pmos_lvt l=20n nfin=140 asej=7.031e-14 adej=6.426e-14 psej=1.128e-06 pdej=3.4e-07 $ inverter, matches the nmos edge
Ninn3 n3 n2 x3 vss nmos_lvt l=20n nfin=80 asej=4.248e-14 adej=3.672e-14 psej=9.56e-07 pdej=2.04e-07 $ inverter, single device for speed
Nlpn3 n3 p3 t3 vdd pmos_lvt l=20n nfin=28 asej=1.89e-14 adej=1.285e-14 psej=8.56e-07 pdej=6.8e-08 $ latch, a fifth of the inverter
Nlnn3 n3 p3 x3 vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ latch, a fifth of the inverter
Cwh3 h3 vss {0.15f*wscale}
Cwt3 t3 vss {0.15f*wscale}
Cwx3 x3 vss {0.15f*wscale}
Cwf3 f3 vss {0.15f*wscale}
Cwg3 g3 vss {0.15f*wscale}

* band decoder of pass gates. Every output is always driven, because a floating stack
* node stops the operating point at ff and -40 C.
Nbn0 b0n b0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nbp0 b0n b0 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nbn1 b1n b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nbp1 b1n b1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nbn2 b2n b2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nbp2 b2n b2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nbn3 b3n b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nbp3 b3n b3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
* segment selects from b3 b2
Ndseg0b3 seg0 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ntseg0b3n seg0 b3n b2n vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqseg0b3 seg0 b3 b2n vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndseg1b3 seg1 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ntseg1b3n seg1 b3n b2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqseg1b3 seg1 b3 b2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ntseg2b3 seg2 b3 b2n vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqseg2b3n seg2 b3n b2n vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndseg2b3n seg2 b3n vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ntseg3b3 seg3 b3 b2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqseg3b3n seg3 b3n b2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndseg3b3n seg3 b3n vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
* m3 stays in below segment 3
Nton_m3b3 on_m3 b3 b2n vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_m3b3n on_m3 b3n b2n vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndon_m3b3 on_m3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
* each segment's own two units, in while their bit is low
Ndon_l00b0 on_l00 b0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nton_l00b0n on_l00 b0n seg0 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_l00b0 on_l00 b0 seg0 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndon_l01b1 on_l01 b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nton_l01b1n on_l01 b1n seg0 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_l01b1 on_l01 b1 seg0 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndon_l10b0 on_l10 b0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nton_l10b0n on_l10 b0n seg1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_l10b0 on_l10 b0 seg1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndon_l11b1 on_l11 b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nton_l11b1n on_l11 b1n seg1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_l11b1 on_l11 b1 seg1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndon_l20b0 on_l20 b0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nton_l20b0n on_l20 b0n seg2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_l20b0 on_l20 b0 seg2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndon_l21b1 on_l21 b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nton_l21b1n on_l21 b1n seg2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_l21b1 on_l21 b1 seg2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndon_l30b0 on_l30 b0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nton_l30b0n on_l30 b0n seg3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_l30b0 on_l30 b0 seg3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Ndon_l31b1 on_l31 b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nton_l31b1n on_l31 b1n seg3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Nqon_l31b1 on_l31 b1 seg3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ static, minimum
Cwb0n b0n vss {0.15f*wscale}
Cwb1n b1n vss {0.15f*wscale}
Cwb2n b2n vss {0.15f*wscale}
Cwb3n b3n vss {0.15f*wscale}
Cwseg0 seg0 vss {0.15f*wscale}
Cwseg1 seg1 vss {0.15f*wscale}
Cwseg2 seg2 vss {0.15f*wscale}
Cwseg3 seg3 vss {0.15f*wscale}
Cwon_m3 on_m3 vss {0.15f*wscale}
Cwon_l00 on_l00 vss {0.15f*wscale}
Cwon_l01 on_l01 vss {0.15f*wscale}
Cwon_l10 on_l10 vss {0.15f*wscale}
Cwon_l11 on_l11 vss {0.15f*wscale}
Cwon_l20 on_l20 vss {0.15f*wscale}
Cwon_l21 on_l21 vss {0.15f*wscale}
Cwon_l30 on_l30 vss {0.15f*wscale}
Cwon_l31 on_l31 vss {0.15f*wscale}

* fixed mos capacitors
Nkp1 vss p1 vss vss nmos_lvt l=20n nfin=800 asej=3.741e-13 adej=3.672e-13 psej=2.596e-06 pdej=1.7e-06 $ sets the top band, 6.7 GHz at ss at 0.5 V with doubled wire loads
Nkn1 vss n1 vss vss nmos_lvt l=20n nfin=800 asej=3.741e-13 adej=3.672e-13 psej=2.596e-06 pdej=1.7e-06 $ sets the top band, 6.7 GHz at ss at 0.5 V with doubled wire loads
Nkp2 vss p2 vss vss nmos_lvt l=20n nfin=800 asej=3.741e-13 adej=3.672e-13 psej=2.596e-06 pdej=1.7e-06 $ sets the top band, 6.7 GHz at ss at 0.5 V with doubled wire loads
Nkn2 vss n2 vss vss nmos_lvt l=20n nfin=800 asej=3.741e-13 adej=3.672e-13 psej=2.596e-06 pdej=1.7e-06 $ sets the top band, 6.7 GHz at ss at 0.5 V with doubled wire loads
Nkp3 vss p3 vss vss nmos_lvt l=20n nfin=800 asej=3.741e-13 adej=3.672e-13 psej=2.596e-06 pdej=1.7e-06 $ sets the top band, 6.7 GHz at ss at 0.5 V with doubled wire loads
Nkn3 vss n3 vss vss nmos_lvt l=20n nfin=800 asej=3.741e-13 adej=3.672e-13 psej=2.596e-06 pdej=1.7e-06 $ sets the top band, 6.7 GHz at ss at 0.5 V with doubled wire loads

* band bank, a mos capacitor and a switch to vss on every node. The switch has a tenth of
* the capacitor's fins (2.5 ps), and an open one leaves about 0.2 fF on the node.
* m1, in for band 0 to 3
Ncm1p1 cm1p1 p1 cm1p1 vss nmos_lvt l=20n nfin=1042 asej=4.851e-13 adej=4.783e-13 psej=3.129e-06 pdej=2.244e-06 $ sized for a geometric 8% step
Nsm1p1 cm1p1 seg0 vss vss nmos_lvt l=20n nfin=104 asej=5.335e-14 adej=4.774e-14 psej=1.006e-06 pdej=2.72e-07 $ a tenth of the capacitor
Cwm1p1 cm1p1 vss {0.15f*wscale}
Ncm1n1 cm1n1 n1 cm1n1 vss nmos_lvt l=20n nfin=1042 asej=4.851e-13 adej=4.783e-13 psej=3.129e-06 pdej=2.244e-06 $ sized for a geometric 8% step
Nsm1n1 cm1n1 seg0 vss vss nmos_lvt l=20n nfin=104 asej=5.335e-14 adej=4.774e-14 psej=1.006e-06 pdej=2.72e-07 $ a tenth of the capacitor
Cwm1n1 cm1n1 vss {0.15f*wscale}
Ncm1p2 cm1p2 p2 cm1p2 vss nmos_lvt l=20n nfin=1042 asej=4.851e-13 adej=4.783e-13 psej=3.129e-06 pdej=2.244e-06 $ sized for a geometric 8% step
Nsm1p2 cm1p2 seg0 vss vss nmos_lvt l=20n nfin=104 asej=5.335e-14 adej=4.774e-14 psej=1.006e-06 pdej=2.72e-07 $ a tenth of the capacitor
Cwm1p2 cm1p2 vss {0.15f*wscale}
Ncm1n2 cm1n2 n2 cm1n2 vss nmos_lvt l=20n nfin=1042 asej=4.851e-13 adej=4.783e-13 psej=3.129e-06 pdej=2.244e-06 $ sized for a geometric 8% step
Nsm1n2 cm1n2 seg0 vss vss nmos_lvt l=20n nfin=104 asej=5.335e-14 adej=4.774e-14 psej=1.006e-06 pdej=2.72e-07 $ a tenth of the capacitor
Cwm1n2 cm1n2 vss {0.15f*wscale}
Ncm1p3 cm1p3 p3 cm1p3 vss nmos_lvt l=20n nfin=1042 asej=4.851e-13 adej=4.783e-13 psej=3.129e-06 pdej=2.244e-06 $ sized for a geometric 8% step
Nsm1p3 cm1p3 seg0 vss vss nmos_lvt l=20n nfin=104 asej=5.335e-14 adej=4.774e-14 psej=1.006e-06 pdej=2.72e-07 $ a tenth of the capacitor
Cwm1p3 cm1p3 vss {0.15f*wscale}
Ncm1n3 cm1n3 n3 cm1n3 vss nmos_lvt l=20n nfin=1042 asej=4.851e-13 adej=4.783e-13 psej=3.129e-06 pdej=2.244e-06 $ sized for a geometric 8% step
Nsm1n3 cm1n3 seg0 vss vss nmos_lvt l=20n nfin=104 asej=5.335e-14 adej=4.774e-14 psej=1.006e-06 pdej=2.72e-07 $ a tenth of the capacitor
Cwm1n3 cm1n3 vss {0.15f*wscale}
* m2, in for band 0 to 7
Ncm2p1 cm2p1 p1 cm2p1 vss nmos_lvt l=20n nfin=777 asej=3.634e-13 adej=3.566e-13 psej=2.571e-06 pdej=1.7e-06 $ sized for a geometric 8% step
Nsm2p1 cm2p1 b3n vss vss nmos_lvt l=20n nfin=78 asej=4.142e-14 adej=3.58e-14 psej=9.38e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwm2p1 cm2p1 vss {0.15f*wscale}
Ncm2n1 cm2n1 n1 cm2n1 vss nmos_lvt l=20n nfin=777 asej=3.634e-13 adej=3.566e-13 psej=2.571e-06 pdej=1.7e-06 $ sized for a geometric 8% step
Nsm2n1 cm2n1 b3n vss vss nmos_lvt l=20n nfin=78 asej=4.142e-14 adej=3.58e-14 psej=9.38e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwm2n1 cm2n1 vss {0.15f*wscale}
Ncm2p2 cm2p2 p2 cm2p2 vss nmos_lvt l=20n nfin=777 asej=3.634e-13 adej=3.566e-13 psej=2.571e-06 pdej=1.7e-06 $ sized for a geometric 8% step
Nsm2p2 cm2p2 b3n vss vss nmos_lvt l=20n nfin=78 asej=4.142e-14 adej=3.58e-14 psej=9.38e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwm2p2 cm2p2 vss {0.15f*wscale}
Ncm2n2 cm2n2 n2 cm2n2 vss nmos_lvt l=20n nfin=777 asej=3.634e-13 adej=3.566e-13 psej=2.571e-06 pdej=1.7e-06 $ sized for a geometric 8% step
Nsm2n2 cm2n2 b3n vss vss nmos_lvt l=20n nfin=78 asej=4.142e-14 adej=3.58e-14 psej=9.38e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwm2n2 cm2n2 vss {0.15f*wscale}
Ncm2p3 cm2p3 p3 cm2p3 vss nmos_lvt l=20n nfin=777 asej=3.634e-13 adej=3.566e-13 psej=2.571e-06 pdej=1.7e-06 $ sized for a geometric 8% step
Nsm2p3 cm2p3 b3n vss vss nmos_lvt l=20n nfin=78 asej=4.142e-14 adej=3.58e-14 psej=9.38e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwm2p3 cm2p3 vss {0.15f*wscale}
Ncm2n3 cm2n3 n3 cm2n3 vss nmos_lvt l=20n nfin=777 asej=3.634e-13 adej=3.566e-13 psej=2.571e-06 pdej=1.7e-06 $ sized for a geometric 8% step
Nsm2n3 cm2n3 b3n vss vss nmos_lvt l=20n nfin=78 asej=4.142e-14 adej=3.58e-14 psej=9.38e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwm2n3 cm2n3 vss {0.15f*wscale}
* m3, in for band 0 to 11
Ncm3p1 cm3p1 p1 cm3p1 vss nmos_lvt l=20n nfin=589 asej=2.77e-13 adej=2.704e-13 psej=2.161e-06 pdej=1.292e-06 $ sized for a geometric 8% step
Nsm3p1 cm3p1 on_m3 vss vss nmos_lvt l=20n nfin=59 asej=3.345e-14 adej=2.708e-14 psej=9.645e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwm3p1 cm3p1 vss {0.15f*wscale}
Ncm3n1 cm3n1 n1 cm3n1 vss nmos_lvt l=20n nfin=589 asej=2.77e-13 adej=2.704e-13 psej=2.161e-06 pdej=1.292e-06 $ sized for a geometric 8% step
Nsm3n1 cm3n1 on_m3 vss vss nmos_lvt l=20n nfin=59 asej=3.345e-14 adej=2.708e-14 psej=9.645e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwm3n1 cm3n1 vss {0.15f*wscale}
Ncm3p2 cm3p2 p2 cm3p2 vss nmos_lvt l=20n nfin=589 asej=2.77e-13 adej=2.704e-13 psej=2.161e-06 pdej=1.292e-06 $ sized for a geometric 8% step
Nsm3p2 cm3p2 on_m3 vss vss nmos_lvt l=20n nfin=59 asej=3.345e-14 adej=2.708e-14 psej=9.645e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwm3p2 cm3p2 vss {0.15f*wscale}
Ncm3n2 cm3n2 n2 cm3n2 vss nmos_lvt l=20n nfin=589 asej=2.77e-13 adej=2.704e-13 psej=2.161e-06 pdej=1.292e-06 $ sized for a geometric 8% step
Nsm3n2 cm3n2 on_m3 vss vss nmos_lvt l=20n nfin=59 asej=3.345e-14 adej=2.708e-14 psej=9.645e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwm3n2 cm3n2 vss {0.15f*wscale}
Ncm3p3 cm3p3 p3 cm3p3 vss nmos_lvt l=20n nfin=589 asej=2.77e-13 adej=2.704e-13 psej=2.161e-06 pdej=1.292e-06 $ sized for a geometric 8% step
Nsm3p3 cm3p3 on_m3 vss vss nmos_lvt l=20n nfin=59 asej=3.345e-14 adej=2.708e-14 psej=9.645e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwm3p3 cm3p3 vss {0.15f*wscale}
Ncm3n3 cm3n3 n3 cm3n3 vss nmos_lvt l=20n nfin=589 asej=2.77e-13 adej=2.704e-13 psej=2.161e-06 pdej=1.292e-06 $ sized for a geometric 8% step
Nsm3n3 cm3n3 on_m3 vss vss nmos_lvt l=20n nfin=59 asej=3.345e-14 adej=2.708e-14 psej=9.645e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwm3n3 cm3n3 vss {0.15f*wscale}
* l00, in for band 0 and 2
Ncl00p1 cl00p1 p1 cl00p1 vss nmos_lvt l=20n nfin=342 asej=1.637e-13 adej=1.57e-13 psej=1.619e-06 pdej=7.48e-07 $ sized for a geometric 8% step
Nsl00p1 cl00p1 on_l00 vss vss nmos_lvt l=20n nfin=34 asej=1.928e-14 adej=1.561e-14 psej=6.27e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl00p1 cl00p1 vss {0.15f*wscale}
Ncl00n1 cl00n1 n1 cl00n1 vss nmos_lvt l=20n nfin=342 asej=1.637e-13 adej=1.57e-13 psej=1.619e-06 pdej=7.48e-07 $ sized for a geometric 8% step
Nsl00n1 cl00n1 on_l00 vss vss nmos_lvt l=20n nfin=34 asej=1.928e-14 adej=1.561e-14 psej=6.27e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl00n1 cl00n1 vss {0.15f*wscale}
Ncl00p2 cl00p2 p2 cl00p2 vss nmos_lvt l=20n nfin=342 asej=1.637e-13 adej=1.57e-13 psej=1.619e-06 pdej=7.48e-07 $ sized for a geometric 8% step
Nsl00p2 cl00p2 on_l00 vss vss nmos_lvt l=20n nfin=34 asej=1.928e-14 adej=1.561e-14 psej=6.27e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl00p2 cl00p2 vss {0.15f*wscale}
Ncl00n2 cl00n2 n2 cl00n2 vss nmos_lvt l=20n nfin=342 asej=1.637e-13 adej=1.57e-13 psej=1.619e-06 pdej=7.48e-07 $ sized for a geometric 8% step
Nsl00n2 cl00n2 on_l00 vss vss nmos_lvt l=20n nfin=34 asej=1.928e-14 adej=1.561e-14 psej=6.27e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl00n2 cl00n2 vss {0.15f*wscale}
Ncl00p3 cl00p3 p3 cl00p3 vss nmos_lvt l=20n nfin=342 asej=1.637e-13 adej=1.57e-13 psej=1.619e-06 pdej=7.48e-07 $ sized for a geometric 8% step
Nsl00p3 cl00p3 on_l00 vss vss nmos_lvt l=20n nfin=34 asej=1.928e-14 adej=1.561e-14 psej=6.27e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl00p3 cl00p3 vss {0.15f*wscale}
Ncl00n3 cl00n3 n3 cl00n3 vss nmos_lvt l=20n nfin=342 asej=1.637e-13 adej=1.57e-13 psej=1.619e-06 pdej=7.48e-07 $ sized for a geometric 8% step
Nsl00n3 cl00n3 on_l00 vss vss nmos_lvt l=20n nfin=34 asej=1.928e-14 adej=1.561e-14 psej=6.27e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl00n3 cl00n3 vss {0.15f*wscale}
* l01, in for band 0 and 1
Ncl01p1 cl01p1 p1 cl01p1 vss nmos_lvt l=20n nfin=680 asej=3.188e-13 adej=3.121e-13 psej=2.363e-06 pdej=1.496e-06 $ sized for a geometric 8% step
Nsl01p1 cl01p1 on_l01 vss vss nmos_lvt l=20n nfin=68 asej=3.611e-14 adej=3.121e-14 psej=8.48e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwl01p1 cl01p1 vss {0.15f*wscale}
Ncl01n1 cl01n1 n1 cl01n1 vss nmos_lvt l=20n nfin=680 asej=3.188e-13 adej=3.121e-13 psej=2.363e-06 pdej=1.496e-06 $ sized for a geometric 8% step
Nsl01n1 cl01n1 on_l01 vss vss nmos_lvt l=20n nfin=68 asej=3.611e-14 adej=3.121e-14 psej=8.48e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwl01n1 cl01n1 vss {0.15f*wscale}
Ncl01p2 cl01p2 p2 cl01p2 vss nmos_lvt l=20n nfin=680 asej=3.188e-13 adej=3.121e-13 psej=2.363e-06 pdej=1.496e-06 $ sized for a geometric 8% step
Nsl01p2 cl01p2 on_l01 vss vss nmos_lvt l=20n nfin=68 asej=3.611e-14 adej=3.121e-14 psej=8.48e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwl01p2 cl01p2 vss {0.15f*wscale}
Ncl01n2 cl01n2 n2 cl01n2 vss nmos_lvt l=20n nfin=680 asej=3.188e-13 adej=3.121e-13 psej=2.363e-06 pdej=1.496e-06 $ sized for a geometric 8% step
Nsl01n2 cl01n2 on_l01 vss vss nmos_lvt l=20n nfin=68 asej=3.611e-14 adej=3.121e-14 psej=8.48e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwl01n2 cl01n2 vss {0.15f*wscale}
Ncl01p3 cl01p3 p3 cl01p3 vss nmos_lvt l=20n nfin=680 asej=3.188e-13 adej=3.121e-13 psej=2.363e-06 pdej=1.496e-06 $ sized for a geometric 8% step
Nsl01p3 cl01p3 on_l01 vss vss nmos_lvt l=20n nfin=68 asej=3.611e-14 adej=3.121e-14 psej=8.48e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwl01p3 cl01p3 vss {0.15f*wscale}
Ncl01n3 cl01n3 n3 cl01n3 vss nmos_lvt l=20n nfin=680 asej=3.188e-13 adej=3.121e-13 psej=2.363e-06 pdej=1.496e-06 $ sized for a geometric 8% step
Nsl01n3 cl01n3 on_l01 vss vss nmos_lvt l=20n nfin=68 asej=3.611e-14 adej=3.121e-14 psej=8.48e-07 pdej=2.04e-07 $ a tenth of the capacitor
Cwl01n3 cl01n3 vss {0.15f*wscale}
* l10, in for band 4 and 6
Ncl10p1 cl10p1 p1 cl10p1 vss nmos_lvt l=20n nfin=254 asej=1.234e-13 adej=1.166e-13 psej=1.433e-06 pdej=5.44e-07 $ sized for a geometric 8% step
Nsl10p1 cl10p1 on_l10 vss vss nmos_lvt l=20n nfin=25 asej=1.688e-14 adej=1.147e-14 psej=7.75e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl10p1 cl10p1 vss {0.15f*wscale}
Ncl10n1 cl10n1 n1 cl10n1 vss nmos_lvt l=20n nfin=254 asej=1.234e-13 adej=1.166e-13 psej=1.433e-06 pdej=5.44e-07 $ sized for a geometric 8% step
Nsl10n1 cl10n1 on_l10 vss vss nmos_lvt l=20n nfin=25 asej=1.688e-14 adej=1.147e-14 psej=7.75e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl10n1 cl10n1 vss {0.15f*wscale}
Ncl10p2 cl10p2 p2 cl10p2 vss nmos_lvt l=20n nfin=254 asej=1.234e-13 adej=1.166e-13 psej=1.433e-06 pdej=5.44e-07 $ sized for a geometric 8% step
Nsl10p2 cl10p2 on_l10 vss vss nmos_lvt l=20n nfin=25 asej=1.688e-14 adej=1.147e-14 psej=7.75e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl10p2 cl10p2 vss {0.15f*wscale}
Ncl10n2 cl10n2 n2 cl10n2 vss nmos_lvt l=20n nfin=254 asej=1.234e-13 adej=1.166e-13 psej=1.433e-06 pdej=5.44e-07 $ sized for a geometric 8% step
Nsl10n2 cl10n2 on_l10 vss vss nmos_lvt l=20n nfin=25 asej=1.688e-14 adej=1.147e-14 psej=7.75e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl10n2 cl10n2 vss {0.15f*wscale}
Ncl10p3 cl10p3 p3 cl10p3 vss nmos_lvt l=20n nfin=254 asej=1.234e-13 adej=1.166e-13 psej=1.433e-06 pdej=5.44e-07 $ sized for a geometric 8% step
Nsl10p3 cl10p3 on_l10 vss vss nmos_lvt l=20n nfin=25 asej=1.688e-14 adej=1.147e-14 psej=7.75e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl10p3 cl10p3 vss {0.15f*wscale}
Ncl10n3 cl10n3 n3 cl10n3 vss nmos_lvt l=20n nfin=254 asej=1.234e-13 adej=1.166e-13 psej=1.433e-06 pdej=5.44e-07 $ sized for a geometric 8% step
Nsl10n3 cl10n3 on_l10 vss vss nmos_lvt l=20n nfin=25 asej=1.688e-14 adej=1.147e-14 psej=7.75e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl10n3 cl10n3 vss {0.15f*wscale}
* l11, in for band 4 and 5
Ncl11p1 cl11p1 p1 cl11p1 vss nmos_lvt l=20n nfin=504 asej=2.381e-13 adej=2.313e-13 psej=1.971e-06 pdej=1.088e-06 $ sized for a geometric 8% step
Nsl11p1 cl11p1 on_l11 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl11p1 cl11p1 vss {0.15f*wscale}
Ncl11n1 cl11n1 n1 cl11n1 vss nmos_lvt l=20n nfin=504 asej=2.381e-13 adej=2.313e-13 psej=1.971e-06 pdej=1.088e-06 $ sized for a geometric 8% step
Nsl11n1 cl11n1 on_l11 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl11n1 cl11n1 vss {0.15f*wscale}
Ncl11p2 cl11p2 p2 cl11p2 vss nmos_lvt l=20n nfin=504 asej=2.381e-13 adej=2.313e-13 psej=1.971e-06 pdej=1.088e-06 $ sized for a geometric 8% step
Nsl11p2 cl11p2 on_l11 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl11p2 cl11p2 vss {0.15f*wscale}
Ncl11n2 cl11n2 n2 cl11n2 vss nmos_lvt l=20n nfin=504 asej=2.381e-13 adej=2.313e-13 psej=1.971e-06 pdej=1.088e-06 $ sized for a geometric 8% step
Nsl11n2 cl11n2 on_l11 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl11n2 cl11n2 vss {0.15f*wscale}
Ncl11p3 cl11p3 p3 cl11p3 vss nmos_lvt l=20n nfin=504 asej=2.381e-13 adej=2.313e-13 psej=1.971e-06 pdej=1.088e-06 $ sized for a geometric 8% step
Nsl11p3 cl11p3 on_l11 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl11p3 cl11p3 vss {0.15f*wscale}
Ncl11n3 cl11n3 n3 cl11n3 vss nmos_lvt l=20n nfin=504 asej=2.381e-13 adej=2.313e-13 psej=1.971e-06 pdej=1.088e-06 $ sized for a geometric 8% step
Nsl11n3 cl11n3 on_l11 vss vss nmos_lvt l=20n nfin=50 asej=2.835e-14 adej=2.295e-14 psej=8.43e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl11n3 cl11n3 vss {0.15f*wscale}
* l20, in for band 8 and 10
Ncl20p1 cl20p1 p1 cl20p1 vss nmos_lvt l=20n nfin=190 asej=9.405e-14 adej=8.721e-14 psej=1.295e-06 pdej=4.08e-07 $ sized for a geometric 8% step
Nsl20p1 cl20p1 on_l20 vss vss nmos_lvt l=20n nfin=19 asej=1.282e-14 adej=8.721e-15 psej=6.13e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl20p1 cl20p1 vss {0.15f*wscale}
Ncl20n1 cl20n1 n1 cl20n1 vss nmos_lvt l=20n nfin=190 asej=9.405e-14 adej=8.721e-14 psej=1.295e-06 pdej=4.08e-07 $ sized for a geometric 8% step
Nsl20n1 cl20n1 on_l20 vss vss nmos_lvt l=20n nfin=19 asej=1.282e-14 adej=8.721e-15 psej=6.13e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl20n1 cl20n1 vss {0.15f*wscale}
Ncl20p2 cl20p2 p2 cl20p2 vss nmos_lvt l=20n nfin=190 asej=9.405e-14 adej=8.721e-14 psej=1.295e-06 pdej=4.08e-07 $ sized for a geometric 8% step
Nsl20p2 cl20p2 on_l20 vss vss nmos_lvt l=20n nfin=19 asej=1.282e-14 adej=8.721e-15 psej=6.13e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl20p2 cl20p2 vss {0.15f*wscale}
Ncl20n2 cl20n2 n2 cl20n2 vss nmos_lvt l=20n nfin=190 asej=9.405e-14 adej=8.721e-14 psej=1.295e-06 pdej=4.08e-07 $ sized for a geometric 8% step
Nsl20n2 cl20n2 on_l20 vss vss nmos_lvt l=20n nfin=19 asej=1.282e-14 adej=8.721e-15 psej=6.13e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl20n2 cl20n2 vss {0.15f*wscale}
Ncl20p3 cl20p3 p3 cl20p3 vss nmos_lvt l=20n nfin=190 asej=9.405e-14 adej=8.721e-14 psej=1.295e-06 pdej=4.08e-07 $ sized for a geometric 8% step
Nsl20p3 cl20p3 on_l20 vss vss nmos_lvt l=20n nfin=19 asej=1.282e-14 adej=8.721e-15 psej=6.13e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl20p3 cl20p3 vss {0.15f*wscale}
Ncl20n3 cl20n3 n3 cl20n3 vss nmos_lvt l=20n nfin=190 asej=9.405e-14 adej=8.721e-14 psej=1.295e-06 pdej=4.08e-07 $ sized for a geometric 8% step
Nsl20n3 cl20n3 on_l20 vss vss nmos_lvt l=20n nfin=19 asej=1.282e-14 adej=8.721e-15 psej=6.13e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl20n3 cl20n3 vss {0.15f*wscale}
* l21, in for band 8 and 9
Ncl21p1 cl21p1 p1 cl21p1 vss nmos_lvt l=20n nfin=377 asej=1.798e-13 adej=1.73e-13 psej=1.696e-06 pdej=8.16e-07 $ sized for a geometric 8% step
Nsl21p1 cl21p1 on_l21 vss vss nmos_lvt l=20n nfin=38 asej=2.155e-14 adej=1.744e-14 psej=6.81e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl21p1 cl21p1 vss {0.15f*wscale}
Ncl21n1 cl21n1 n1 cl21n1 vss nmos_lvt l=20n nfin=377 asej=1.798e-13 adej=1.73e-13 psej=1.696e-06 pdej=8.16e-07 $ sized for a geometric 8% step
Nsl21n1 cl21n1 on_l21 vss vss nmos_lvt l=20n nfin=38 asej=2.155e-14 adej=1.744e-14 psej=6.81e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl21n1 cl21n1 vss {0.15f*wscale}
Ncl21p2 cl21p2 p2 cl21p2 vss nmos_lvt l=20n nfin=377 asej=1.798e-13 adej=1.73e-13 psej=1.696e-06 pdej=8.16e-07 $ sized for a geometric 8% step
Nsl21p2 cl21p2 on_l21 vss vss nmos_lvt l=20n nfin=38 asej=2.155e-14 adej=1.744e-14 psej=6.81e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl21p2 cl21p2 vss {0.15f*wscale}
Ncl21n2 cl21n2 n2 cl21n2 vss nmos_lvt l=20n nfin=377 asej=1.798e-13 adej=1.73e-13 psej=1.696e-06 pdej=8.16e-07 $ sized for a geometric 8% step
Nsl21n2 cl21n2 on_l21 vss vss nmos_lvt l=20n nfin=38 asej=2.155e-14 adej=1.744e-14 psej=6.81e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl21n2 cl21n2 vss {0.15f*wscale}
Ncl21p3 cl21p3 p3 cl21p3 vss nmos_lvt l=20n nfin=377 asej=1.798e-13 adej=1.73e-13 psej=1.696e-06 pdej=8.16e-07 $ sized for a geometric 8% step
Nsl21p3 cl21p3 on_l21 vss vss nmos_lvt l=20n nfin=38 asej=2.155e-14 adej=1.744e-14 psej=6.81e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl21p3 cl21p3 vss {0.15f*wscale}
Ncl21n3 cl21n3 n3 cl21n3 vss nmos_lvt l=20n nfin=377 asej=1.798e-13 adej=1.73e-13 psej=1.696e-06 pdej=8.16e-07 $ sized for a geometric 8% step
Nsl21n3 cl21n3 on_l21 vss vss nmos_lvt l=20n nfin=38 asej=2.155e-14 adej=1.744e-14 psej=6.81e-07 pdej=1.36e-07 $ a tenth of the capacitor
Cwl21n3 cl21n3 vss {0.15f*wscale}
* l30, in for band 12 and 14
Ncl30p1 cl30p1 p1 cl30p1 vss nmos_lvt l=20n nfin=144 asej=7.232e-14 adej=6.61e-14 psej=1.15e-06 pdej=3.4e-07 $ sized for a geometric 8% step
Nsl30p1 cl30p1 on_l30 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ a tenth of the capacitor
Cwl30p1 cl30p1 vss {0.15f*wscale}
Ncl30n1 cl30n1 n1 cl30n1 vss nmos_lvt l=20n nfin=144 asej=7.232e-14 adej=6.61e-14 psej=1.15e-06 pdej=3.4e-07 $ sized for a geometric 8% step
Nsl30n1 cl30n1 on_l30 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ a tenth of the capacitor
Cwl30n1 cl30n1 vss {0.15f*wscale}
Ncl30p2 cl30p2 p2 cl30p2 vss nmos_lvt l=20n nfin=144 asej=7.232e-14 adej=6.61e-14 psej=1.15e-06 pdej=3.4e-07 $ sized for a geometric 8% step
Nsl30p2 cl30p2 on_l30 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ a tenth of the capacitor
Cwl30p2 cl30p2 vss {0.15f*wscale}
Ncl30n2 cl30n2 n2 cl30n2 vss nmos_lvt l=20n nfin=144 asej=7.232e-14 adej=6.61e-14 psej=1.15e-06 pdej=3.4e-07 $ sized for a geometric 8% step
Nsl30n2 cl30n2 on_l30 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ a tenth of the capacitor
Cwl30n2 cl30n2 vss {0.15f*wscale}
Ncl30p3 cl30p3 p3 cl30p3 vss nmos_lvt l=20n nfin=144 asej=7.232e-14 adej=6.61e-14 psej=1.15e-06 pdej=3.4e-07 $ sized for a geometric 8% step
Nsl30p3 cl30p3 on_l30 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ a tenth of the capacitor
Cwl30p3 cl30p3 vss {0.15f*wscale}
Ncl30n3 cl30n3 n3 cl30n3 vss nmos_lvt l=20n nfin=144 asej=7.232e-14 adej=6.61e-14 psej=1.15e-06 pdej=3.4e-07 $ sized for a geometric 8% step
Nsl30n3 cl30n3 on_l30 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=4.28e-07 pdej=4.28e-07 $ a tenth of the capacitor
Cwl30n3 cl30n3 vss {0.15f*wscale}
* l31, in for band 12 and 13
Ncl31p1 cl31p1 p1 cl31p1 vss nmos_lvt l=20n nfin=288 asej=1.391e-13 adej=1.322e-13 psej=1.508e-06 pdej=6.12e-07 $ sized for a geometric 8% step
Nsl31p1 cl31p1 on_l31 vss vss nmos_lvt l=20n nfin=29 asej=1.957e-14 adej=1.331e-14 psej=8.83e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl31p1 cl31p1 vss {0.15f*wscale}
Ncl31n1 cl31n1 n1 cl31n1 vss nmos_lvt l=20n nfin=288 asej=1.391e-13 adej=1.322e-13 psej=1.508e-06 pdej=6.12e-07 $ sized for a geometric 8% step
Nsl31n1 cl31n1 on_l31 vss vss nmos_lvt l=20n nfin=29 asej=1.957e-14 adej=1.331e-14 psej=8.83e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl31n1 cl31n1 vss {0.15f*wscale}
Ncl31p2 cl31p2 p2 cl31p2 vss nmos_lvt l=20n nfin=288 asej=1.391e-13 adej=1.322e-13 psej=1.508e-06 pdej=6.12e-07 $ sized for a geometric 8% step
Nsl31p2 cl31p2 on_l31 vss vss nmos_lvt l=20n nfin=29 asej=1.957e-14 adej=1.331e-14 psej=8.83e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl31p2 cl31p2 vss {0.15f*wscale}
Ncl31n2 cl31n2 n2 cl31n2 vss nmos_lvt l=20n nfin=288 asej=1.391e-13 adej=1.322e-13 psej=1.508e-06 pdej=6.12e-07 $ sized for a geometric 8% step
Nsl31n2 cl31n2 on_l31 vss vss nmos_lvt l=20n nfin=29 asej=1.957e-14 adej=1.331e-14 psej=8.83e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl31n2 cl31n2 vss {0.15f*wscale}
Ncl31p3 cl31p3 p3 cl31p3 vss nmos_lvt l=20n nfin=288 asej=1.391e-13 adej=1.322e-13 psej=1.508e-06 pdej=6.12e-07 $ sized for a geometric 8% step
Nsl31p3 cl31p3 on_l31 vss vss nmos_lvt l=20n nfin=29 asej=1.957e-14 adej=1.331e-14 psej=8.83e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl31p3 cl31p3 vss {0.15f*wscale}
Ncl31n3 cl31n3 n3 cl31n3 vss nmos_lvt l=20n nfin=288 asej=1.391e-13 adej=1.322e-13 psej=1.508e-06 pdej=6.12e-07 $ sized for a geometric 8% step
Nsl31n3 cl31n3 on_l31 vss vss nmos_lvt l=20n nfin=29 asej=1.957e-14 adej=1.331e-14 psej=8.83e-07 pdej=6.8e-08 $ a tenth of the capacitor
Cwl31n3 cl31n3 vss {0.15f*wscale}

* keepers. An open switch leaves its capacitor's inner node floating, and the
* junctions then pump it to a level that leakage sets over microseconds, which
* moved the ring by 0.4% in its first 10 ns. 100 kOhm to vdd sets that node in
* about 3.5 ns while staying eight times the junction's reactance at 6 GHz.
Rkcm1p1 cm1p1 vdd {100k*rscale}
Rkcm1n1 cm1n1 vdd {100k*rscale}
Rkcm1p2 cm1p2 vdd {100k*rscale}
Rkcm1n2 cm1n2 vdd {100k*rscale}
Rkcm1p3 cm1p3 vdd {100k*rscale}
Rkcm1n3 cm1n3 vdd {100k*rscale}
Rkcm2p1 cm2p1 vdd {100k*rscale}
Rkcm2n1 cm2n1 vdd {100k*rscale}
Rkcm2p2 cm2p2 vdd {100k*rscale}
Rkcm2n2 cm2n2 vdd {100k*rscale}
Rkcm2p3 cm2p3 vdd {100k*rscale}
Rkcm2n3 cm2n3 vdd {100k*rscale}
Rkcm3p1 cm3p1 vdd {100k*rscale}
Rkcm3n1 cm3n1 vdd {100k*rscale}
Rkcm3p2 cm3p2 vdd {100k*rscale}
Rkcm3n2 cm3n2 vdd {100k*rscale}
Rkcm3p3 cm3p3 vdd {100k*rscale}
Rkcm3n3 cm3n3 vdd {100k*rscale}
Rkcl00p1 cl00p1 vdd {100k*rscale}
Rkcl00n1 cl00n1 vdd {100k*rscale}
Rkcl00p2 cl00p2 vdd {100k*rscale}
Rkcl00n2 cl00n2 vdd {100k*rscale}
Rkcl00p3 cl00p3 vdd {100k*rscale}
Rkcl00n3 cl00n3 vdd {100k*rscale}
Rkcl01p1 cl01p1 vdd {100k*rscale}
Rkcl01n1 cl01n1 vdd {100k*rscale}
Rkcl01p2 cl01p2 vdd {100k*rscale}
Rkcl01n2 cl01n2 vdd {100k*rscale}
Rkcl01p3 cl01p3 vdd {100k*rscale}
Rkcl01n3 cl01n3 vdd {100k*rscale}
Rkcl10p1 cl10p1 vdd {100k*rscale}
Rkcl10n1 cl10n1 vdd {100k*rscale}
Rkcl10p2 cl10p2 vdd {100k*rscale}
Rkcl10n2 cl10n2 vdd {100k*rscale}
Rkcl10p3 cl10p3 vdd {100k*rscale}
Rkcl10n3 cl10n3 vdd {100k*rscale}
Rkcl11p1 cl11p1 vdd {100k*rscale}
Rkcl11n1 cl11n1 vdd {100k*rscale}
Rkcl11p2 cl11p2 vdd {100k*rscale}
Rkcl11n2 cl11n2 vdd {100k*rscale}
Rkcl11p3 cl11p3 vdd {100k*rscale}
Rkcl11n3 cl11n3 vdd {100k*rscale}
Rkcl20p1 cl20p1 vdd {100k*rscale}
Rkcl20n1 cl20n1 vdd {100k*rscale}
Rkcl20p2 cl20p2 vdd {100k*rscale}
Rkcl20n2 cl20n2 vdd {100k*rscale}
Rkcl20p3 cl20p3 vdd {100k*rscale}
Rkcl20n3 cl20n3 vdd {100k*rscale}
Rkcl21p1 cl21p1 vdd {100k*rscale}
Rkcl21n1 cl21n1 vdd {100k*rscale}
Rkcl21p2 cl21p2 vdd {100k*rscale}
Rkcl21n2 cl21n2 vdd {100k*rscale}
Rkcl21p3 cl21p3 vdd {100k*rscale}
Rkcl21n3 cl21n3 vdd {100k*rscale}
Rkcl30p1 cl30p1 vdd {100k*rscale}
Rkcl30n1 cl30n1 vdd {100k*rscale}
Rkcl30p2 cl30p2 vdd {100k*rscale}
Rkcl30n2 cl30n2 vdd {100k*rscale}
Rkcl30p3 cl30p3 vdd {100k*rscale}
Rkcl30n3 cl30n3 vdd {100k*rscale}
Rkcl31p1 cl31p1 vdd {100k*rscale}
Rkcl31n1 cl31n1 vdd {100k*rscale}
Rkcl31p2 cl31p2 vdd {100k*rscale}
Rkcl31n2 cl31n2 vdd {100k*rscale}
Rkcl31p3 cl31p3 vdd {100k*rscale}
Rkcl31n3 cl31n3 vdd {100k*rscale}

* ring nodes
Cwp1 p1 vss {0.15f*wscale}
Cwn1 n1 vss {0.15f*wscale}
Cwp2 p2 vss {0.15f*wscale}
Cwn2 n2 vss {0.15f*wscale}
Cwp3 p3 vss {0.15f*wscale}
Cwn3 n3 vss {0.15f*wscale}
.ends ring
