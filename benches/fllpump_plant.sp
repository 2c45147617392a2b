fllpump for the plant: up and down current at vctrl 0.35 V
.param vc=0.35
.param uon=0
.param don=0
.param eon=1
.param pulsed=0

.option abstol=1e-10
vs vdd 0 {vdd}
vsp vddp 0 {vdd}
vc vctrl 0 {vc}

* vbn stands in for the replica's bias: 10 uA into a 2-fin diode
ib vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07

* controls through kit buffers
vu us 0 pwl(0 {vdd*uon} 1n {vdd*uon} 1.02n {vdd*max(uon,pulsed)} 1.32n {vdd*max(uon,pulsed)} 1.34n {vdd*uon} 3n {vdd*uon} 3.02n {vdd*max(uon,pulsed)} 3.05n {vdd*max(uon,pulsed)} 3.07n {vdd*uon})
vd ds 0 pwl(0 {vdd*don} 2n {vdd*don} 2.02n {vdd*max(don,pulsed)} 2.32n {vdd*max(don,pulsed)} 2.34n {vdd*don} 3n {vdd*don} 3.02n {vdd*max(don,pulsed)} 3.05n {vdd*max(don,pulsed)} 3.07n {vdd*don})
ve es 0 {vdd*eon}
Xbu 0 vdd us upz BUFx2_ASAP7_75t_L
Xbd 0 vdd ds dnz BUFx2_ASAP7_75t_L
Xbe 0 vdd es en BUFx2_ASAP7_75t_L

Xp vddp 0 upz dnz vbn en vctrl fllpump
Cw1 upz 0 1f
Cw2 dnz 0 1f
Cw3 en 0 1f
Cw4 vbn 0 1f

.control
* i(vc) is the current that the pump drives into vctrl
setplot const
alterparam uon = 1
alterparam don = 0
reset
op
let i = i(vc)
set a = "$&i"
alterparam uon = 0
alterparam don = 1
reset
op
let i = i(vc)
let i = 0 - i
set b = "$&i"
setplot const
let up_ua_035 = $a * 1e6
let dn_ua_035 = $b * 1e6
print up_ua_035 dn_ua_035
.endc
.end
