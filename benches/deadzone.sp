deadzone: effective dead zone on each side, driven by the pfd
.option method=trap klu abstol=1e-10
.param off=0
.param first=0.25n
.param den=1

* supply ramp gives an all-zero operating point, which asap7 solves reliably
vs vdd 0 pwl(0 0 0.1n {vdd})
ven en 0 pwl(0 0 0.1n {vdd*den})
vrst rstn 0 pwl(0 0 0.15n 0 0.17n {vdd})

* reference and divider edges through kit buffers; off delays div, and the
* earlier of the two edges comes at first
vr rs 0 pulse(0 {vdd} {first+max(0,-off)} 20p 20p 1.98n 4n)
vd ds 0 pulse(0 {vdd} {first+max(0,off)+27p} 20p 20p 3.98n 8n)
Xbr 0 vdd rs clks BUFx2_ASAP7_75t_L
Xbd 0 vdd ds div BUFx2_ASAP7_75t_L

Xpfd vdd 0 clks div rstn up dn pfd
Xdz vdd 0 up dn en upz dnz deadzone

* block-to-block wires, and the pump and slipdet inputs as kit inverters
Cw1 clks 0 1f
Cw2 div 0 1f
Cw3 up 0 1f
Cw4 dn 0 1f
Cw5 upz 0 1f
Cw6 dnz 0 1f
Xlu 0 vdd upz lu INVx1_ASAP7_75t_L
Xld 0 vdd dnz ld INVx1_ASAP7_75t_L

.control
* search state lives in the const plot; each run's measures are passed over
* through shell variables because a new run makes its own plot current
setplot const
let steps = 6
let span = 40e-12
* with 2 ps steps asap7 aborted at some source breakpoints; 1 ps runs
set tmax = 1p

* up side, long pulse: the line delay brackets the search, the short dn
* pulse is the pfd reset pulse, and upz must carry the whole up width
alterparam off = 450p
reset
tran 1p 1.4n 0 $tmax
meas tran vhi max v(vdd)
let half = vhi / 2
set halfvalue = "$&half"
meas tran tup when v(up)=$halfvalue rise=1
meas tran tline when v(xdz.xup.pd)=$halfvalue rise=1 td=0.25n
meas tran wup trig v(up) val=$halfvalue rise=1 targ v(up) val=$halfvalue fall=1
meas tran wupz trig v(upz) val=$halfvalue rise=1 targ v(upz) val=$halfvalue fall=1
meas tran wdn trig v(dn) val=$halfvalue rise=1 targ v(dn) val=$halfvalue fall=1
let guess = tline - tup - wdn
let ratio = 100 * wupz / wup
let width = wdn * 1e12
set a = "$&guess"
set b = "$&ratio"
set c = "$&width"
setplot const
let half = $halfvalue
let guess = $a
let reset_ps = $c
let whole_up_pct = $b
print reset_ps whole_up_pct

let lo = guess - span / 4
let hi = guess + 3 * span / 4
* a bracket that misses the edge moves once, four spans wide, to the side it missed
let tries = 0
let found = 0
let nsteps = steps
while tries < 2
  if found = 0
    let best = -1
    let passed = 0
    let n = 0
    while n < nsteps
      let mid = (lo + hi) / 2
      alterparam off = $&mid
      let stop = 0.8n + mid
      set stopvalue = "$&stop"
      reset
      tran 1p $stopvalue 0 $tmax
      meas tran tref when v(xpfd.ref2)=$halfvalue rise=1
      meas tran tdiv when v(div)=$halfvalue rise=1
      meas tran zmax max v(upz)
      let lag = tdiv - tref
      set lagvalue = "$&lag"
      set peak = "$&zmax"
      setplot const
      if $peak > half
        let hi = mid
        let passed = 1
      else
        let lo = mid
        let best = $lagvalue
      end
      let n = n + 1
    end
    if passed = 0
      let lo = hi
      let hi = hi + 4 * span
      let nsteps = steps + 2
    else
      if best < 0
        let hi = lo
        let lo = lo - 4 * span
        let nsteps = steps + 2
      else
        let found = 1
      end
    end
  end
  let tries = tries + 1
end
* a bracket that never saw a pulse pass, or never one held, proves nothing
if found = 0
  let best = -1
end
let dz_up_ps = best * 1e12
print dz_up_ps

* dn side
alterparam off = -450p
reset
tran 1p 1.4n 0 $tmax
meas tran tdn when v(dn)=$halfvalue rise=1
meas tran tline when v(xdz.xdn.pd)=$halfvalue rise=1 td=0.25n
meas tran wdn trig v(dn) val=$halfvalue rise=1 targ v(dn) val=$halfvalue fall=1
meas tran wdnz trig v(dnz) val=$halfvalue rise=1 targ v(dnz) val=$halfvalue fall=1
meas tran wup trig v(up) val=$halfvalue rise=1 targ v(up) val=$halfvalue fall=1
let guess = tline - tdn - wup
let ratio = 100 * wdnz / wdn
let width = wup * 1e12
set a = "$&guess"
set b = "$&ratio"
set c = "$&width"
setplot const
let guess = $a
let reset_ps = $c
let whole_dn_pct = $b
print reset_ps whole_dn_pct

let lo = guess - span / 4
let hi = guess + 3 * span / 4
* a bracket that misses the edge moves once, four spans wide, to the side it missed
let tries = 0
let found = 0
let nsteps = steps
while tries < 2
  if found = 0
    let best = -1
    let passed = 0
    let n = 0
    while n < nsteps
      let mid = (lo + hi) / 2
      let early = 0 - mid
      alterparam off = $&early
      let stop = 0.8n + mid
      set stopvalue = "$&stop"
      reset
      tran 1p $stopvalue 0 $tmax
      meas tran tref when v(xpfd.ref2)=$halfvalue rise=1
      meas tran tdiv when v(div)=$halfvalue rise=1
      meas tran zmax max v(dnz)
      let lead = tref - tdiv
      set leadvalue = "$&lead"
      set peak = "$&zmax"
      setplot const
      if $peak > half
        let hi = mid
        let passed = 1
      else
        let lo = mid
        let best = $leadvalue
      end
      let n = n + 1
    end
    if passed = 0
      let lo = hi
      let hi = hi + 4 * span
      let nsteps = steps + 2
    else
      if best < 0
        let hi = lo
        let lo = lo - 4 * span
        let nsteps = steps + 2
      else
        let found = 1
      end
    end
  end
  let tries = tries + 1
end
* a bracket that never saw a pulse pass, or never one held, proves nothing
if found = 0
  let best = -1
end
let dz_dn_ps = best * 1e12
print dz_dn_ps

* en low: the 100 ps up pulse and the reset pulse on dn both pass
alterparam off = 100p
alterparam den = 0
reset
tran 1p 0.8n 0 $tmax
meas tran wup trig v(up) val=$halfvalue rise=1 targ v(up) val=$halfvalue fall=1
meas tran wupz trig v(upz) val=$halfvalue rise=1 targ v(upz) val=$halfvalue fall=1
meas tran wdnz trig v(dnz) val=$halfvalue rise=1 targ v(dnz) val=$halfvalue fall=1
let ratio = 100 * wupz / wup
let width = wdnz * 1e12
set a = "$&ratio"
set b = "$&width"
setplot const
let open_up_pct = $a
let open_dn_reset_ps = $b
print open_up_pct open_dn_reset_ps
.endc
.end
