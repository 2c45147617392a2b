slipdet: comparator thresholds for each sign, and the flag set by upz and dnz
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
* search state lives in the const plot; each run's result is passed over
* through a shell variable because a new run makes its own plot current
setplot const
let cms = vector(3)
let cms[0] = 0.25
let cms[1] = 0.15
let cms[2] = 0.35
let found = vector(4)
let case = 0
while case < 4
  * cases: positive at cm 0.25, negative at 0.25, positive at 0.15 and 0.35
  let sign = 1
  let c = cms[0]
  let steps = 8
  if case = 1
    let sign = -1
  end
  if case = 2
    let c = cms[1]
    let steps = 6
  end
  if case = 3
    let c = cms[2]
    let steps = 6
  end
  alterparam cm = $&c
  let lo = 0
  let hi = 0.3
  let n = 0
  while n < steps
    let mid = (lo + hi) / 2
    let d = sign * mid
    alterparam diff = $&d
    reset
    tran 1p 0.7n 0 1p
    meas tran flag find v(slip) at=0.68n
    meas tran vhi max v(vdd)
    let tripped = flag / vhi
    set t = "$&tripped"
    setplot const
    if $t > 0.5
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let found[case] = (lo + hi) / 2
  let case = case + 1
end
let threshold_mv = found[0] * 1000
print threshold_mv
let threshold_mv = found[1] * 1000
print threshold_mv
let threshold_lowcm_mv = found[2] * 1000
let threshold_highcm_mv = found[3] * 1000
print threshold_lowcm_mv threshold_highcm_mv

* flag sequence with sp equal to sn
alterparam cm = 0.25
alterparam diff = 0
alterparam seq = 1
reset
tran 1p 2.9n 0 1p
meas tran vhi max v(vdd)
meas tran quiet find v(slip) at=0.9n
meas tran byup find v(slip) at=1.5n
meas tran clear1 find v(slip) at=1.95n
meas tran bydn find v(slip) at=2.45n
meas tran clear2 find v(slip) at=2.85n
let quiet_after_strobe = 1 - quiet / vhi
let set_by_upz = byup / vhi
let set_by_dnz = bydn / vhi
let cleared_by_clr = 1 - (clear1 + clear2) / (2 * vhi)
set a = "$&quiet_after_strobe"
set b = "$&set_by_upz"
set c = "$&set_by_dnz"
set e = "$&cleared_by_clr"
setplot const
let quiet_after_strobe = $a
let set_by_upz = $b
let set_by_dnz = $c
let cleared_by_clr = $e
print quiet_after_strobe set_by_upz set_by_dnz cleared_by_clr
.endc
.end
