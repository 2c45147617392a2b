.subckt preset_inv vdd vss a y
* 2 fins; the codes change rarely, so slow edges on the large gates are fine
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
.ends preset_inv

.subckt preset_nand2 vdd vss a b y
Nna y a mid vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nnb mid b vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cmid mid vss {0.15f*wscale}
.ends preset_nand2

.subckt preset vdd vss s0 s1 vctrl vc1

* code decode
Xi0 vdd vss s0 s0b preset_inv
Xi1 vdd vss s1 s1b preset_inv
Xdlo vdd vss s1b s0 lob preset_nand2
Xdmid vdd vss s1 s0b midb preset_nand2
Xdhi vdd vss s1 s0 hib preset_nand2
Xdon vdd vss s1b s0b on preset_nand2
Xilo vdd vss lob lo preset_inv
Ximid vdd vss midb mid preset_inv
Xihi vdd vss hib hi preset_inv
Xion vdd vss on onb preset_inv

* ladder of 3 kOhm, taps at 5/14, 7/14, 9/14 of vdd; with the gates below
* it settles 12.4 pF to 2 mV in about 60 ns at tt, drawing 170 uW while held
* end resistors are short by the switch resistance (about 55 Ohm each at tt)
* 128 fins, about 55 Ohm, matches the footer
Nhead top onb vdd vdd pmos_lvt l=20n nfin=128 asej=6.566e-14 adej=5.875e-14 psej=1.168e-06 pdej=2.72e-07
R4 top thi {1015*rscale}
R3 thi tmid {430*rscale}
R2 tmid tlo {430*rscale}
R1 tlo bot {1015*rscale}
* 96 fins, about 55 Ohm
Nfoot bot on vss vss nmos_lvt l=20n nfin=96 asej=5.098e-14 adej=4.406e-14 psej=1.1e-06 pdej=2.04e-07

* keeper ladder, always on at 5 uW, holds the taps off the rails when
* released so that the gates' leakage stays small at 125 C
Rk4 vdd thi {35.7k*rscale}
Rk3 thi tmid {14.3k*rscale}
Rk2 tmid tlo {14.3k*rscale}
Rk1 tlo vss {35.7k*rscale}

* vc1 gates, about 250 Ohm at every level; the weak half of the outer
* gates is small to keep their leakage down
Nnglo tlo lo vc1 vss nmos_lvt l=20n nfin=32 asej=2.16e-14 adej=1.469e-14 psej=9.64e-07 pdej=6.8e-08
Npglo tlo lob vc1 vdd pmos_lvt l=20n nfin=24 asej=1.62e-14 adej=1.102e-14 psej=7.48e-07 pdej=6.8e-08
Nngmid tmid mid vc1 vss nmos_lvt l=20n nfin=32 asej=2.16e-14 adej=1.469e-14 psej=9.64e-07 pdej=6.8e-08
Npgmid tmid midb vc1 vdd pmos_lvt l=20n nfin=48 asej=2.722e-14 adej=2.203e-14 psej=8.16e-07 pdej=1.36e-07
Nnghi thi hi vc1 vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=4.82e-07 pdej=4.82e-07
Npghi thi hib vc1 vdd pmos_lvt l=20n nfin=48 asej=2.722e-14 adej=2.203e-14 psej=8.16e-07 pdej=1.36e-07

* vctrl gates, 0.4 pF only, about 2 kOhm
Nnclo tlo lo vctrl vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Npclo tlo lob vctrl vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07
Nncmid tmid mid vctrl vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Npcmid tmid midb vctrl vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07
Nnchi thi hi vctrl vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Npchi thi hib vctrl vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07

Cw1 s0b vss {0.15f*wscale}
Cw2 s1b vss {0.15f*wscale}
Cw3 lob vss {0.15f*wscale}
Cw4 midb vss {0.15f*wscale}
Cw5 hib vss {0.15f*wscale}
Cw6 on vss {0.15f*wscale}
Cw7 lo vss {0.15f*wscale}
Cw8 mid vss {0.15f*wscale}
Cw9 hi vss {0.15f*wscale}
Cw10 onb vss {0.15f*wscale}
Cw11 top vss {0.15f*wscale}
Cw12 thi vss {0.15f*wscale}
Cw13 tmid vss {0.15f*wscale}
Cw14 tlo vss {0.15f*wscale}
Cw15 bot vss {0.15f*wscale}
.ends preset
