.subckt codebuf vdd vss a y
* sized as the kit's BUFx2, whose parasitic netlist costs a closed loop as much as
* a block of its own each time a code is held
Nn1 x a vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ input stage of the kit buffer
Np1 x a vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07 $ input stage of the kit buffer
Nn2 y x vss vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07 $ output stage, two 3-fin fingers in the kit buffer
Np2 y x vdd vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07 $ output stage, two 3-fin fingers in the kit buffer
Cw1 x vss {0.15f*wscale}
.ends codebuf
