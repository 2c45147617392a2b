fllpump: up and down current over vctrl, and off leakage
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
let levels = vector(3)
let levels[0] = 0.20
let levels[1] = 0.35
let levels[2] = 0.50
let up = vector(3)
let dn = vector(3)
let idle = vector(3)
let k = 0
while k < 3
  let v = levels[k]
  alterparam vc = $&v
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
  alterparam don = 0
  reset
  op
  let i = i(vc)
  set c = "$&i"
  setplot const
  let up[k] = $a
  let dn[k] = $b
  let idle[k] = $c
  let k = k + 1
end
let up_ua_020 = up[0] * 1e6
let up_ua_035 = up[1] * 1e6
let up_ua_050 = up[2] * 1e6
let dn_ua_020 = dn[0] * 1e6
let dn_ua_035 = dn[1] * 1e6
let dn_ua_050 = dn[2] * 1e6
let mismatch = 200 * (up - dn) / (up + dn)
let mismatch_pct = vecmax(abs(mismatch))
let leak_na = vecmax(abs(idle)) * 1e9
print up_ua_020 up_ua_035 up_ua_050 dn_ua_020 dn_ua_035 dn_ua_050 mismatch_pct leak_na

* en low with both inputs high: no current, and leakage only
alterparam vc = 0.35
alterparam uon = 1
alterparam don = 1
alterparam eon = 0
reset
op
let i = abs(i(vc))
let supply = abs(i(vsp))
set a = "$&i"
set b = "$&supply"
setplot const
let off_leak_na = $a * 1e9
let off_supply_ua = $b * 1e6
print off_leak_na off_supply_ua

* pulses at vctrl 0.35 V: 300 ps up at 1 ns, 300 ps down at 2 ns, and a
* 30 ps pulse on both at 3 ns, as the pfd reset pulse gives
alterparam uon = 0
alterparam don = 0
alterparam eon = 1
alterparam pulsed = 1
reset
tran 1p 4n 0 1p
meas tran qu integ i(vc) from=0.9n to=1.9n
meas tran qd integ i(vc) from=1.9n to=2.9n
meas tran qb integ i(vc) from=2.9n to=3.9n
meas tran qidle integ i(vc) from=0.1n to=0.9n
let base = qidle / 0.8
let q_up_fc = (qu - base) * 1e15
let q_dn_fc = (base - qd) * 1e15
let q_both_fc = (qb - base) * 1e15
set a = "$&q_up_fc"
set b = "$&q_dn_fc"
set c = "$&q_both_fc"
setplot const
let q_up_fc = $a
let q_dn_fc = $b
let pulse_mismatch_pct = 200 * (q_up_fc - q_dn_fc) / (q_up_fc + q_dn_fc)
let q_both_fc = $c
print q_up_fc q_dn_fc pulse_mismatch_pct q_both_fc
.endc
.end
