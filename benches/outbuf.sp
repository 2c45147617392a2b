outbuf: edges, duty cycle, whole pulses around oe changes, power at 6 GHz
.option method=trap klu abstol=1e-10
.param fring=6g

* supply ramp gives an all-zero operating point, which asap7 solves reliably;
* the block has a supply of its own for the power figure
vs vdd 0 pwl(0 0 0.1n {vdd})
vsb vddb 0 pwl(0 0 0.1n {vdd})

* ring node p2: a sine from 0.1 to 0.6 V at 0.7 V behind a source resistance
vr ring 0 sin({vdd/2} {vdd*0.25/0.7} {fring} 0.1n)
Rr ring p2 500
Cw1 p2 0 1f

* oe from the logic through a kit buffer, toggled at phases spread over the
* ring cycle; oe is held low for the first 0.6 ns, and out must stay low
* once the flip-flops have seen two edges
voe oes 0 pwl(0 0 0.61n 0 0.63n {vdd} 1.337n {vdd} 1.357n 0 1.852n 0 1.872n {vdd}
+ 2.569n {vdd} 2.589n 0 3.097n 0 3.117n {vdd} 3.815n {vdd} 3.835n 0
+ 4.293n 0 4.313n {vdd} 5.4n {vdd} 5.42n 0)
Xbo 0 vdd oes oe BUFx2_ASAP7_75t_L
Cw2 oe 0 1f

Xo vddb 0 p2 oe out outbuf

* clock spine input and its wire
Xspine 0 vdd out spine BUFx12f_ASAP7_75t_L
Cw3 out 0 3f

.control
setplot const
tran 1p 5.9n 0 1p
meas tran vhi max v(vdd)
let half = vhi / 2
let lo20 = 0.2 * vhi
let hi80 = 0.8 * vhi
set halfvalue = "$&half"
set lovalue = "$&lo20"
set hivalue = "$&hi80"

* edges, and duty over three whole cycles, in the enabled stretch from 4.8 ns
meas tran duty avg v(out) from=4.8n to=5.3n
meas tran rr when v(out)=$halfvalue rise=1 from=4.8n
meas tran rr2 when v(out)=$halfvalue rise=2 from=4.8n
meas tran ff when v(out)=$halfvalue fall=1 from=4.8n
let before = rr - 40p
let beforefall = ff - 40p
set risestart = "$&before"
set fallstart = "$&beforefall"
meas tran trise trig v(out) val=$lovalue rise=1 from=$risestart targ v(out) val=$hivalue rise=1 from=$risestart
meas tran tfall trig v(out) val=$hivalue fall=1 from=$fallstart targ v(out) val=$lovalue fall=1 from=$fallstart
meas tran supply avg i(vsb) from=4.8n to=5.3n
meas tran quiet max v(out) from=0.45n to=0.6n

* every high and low time, from the list of crossings of half supply
let d = v(out) gt half
let n = length(d)
let e = d[1,n-1] - d[0,n-2]
let rises = mean(e gt 0.5) * (n - 1)
let k = 1
let shortest_high = 1
let shortest_low = 1
while k < rises
  meas tran tr when v(out)=$halfvalue rise=$&k
  meas tran tf when v(out)=$halfvalue fall=$&k
  let next = k + 1
  meas tran tn when v(out)=$halfvalue rise=$&next
  if tf - tr < shortest_high
    let shortest_high = tf - tr
  end
  if tn - tf < shortest_low
    let shortest_low = tn - tf
  end
  let k = k + 1
end

let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
let duty_pct = 100 * duty / vhi
let period_ps = (rr2 - rr) * 1e12
let min_high_ps = shortest_high * 1e12
let min_low_ps = shortest_low * 1e12
let pulses = rises
let power_uw = 0 - supply * vhi * 1e6
let quiet_mv = quiet * 1000
set a = "$&rise_ps"
set b = "$&fall_ps"
set c = "$&duty_pct"
set e = "$&min_high_ps"
set f = "$&min_low_ps"
set g = "$&power_uw"
set h = "$&period_ps"
set i = "$&pulses"
set j = "$&quiet_mv"
setplot const
let rise_ps = $a
let fall_ps = $b
let duty_pct = $c
let min_high_ps = $e
let min_low_ps = $f
let power_uw = $g
let period_ps = $h
let pulses = $i
let quiet_mv = $j
print rise_ps fall_ps duty_pct period_ps min_high_ps min_low_ps pulses power_uw quiet_mv
.endc
.end
