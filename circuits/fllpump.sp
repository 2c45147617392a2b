.subckt fllpump vdd vss upz dnz vbn en vctrl
* gate drive, gated by en
Ngn1 upab upz x1 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Ngn2 x1 en vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Ngp1 upab upz vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Ngp2 upab en vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Ngn3 dnab dnz x2 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Ngn4 x2 en vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Ngp3 dnab dnz vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Ngp4 dnab en vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ minimum, 125 MHz logic
Ngn5 upa upab vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the up transmission gate
Ngp5 upa upab vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the up transmission gate
Ngn6 dna dnab vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the down transmission gate
Ngp6 dna dnab vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ drives the down transmission gate

* the sources are switched at their gates, so nothing else in series eats
* headroom at vctrl 0.2 and 0.5 V; off, each is a stack of two devices
* with its gates at the rail, which keeps its leakage into vctrl low
Nut1 gu upa vbpz vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ passes vbpz to the up gate
Nut2 gu upab vbpz vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ passes vbpz to the up gate
Nut3 gu upa vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ holds the up source off
Nup1 u1 gu vdd vdd pmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ two 10-fin devices in series, 50 uA
Nup2 vctrl gu u1 vdd pmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=3.2e-07 pdej=3.2e-07 $ two 10-fin devices in series, 50 uA
Ndt1 gd dna vbnz vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ passes vbnz to the down gate, twice the up gate's load
Ndt2 gd dnab vbnz vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ passes vbnz to the down gate, twice the up gate's load
Ndt3 gd dnab vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ holds the down source off
Ndn2 vctrl gd d1 vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=9.18e-15 psej=6.4e-07 pdej=6.8e-08 $ two 20-fin devices in series, 50 uA from vbn
Ndn1 d1 gd vss vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=9.18e-15 psej=6.4e-07 pdej=6.8e-08 $ two 20-fin devices in series, 50 uA from vbn

* local vbn; the down gate takes its charge from cf, which keeps the kick
* off the shared bias and holds the down current within 1% during a pulse
Rf vbn vbnz {10k*rscale}
Cf vbnz vss {1p*cscale}

* replica at one fifth, always on
Nrn2 rep vbnz r1 vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ one fifth of the down source
Nrn1 r1 vbnz vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ one fifth of the down source
Nrp2 rep vbpz r2 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ one fifth of the up source
Nrp1 r2 vbpz vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ one fifth of the up source

* amplifier holds rep at vctrl, so the up source matches the down source at
* every vctrl; the pmos pair covers vctrl 0.2 to 0.5 V, and vbpz sits near
* the mirror voltage, which keeps the pair balanced
Noa1 vbpz vctrl t vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ input on vctrl, 2 fins for 12 mV offset sigma
Noa2 m rep t vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ input on rep, 2 fins for 12 mV offset sigma
Noa3 m m vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ mirror load, minimum for 0.5 uA
Noa4 vbpz m vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ mirror load, minimum for 0.5 uA
Noa5 t vb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 uA tail, sets the loop's slew from a cold start
Noa6 vb vb vdd vdd pmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=1.85e-07 pdej=1.85e-07 $ bias diode at 5 uA
Noa7 vb vbn vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08 $ 5 uA into the bias diode
* dominant pole of the replica loop
Cc vbpz vdd {250f*cscale}

Cw1 upab vss {0.15f*wscale}
Cw2 dnab vss {0.15f*wscale}
Cw3 upa vss {0.15f*wscale}
Cw4 dna vss {0.15f*wscale}
Cw5 x1 vss {0.15f*wscale}
Cw6 x2 vss {0.15f*wscale}
Cw7 gu vss {0.15f*wscale}
Cw8 gd vss {0.15f*wscale}
Cw9 u1 vss {0.15f*wscale}
Cw10 d1 vss {0.15f*wscale}
Cw11 vbnz vss {0.15f*wscale}
Cw12 rep vss {0.15f*wscale}
Cw13 r1 vss {0.15f*wscale}
Cw14 r2 vss {0.15f*wscale}
Cw15 vbpz vss {0.15f*wscale}
Cw16 m vss {0.15f*wscale}
Cw17 t vss {0.15f*wscale}
Cw18 vb vss {0.15f*wscale}
.ends
