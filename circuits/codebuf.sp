.subckt codebuf vdd vss a y
* sized as the kit's BUFx2, whose parasitic netlist costs a closed loop as much as
* a block of its own each time a code is held
Nn1 x a vss vss nmos_lvt l=20n nfin=2 $ input stage of the kit buffer
Np1 x a vdd vdd pmos_lvt l=20n nfin=2 $ input stage of the kit buffer
Nn2 y x vss vss nmos_lvt l=20n nfin=6 $ output stage, two 3-fin fingers in the kit buffer
Np2 y x vdd vdd pmos_lvt l=20n nfin=6 $ output stage, two 3-fin fingers in the kit buffer
Cw1 x vss {0.15f*wscale}
.ends codebuf
