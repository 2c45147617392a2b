.subckt sampler_inv vdd vss a y params: n=2 p=2
Nn y a vss vss nmos_lvt l=20n nfin={n} asej={6.75e-16*n} adej={6.75e-16*n} psej={5e-08+2.7e-08*n} pdej={5e-08+2.7e-08*n}
Np y a vdd vdd pmos_lvt l=20n nfin={p} asej={6.75e-16*p} adej={6.75e-16*p} psej={5e-08+2.7e-08*p} pdej={5e-08+2.7e-08*p}
.ends sampler_inv

.subckt sampler vdd vss ref p3 n3 vbn clks sp sn

* edge sharpening; trk is high while ref is low
* 2 and 3 fins give about 7 ps a stage; 4 and 6 fins drive the 30 fins of
* switch gates, and clks into the pulser and pfd, in about 10 ps
Xi1 vdd vss ref r1 sampler_inv n=2 p=2
Xi2 vdd vss r1 r2 sampler_inv n=2 p=3
Xi3 vdd vss r2 trk sampler_inv n=4 p=6
Xi4 vdd vss trk trkb sampler_inv n=2 p=3
Xi5 vdd vss r2 r3 sampler_inv n=2 p=3
Xi6 vdd vss r3 clks sampler_inv n=4 p=6

* follower gate bias, ratiometric, 3.5 uA; kept fast so that the gates are
* biased within 2 ns of a start from zero
Rbt vdd vb {60k*rscale}
Rbb vb vss {140k*rscale}

* ac coupling; the divider sets the ring-to-gate gain near 0.55 and the
* gates' bias corner near 400 MHz
Ccp p3 gp {4f*cscale}
Cgp gp vss {3f*cscale}
Rgp vb gp {50k*rscale}
Ccn n3 gn {4f*cscale}
Cgn gn vss {3f*cscale}
Rgn vb gn {50k*rscale}

* followers, 100 uA each from 20 fins on vbn; tails as wide as the followers
* keep the hold common mode near 0.16 V, and 20 fins rather than 16 take back
* the tracking bandwidth that the junctions on fp, fn, sp and sn cost
Nfp vdd gp fp vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=9.18e-15 psej=6.4e-07 pdej=6.8e-08
Nfn vdd gn fn vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=9.18e-15 psej=6.4e-07 pdej=6.8e-08
Nbp fp vbn vss vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=9.18e-15 psej=6.4e-07 pdej=6.8e-08
Nbn fn vbn vss vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=9.18e-15 psej=6.4e-07 pdej=6.8e-08

* track and hold; 12-fin switches and 2 fF give about 25 GHz with the loads
Nsp fp trk sp vss nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=3.74e-07 pdej=3.74e-07
Nsn fn trk sn vss nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=3.74e-07 pdej=3.74e-07
Chp sp vss {2f*cscale}
Chn sn vss {2f*cscale}

* half-size dummies take back the switches' charge; each dummy's drain
* reaches its source through 1 Ohm, since a dummy shorted on itself gives
* a singular matrix in the operating point
Ndp sp trkb spd vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07
Ndn sn trkb snd vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07
Rdp spd sp {1*rscale}
Rdn snd sn {1*rscale}

Cw1 r1 vss {0.15f*wscale}
Cw2 r2 vss {0.15f*wscale}
Cw3 r3 vss {0.15f*wscale}
Cw4 trk vss {0.15f*wscale}
Cw5 trkb vss {0.15f*wscale}
Cw6 vb vss {0.15f*wscale}
Cw7 gp vss {0.15f*wscale}
Cw8 gn vss {0.15f*wscale}
Cw9 fp vss {0.15f*wscale}
Cw10 fn vss {0.15f*wscale}
.ends sampler
