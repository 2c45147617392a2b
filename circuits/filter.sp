.subckt filter vctrl vc1 vss
Rz vctrl vc1 {10k*rscale}
C1 vc1 vss {12p*cscale}
C2 vctrl vss {0.4p*cscale}
.ends filter
