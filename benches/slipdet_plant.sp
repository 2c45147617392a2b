slipdet for the plant: comparator threshold for a negative difference at cm 0.25 V
.option method=trap klu abstol=1e-10
.param cm=0.25
.param diff=0
.param seq=0

* supply ramp gives an all-zero operating point, which asap7 solves reliably
vs vdd 0 pwl(0 0 0.1n {vdd})

* held sampler outputs: a source behind the track resistance and the hold
* capacitor, so the comparators' kickback lands on a realistic node
vp spsrc 0 pwl(0 0 0.1n {cm+diff/2})
vn snsrc 0 pwl(0 0 0.1n {cm-diff/2})
Rp spsrc sp 10k
Rn snsrc sn 10k
Chp sp 0 20f
Chn sn 0 20f

* vbn stands in for the replica's bias: 10 uA into a 2-fin diode
ib vdd vbn pwl(0 0 0.1n 10u)
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07

* strobe at 0.2 to 0.45 ns, clr at 0.25 to 0.4 ns; with seq=1 the sequence
* goes on: upz at 1.0 ns, clr at 1.6 ns, dnz at 2.0 ns, clr at 2.5 ns
vpu ps 0 pwl(0 0 0.2n 0 0.22n {vdd} 0.45n {vdd} 0.47n 0)
vcl cs 0 pwl(0 0 0.25n 0 0.27n {vdd} 0.4n {vdd} 0.42n 0 1.6n 0 1.62n {vdd*seq} 1.75n {vdd*seq} 1.77n 0 2.5n 0 2.52n {vdd*seq} 2.65n {vdd*seq} 2.67n 0)
vup us 0 pwl(0 0 1.0n 0 1.02n {vdd*seq} 1.25n {vdd*seq} 1.27n 0)
vdn ds 0 pwl(0 0 2.0n 0 2.02n {vdd*seq} 2.25n {vdd*seq} 2.27n 0)
Xbp 0 vdd ps pulse BUFx2_ASAP7_75t_L
Xbc 0 vdd cs clr BUFx2_ASAP7_75t_L
Xbu 0 vdd us upz BUFx2_ASAP7_75t_L
Xbd 0 vdd ds dnz BUFx2_ASAP7_75t_L

Xs vdd 0 sp sn pulse upz dnz vbn clr slip slipdet

* block-to-block wires, and the logic's synchroniser input as a kit inverter
Cw1 pulse 0 1f
Cw2 clr 0 1f
Cw3 upz 0 1f
Cw4 dnz 0 1f
Cw5 slip 0 1f
Cw6 vbn 0 1f
Xl 0 vdd slip slipl INVx1_ASAP7_75t_L

.control
* the plant takes one threshold, that of the negative difference, which the slipdet
* bench prints last; its bisection is the bench's, step for step
setplot const
let lo = 0
let hi = 0.3
let tripped = 0
let held = 0
let n = 0
while n < 8
  let mid = (lo + hi) / 2
  let d = 0 - mid
  alterparam diff = $&d
  reset
  tran 1p 0.7n 0 1p
  meas tran flag find v(slip) at=0.68n
  meas tran vhi max v(vdd)
  let ratio = flag / vhi
  set t = "$&ratio"
  setplot const
  if $t > 0.5
    let hi = mid
    let tripped = 1
  else
    let lo = mid
    let held = 1
  end
  let n = n + 1
end
* a search that never tripped, or never held, found no threshold
if tripped + held = 2
  let threshold_mv = (lo + hi) / 2 * 1000
  print threshold_mv
else
  echo "the search did not bracket the threshold"
end
.endc
.end
