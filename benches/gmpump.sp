gmpump bench: charge per pulse against sp - sn at three control voltages, offset, leakage, ripple, power
* sp and sn come from 1 kOhm sources with 3 fF, like the sampler's hold nodes,
* around 0.16 V; sp - sn is 0 in cycle 1, +20 mV in cycle 2, -20 mV in cycle 3, 0 in cycle 4
.param vcm=0.16 dv=20m

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* vbn stand-in, 10 uA into a diode
Ibn vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07

* 125 ps pulse each 4 ns through two inverters as strong as the pulser's output
Vpl pl_src 0 pulse(0 {vdd} 1n 20p 20p 105p 4n)
Npl1n pl_mid pl_src 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Npl1p pl_mid pl_src vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Npl2n pulse pl_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Npl2p pulse pl_mid vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Cpulse pulse 0 {1f*wscale}

Vsp sp_src 0 pwl(0 {vcm} 7n {vcm} 7.02n {vcm + dv/2} 11n {vcm + dv/2} 11.02n {vcm - dv/2} 15n {vcm - dv/2} 15.02n {vcm})
Vsn sn_src 0 pwl(0 {vcm} 7n {vcm} 7.02n {vcm - dv/2} 11n {vcm - dv/2} 11.02n {vcm + dv/2} 15n {vcm + dv/2} 15.02n {vcm})
Rsp sp_src sp 1k
Rsn sn_src sn 1k
Csp sp 0 {3f*wscale}
Csn sn 0 {3f*wscale}

* control voltage held by sources, charge read from their currents
Vc20 v20 0 0.20
Vc35 v35 0 0.35
Vc50 v50 0 0.50
X20 vdd 0 sp sn pulse vbn v20 gmpump
X35 vdut 0 sp sn pulse vbn v35 gmpump
X50 vdd 0 sp sn pulse vbn v50 gmpump

* one more into the loop filter, for the ripple
Xf vdd 0 sp sn pulse vbn vf gmpump
Xfilt vf vf1 0 filter
.ic v(vf)=0.35 v(vf1)=0.35

.option method=trap noopiter chgtol=1e-16

.control
* stops 1 ps off the 2 ps grid that the steps keep after the last pulse; a stop on
* that grid left a last step of a few hundred ulps, which failed as too small
tran 1p 18.101n 0 2p

meas tran vdd_now find v(vdd) at=1n
let vh = vdd_now/2
meas tran width trig v(pulse) val=$&vh rise=2 targ v(pulse) val=$&vh fall=2

let gmin_us = 1e6
let gmax_us = 0
let qoff_max = 0
let leak_max = 0
foreach lv 20 35 50
  unlet q1 q2 q3 q4 lk1 lk3 gm qoff leak
  meas tran q1 integ i(Vc$lv) from=4.9n to=6.0n
  meas tran q2 integ i(Vc$lv) from=8.9n to=10.0n
  meas tran q3 integ i(Vc$lv) from=12.9n to=14.0n
  meas tran q4 integ i(Vc$lv) from=16.9n to=18.0n
  meas tran lk1 avg i(Vc$lv) from=5.6n to=6.9n
  meas tran lk3 avg i(Vc$lv) from=13.6n to=14.9n
  let gm = 1e6*(q2 - q3)/(2*20m*width)
  let qoff = 1e18*(q1 + q4)/2
  let leak = 1e9*max(abs(lk1), abs(lk3))
  echo "gm_us = $&gm"
  echo "gm_us_$lv = $&gm"
  echo "offset_ac_$lv = $&qoff"
  if gm < gmin_us
    let gmin_us = gm
  end
  if gm > gmax_us
    let gmax_us = gm
  end
  if abs(qoff) > qoff_max
    let qoff_max = abs(qoff)
  end
  if leak > leak_max
    let leak_max = leak
  end
end

* ripple on the filter over the last cycle, at sp = sn
meas tran rmax max v(vf) from=14.9n to=18n
meas tran rmin min v(vf) from=14.9n to=18n
let ripple_mv = 1000*(rmax - rmin)

meas tran idut avg i(Vdut) from=1n to=18n
let power_uw = -1e6*idut*vdd_now
let width_ps = 1e12*width

echo "width_ps = $&width_ps"
echo "gm_min_us = $&gmin_us"
echo "gm_max_us = $&gmax_us"
echo "offset_ac_max = $&qoff_max"
echo "leak_na = $&leak_max"
echo "ripple_mv = $&ripple_mv"
echo "power_uw = $&power_uw"
.endc
.end
