.subckt preset_inv vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, slow edges on the large gates are fine
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, slow edges on the large gates are fine
.ends preset_inv

.subckt preset_nand2 vdd vss a b y
Nna y a mid vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Nnb mid b vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Cmid mid vss {0.15f*wscale}
.ends preset_nand2

.subckt preset_nand3 vdd vss a b c y
Nna y a m1 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Nnb m1 b m2 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Nnc m2 c vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Npc y c vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Cm1 m1 vss {0.15f*wscale}
Cm2 m2 vss {0.15f*wscale}
.ends preset_nand3

.subckt preset_nor2 vdd vss a b y
Npa m a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Npb y b m vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Nna y a vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Nnb y b vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ 2 fins, as the inverters
Cm m vss {0.15f*wscale}
.ends preset_nor2

.subckt preset vdd vss s0 s1 s2 vctrl vc1

* code s2 s1 s0: 001 5/14, 010 6/14, 011 7/14, 100 8/14, 101 9/14 of vdd;
* 000, 110 and 111 release
Xi0 vdd vss s0 s0b preset_inv
Xi1 vdd vss s1 s1b preset_inv
Xi2 vdd vss s2 s2b preset_inv
Xd5 vdd vss s2b s1b s0 l5b preset_nand3
Xd6 vdd vss s2b s1 s0b l6b preset_nand3
Xd7 vdd vss s2b s1 s0 l7b preset_nand3
Xd8 vdd vss s2 s1b s0b l8b preset_nand3
Xd9 vdd vss s2 s1b s0 l9b preset_nand3
Xil5 vdd vss l5b l5 preset_inv
Xil6 vdd vss l6b l6 preset_inv
Xil7 vdd vss l7b l7 preset_inv
Xil8 vdd vss l8b l8 preset_inv
Xil9 vdd vss l9b l9 preset_inv

* ladder on from the OR of the five level decodes, so that no code turns it on
* without one tap, or with two
Xon1 vdd vss l5b l6b l7b on567 preset_nand3
Xon2 vdd vss l8b l9b on89 preset_nand2
Xon3 vdd vss on567 on89 onb preset_nor2
Xion vdd vss onb on preset_inv

* ladder of 3 kOhm, taps at 5/14 to 9/14 of vdd, 50 mV apart at 0.7 V; it draws
* 170 uW while held. The end resistors are short by the switch resistance
Nhead top onb vdd vdd pmos_lvt l=20n nfin=128 asej=6.566e-14 adej=5.875e-14 psej=1.168e-06 pdej=2.72e-07 $ about 55 Ohm, matches the footer
R4 top t9 {1015*rscale}
R3b t9 t8 {215*rscale}
R3a t8 t7 {215*rscale}
R2b t7 t6 {215*rscale}
R2a t6 t5 {215*rscale}
R1 t5 bot {1015*rscale}
Nfoot bot on vss vss nmos_lvt l=20n nfin=96 asej=5.098e-14 adej=4.406e-14 psej=1.1e-06 pdej=2.04e-07 $ about 55 Ohm

* keeper ladder, always on at 5 uW, holds the taps off the rails when
* released so that the gates' leakage stays small at 125 C
Rk4 vdd t9 {35.7k*rscale}
Rk3b t9 t8 {7.15k*rscale}
Rk3a t8 t7 {7.15k*rscale}
Rk2b t7 t6 {7.15k*rscale}
Rk2a t6 t5 {7.15k*rscale}
Rk1 t5 vss {35.7k*rscale}

* vc1 gates. Off, a pmos leaks 10 to 20 times an nmos's current a fin with vc1 at
* 0.5 V and 125 C, so each gate takes its conductance from the nmos where it can.
* The 100 mV steps of the gain step land on 6/14 and 8/14, whose gates are the
* strongest; the 50 mV steps land on 5/14 and 9/14, the start on 7/14
Nng5 vc1 l5 t5 vss nmos_lvt l=20n nfin=40 asej=2.268e-14 adej=1.836e-14 psej=7.08e-07 pdej=1.36e-07 $ about 280 Ohm at ss, carries the level
Npg5 vc1 l5b t5 vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07 $ weak half, small for leakage
Nng6 vc1 l6 t6 vss nmos_lvt l=20n nfin=96 asej=5.098e-14 adej=4.406e-14 psej=1.1e-06 pdej=2.04e-07 $ about 150 Ohm at ss, for the 100 mV step
Npg6 vc1 l6b t6 vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07 $ weak half, small for leakage
Nng7 vc1 l7 t7 vss nmos_lvt l=20n nfin=48 asej=2.722e-14 adej=2.203e-14 psej=8.16e-07 pdej=1.36e-07 $ about 320 Ohm at ss with its pmos
Npg7 vc1 l7b t7 vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=4.82e-07 pdej=4.82e-07 $ a fifth of the conductance at 7/14, small for leakage
Nng8 vc1 l8 t8 vss nmos_lvt l=20n nfin=160 asej=8.035e-14 adej=7.344e-14 psej=1.236e-06 pdej=3.4e-07 $ about 150 Ohm at ss with its pmos
Npg8 vc1 l8b t8 vdd pmos_lvt l=20n nfin=32 asej=2.16e-14 adej=1.469e-14 psej=9.64e-07 pdej=6.8e-08 $ a fifth of the conductance at 8/14, small for leakage
Nng9 vc1 l9 t9 vss nmos_lvt l=20n nfin=64 asej=3.629e-14 adej=2.938e-14 psej=1.032e-06 pdej=1.36e-07 $ about 40% of the conductance at 9/14
Npg9 vc1 l9b t9 vdd pmos_lvt l=20n nfin=32 asej=2.16e-14 adej=1.469e-14 psej=9.64e-07 pdej=6.8e-08 $ about 350 Ohm at ss with its nmos

* vctrl gates, 0.4 pF only, about 2 kOhm at tt and 3 kOhm at ss
Nnc5 vctrl l5 t5 vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ carries the level
Npc5 vctrl l5b t5 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ weak half
Nnc6 vctrl l6 t6 vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07 $ carries the level
Npc6 vctrl l6b t6 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ weak half
Nnc7 vctrl l7 t7 vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07 $ carries the level with the pmos small for leakage
Npc7 vctrl l7b t7 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ weak half, small for leakage
Nnc8 vctrl l8 t8 vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=2.66e-07 pdej=2.66e-07 $ carries the level with the pmos small for leakage
Npc8 vctrl l8b t8 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ weak half, small for leakage
Nnc9 vctrl l9 t9 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ weak half
Npc9 vctrl l9b t9 vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07 $ carries the level

Cw1 s0b vss {0.15f*wscale}
Cw2 s1b vss {0.15f*wscale}
Cw3 s2b vss {0.15f*wscale}
Cw4 l5b vss {0.15f*wscale}
Cw5 l6b vss {0.15f*wscale}
Cw6 l7b vss {0.15f*wscale}
Cw7 l8b vss {0.15f*wscale}
Cw8 l9b vss {0.15f*wscale}
Cw9 l5 vss {0.15f*wscale}
Cw10 l6 vss {0.15f*wscale}
Cw11 l7 vss {0.15f*wscale}
Cw12 l8 vss {0.15f*wscale}
Cw13 l9 vss {0.15f*wscale}
Cw14 on567 vss {0.15f*wscale}
Cw15 on89 vss {0.15f*wscale}
Cw16 onb vss {0.15f*wscale}
Cw17 on vss {0.15f*wscale}
Cw18 top vss {0.15f*wscale}
Cw19 t9 vss {0.15f*wscale}
Cw20 t8 vss {0.15f*wscale}
Cw21 t7 vss {0.15f*wscale}
Cw22 t6 vss {0.15f*wscale}
Cw23 t5 vss {0.15f*wscale}
Cw24 bot vss {0.15f*wscale}
.ends preset
