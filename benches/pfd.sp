pfd: reference divider, reset pulse, phase gain, frequency detection
.option method=trap klu abstol=1e-10
.param off=150p
.param tdiv=8n
.param trel=6n

* supply ramp gives an all-zero operating point, which asap7 solves reliably;
* the pfd has a supply of its own for the power figure
vs vdd 0 pwl(0 0 0.1n {vdd})
vsp vddp 0 pwl(0 0 0.1n {vdd})
vrst rstn 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})

* reference and divider through kit buffers; div is off late against ref/2
vr rs 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
vd ds 0 pulse(0 {vdd} {0.527n+off} 20p 20p {tdiv/2-20p} {tdiv})
Xbr 0 vdd rs clks BUFx2_ASAP7_75t_L
Xbd 0 vdd ds div BUFx2_ASAP7_75t_L

Xpfd vddp 0 clks div rstn up dn pfd

* block-to-block wires, and the dead zone's inputs
Cw1 clks 0 1f
Cw2 div 0 1f
Cw3 up 0 1f
Cw4 dn 0 1f
Xdz vdd 0 up dn en upz dnz deadzone
ven en 0 pwl(0 0 0.1n {vdd})
Cw5 upz 0 1f
Cw6 dnz 0 1f

.control
* results are kept in the const plot, since each run makes its own plot current
setplot const

* div 150 ps late: rstn holds both outputs low through two reference edges
* and one div edge, then one lock-like cycle gives the widths and the power
reset
tran 1p 17n 0 1p
meas tran vhi max v(vdd)
let half = vhi / 2
set halfvalue = "$&half"
meas tran held max v(up) from=0.4n to=5.9n
meas tran held2 max v(dn) from=0.4n to=5.9n
meas tran tref when v(xpfd.ref2)=$halfvalue rise=1
meas tran tlate when v(div)=$halfvalue rise=2
meas tran wide trig v(up) val=$halfvalue rise=1 targ v(up) val=$halfvalue fall=1
meas tran narrow trig v(dn) val=$halfvalue rise=1 targ v(dn) val=$halfvalue fall=1
meas tran supply avg i(vsp) from=8.4n to=16.4n
let held_mv = 1000 * max(held, held2)
let lag = tlate - tref
let gain_up = (wide - narrow) / lag
let reset = narrow * 1e12
let power = 0 - supply * vhi * 1e6
set a = "$&held_mv"
set c = "$&gain_up"
set d = "$&reset"
set e = "$&power"
setplot const
let held_mv = $a
let gain_up = $c
let reset_ps = $d
let power_uw = $e
print held_mv gain_up reset_ps power_uw

* div 150 ps early
alterparam off = -150p
reset
tran 1p 9n 0 1p
meas tran tref when v(xpfd.ref2)=$halfvalue rise=1
meas tran tearly when v(div)=$halfvalue rise=2
meas tran wide trig v(dn) val=$halfvalue rise=1 targ v(dn) val=$halfvalue fall=1
meas tran narrow trig v(up) val=$halfvalue rise=1 targ v(up) val=$halfvalue fall=1
let lead = tref - tearly
let gain_dn = (wide - narrow) / lead
let reset = narrow * 1e12
set c = "$&gain_dn"
set d = "$&reset"
setplot const
let gain_dn = $c
let reset_ps = $d
print gain_dn reset_ps

* div at 83 MHz against ref/2 at 125 MHz: up must dominate
alterparam off = 0
alterparam tdiv = 12n
alterparam trel = 0.2n
reset
tran 1p 18.6n 0 1p
meas tran t1 when v(xpfd.ref2)=$halfvalue rise=1
meas tran t2 when v(xpfd.ref2)=$halfvalue rise=2
meas tran upduty avg v(up) from=2.5n to=18.5n
meas tran dnduty avg v(dn) from=2.5n to=18.5n
let ref2_period_ns = (t2 - t1) * 1e9
let slow_div_up_duty = upduty / (2 * $halfvalue)
let slow_div_dn_duty = dnduty / (2 * $halfvalue)
set a = "$&slow_div_up_duty"
set b = "$&slow_div_dn_duty"
set c = "$&ref2_period_ns"
setplot const
let slow_div_up_duty = $a
let slow_div_dn_duty = $b
let ref2_period_ns = $c
print ref2_period_ns slow_div_up_duty slow_div_dn_duty
.endc
.end
