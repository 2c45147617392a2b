slipdet: thresholds about a held offset, the flag up to full swing, the average's settling, power, a slip
.option method=trap klu abstol=1e-10
.param cm=0.2
.param off=0
.param diff=0
.param peak=0.27
.param seq=0
.param ramp=0

* supply ramp gives an all-zero operating point, which asap7 solves reliably
vs vdd 0 pwl(0 0 0.1n {vdd})
vam vdd vdds 0

* held sampler outputs: a source behind the track resistance and the hold
* capacitor, so the kickback lands on a realistic node. The held difference
* is off while clr seeds the averages and for two pulses after, then
* off + diff from 6.4 ns, and the flag is read 0.8 ns after the pulse at
* 7.2 ns, since the latch decides slowly near its threshold. With ramp=1 it follows one slip of peak over
* eight pulses instead.
.param d1={ramp ? peak*0.707 : diff}
.param d2={ramp ? peak : diff}
.param d3={ramp ? peak*0.707 : diff}
.param d4={ramp ? 0 : diff}
.param d5={ramp ? 0-peak*0.707 : diff}
.param d6={ramp ? 0-peak : diff}
.param d7={ramp ? 0-peak*0.707 : diff}
.param d8={ramp ? 0 : diff}
vp spsrc 0 pwl(0 0 0.1n {cm+off/2} 6.4n {cm+off/2} 6.42n {cm+(off+d1)/2} 7.4n {cm+(off+d1)/2}
+ 7.42n {cm+(off+d2)/2} 8.4n {cm+(off+d2)/2} 8.42n {cm+(off+d3)/2} 9.4n {cm+(off+d3)/2}
+ 9.42n {cm+(off+d4)/2} 10.4n {cm+(off+d4)/2} 10.42n {cm+(off+d5)/2} 11.4n {cm+(off+d5)/2}
+ 11.42n {cm+(off+d6)/2} 12.4n {cm+(off+d6)/2} 12.42n {cm+(off+d7)/2} 13.4n {cm+(off+d7)/2}
+ 13.42n {cm+(off+d8)/2})
vn snsrc 0 pwl(0 0 0.1n {cm-off/2} 6.4n {cm-off/2} 6.42n {cm-(off+d1)/2} 7.4n {cm-(off+d1)/2}
+ 7.42n {cm-(off+d2)/2} 8.4n {cm-(off+d2)/2} 8.42n {cm-(off+d3)/2} 9.4n {cm-(off+d3)/2}
+ 9.42n {cm-(off+d4)/2} 10.4n {cm-(off+d4)/2} 10.42n {cm-(off+d5)/2} 11.4n {cm-(off+d5)/2}
+ 11.42n {cm-(off+d6)/2} 12.4n {cm-(off+d6)/2} 12.42n {cm-(off+d7)/2} 13.4n {cm-(off+d7)/2}
+ 13.42n {cm-(off+d8)/2})
Rp spsrc sp 10k
Rn snsrc sn 10k
Chp sp 0 20f
Chn sn 0 20f

* vbn stands in for the replica's bias: 10 uA into a 2-fin diode
ib vdd vbn pwl(0 0 0.1n 10u)
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07

* an 80 ps pulse every 1 ns, faster than the loop's 4 ns so that the
* average's run stays short; the averages move by a fixed share a pulse.
* clr is high to 5 ns and seeds the averages; with seq=1, upz at 20 ns,
* clr at 20.6 ns, dnz at 21 ns and clr at 21.5 ns
vpu ps 0 pulse(0 {vdd} 0.2n 20p 20p 80p 1n)
vcl cs 0 pwl(0 0 0.25n 0 0.27n {vdd} 5n {vdd} 5.02n 0 20.6n 0 20.62n {vdd*seq} 20.75n {vdd*seq} 20.77n 0 21.5n 0 21.52n {vdd*seq} 21.65n {vdd*seq} 21.67n 0)
vup us 0 pwl(0 0 20n 0 20.02n {vdd*seq} 20.25n {vdd*seq} 20.27n 0)
vdn ds 0 pwl(0 0 21n 0 21.02n {vdd*seq} 21.25n {vdd*seq} 21.27n 0)
Xbp 0 vdd ps pulse BUFx2_ASAP7_75t_L
Xbc 0 vdd cs clr BUFx2_ASAP7_75t_L
Xbu 0 vdd us upz BUFx2_ASAP7_75t_L
Xbd 0 vdd ds dnz BUFx2_ASAP7_75t_L

Xs vdds 0 sp sn pulse upz dnz vbn clr slip slipdet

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
let cms[0] = 0.2
let cms[1] = 0.15
let cms[2] = 0.35
let offs = vector(3)
let offs[0] = 0
let offs[1] = 0.06
let offs[2] = -0.06
let found = vector(8)
let case = 0
while case < 8
  * cases 0 to 5: positive then negative difference about offsets 0, +60 and
  * -60 mV at cm 0.2; 6 and 7: positive at cm 0.15 and 0.35, offset 0
  let sign = 1 - 2 * (case % 2)
  let c = cms[0]
  let o = 0
  if case < 6
    let oi = floor(case / 2)
    let o = offs[oi]
  end
  let steps = 8
  if case > 1
    let steps = 7
  end
  if case = 6
    let sign = 1
    let c = cms[1]
    let o = 0
  end
  if case = 7
    let sign = 1
    let c = cms[2]
    let o = 0
  end
  alterparam cm = $&c
  alterparam off = $&o
  let lo = 0
  let hi = 0.3
  let n = 0
  while n < steps
    let mid = (lo + hi) / 2
    let d = sign * mid
    alterparam diff = $&d
    reset
    tran 1p 8.05n 0 2p
    meas tran flag find v(slip) at=8n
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
* thresholds of each sign about the held offset, positive then negative
let threshold_mv = found[0] * 1000
print threshold_mv
let threshold_mv = found[1] * 1000
print threshold_mv
let threshold_p60_mv = found[2] * 1000
print threshold_p60_mv
let threshold_p60_mv = found[3] * 1000
print threshold_p60_mv
let threshold_m60_mv = found[4] * 1000
print threshold_m60_mv
let threshold_m60_mv = found[5] * 1000
print threshold_m60_mv
let threshold_lowcm_mv = found[6] * 1000
let threshold_highcm_mv = found[7] * 1000
print threshold_lowcm_mv threshold_highcm_mv

* the flag for differences of either sign up to 0.5 V at cm 0.15 and 0.35;
* the least flag of each sweep as a share of vdd
let diffs = vector(6)
let diffs[0] = 0.2
let diffs[1] = 0.25
let diffs[2] = 0.3
let diffs[3] = 0.35
let diffs[4] = 0.4
let diffs[5] = 0.5
let least = vector(2)
alterparam off = 0
let k = 0
while k < 2
  let c = cms[k + 1]
  alterparam cm = $&c
  let least[k] = 1
  let j = 0
  while j < 12
    let d = diffs[floor(j / 2)] * (1 - 2 * (j % 2))
    alterparam diff = $&d
    reset
    tran 1p 8.05n 0 2p
    meas tran flag find v(slip) at=8n
    meas tran vhi max v(vdd)
    let tripped = flag / vhi
    set t = "$&tripped"
    setplot const
    if $t < least[k]
      let least[k] = $t
    end
    let j = j + 1
  end
  let k = k + 1
end
let window_lowcm = least[0]
let window_highcm = least[1]
print window_lowcm window_highcm

* a slip of 0.27 V, the sampler's smallest held peak (ss), over eight
* pulses; the flag after the pulse at the peak, the second, and at the end
alterparam cm = 0.2
alterparam diff = 0
alterparam ramp = 1
reset
tran 1p 15.05n 0 2p
meas tran vhi max v(vdd)
meas tran quiet find v(slip) at=7.15n
meas tran flag find v(slip) at=15n
meas tran early find v(slip) at=9n
let slip_ramp_quiet = 1 - quiet / vhi
let slip_ramp_by_peak = early / vhi
let slip_ramp_set = flag / vhi
set a = "$&slip_ramp_set"
set b = "$&slip_ramp_by_peak"
set e = "$&slip_ramp_quiet"
setplot const
let slip_ramp_quiet = $e
let slip_ramp_by_peak = $b
let slip_ramp_set = $a
print slip_ramp_quiet slip_ramp_by_peak slip_ramp_set

* the averages after a 60 mV step of the held difference at 6.4 ns close by
* a share r40 over each 40 pulses; settle_err_mv is where they end against
* qp - qn, and power is read in the pulses before the step
alterparam ramp = 0
alterparam off = 0
alterparam diff = 0.06
reset
tran 1p 86.5n 0 2p
let avg = (v(xs.app) + v(xs.apm) - v(xs.anp) - v(xs.anm)) / 2
meas tran a0 find avg at=6.15n
meas tran a40 find avg at=46.15n
meas tran a80 find avg at=86.15n
meas tran qp80 find v(xs.qp) at=86.15n
meas tran qn80 find v(xs.qn) at=86.15n
let q80 = qp80 - qn80
meas tran isup avg i(vam) from=5.15n to=6.15n
meas tran vhi max v(vdd)
let r40 = (a80 - a40) / (a40 - a0)
let settle_cycles = -40 / ln(r40)
let settle_err_mv = 1000 * (a80 + (a80 - a40) * r40 / (1 - r40) - q80)
let power_uw = isup * vhi * 1e6
set a = "$&settle_cycles"
set b = "$&power_uw"
set e = "$&settle_err_mv"
setplot const
let settle_cycles = $a
let settle_err_mv = $e
let power_uw = $b
print settle_cycles settle_err_mv power_uw

* flag sequence with sp equal to sn
alterparam cm = 0.2
alterparam diff = 0
alterparam seq = 1
reset
tran 1p 22n 0 2p
meas tran vhi max v(vdd)
meas tran quiet find v(slip) at=19.9n
meas tran byup find v(slip) at=20.5n
meas tran clear1 find v(slip) at=20.95n
meas tran bydn find v(slip) at=21.45n
meas tran clear2 find v(slip) at=21.95n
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
