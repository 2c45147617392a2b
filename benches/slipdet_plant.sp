slipdet for the plant: threshold of a negative step from the averages' seed at cm 0.25 V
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
* the plant takes one threshold, that of a negative step from a held difference of 0
* that the averages were seeded at, so the threshold is relative to the average as the
* plant's strobe compares; the bisection is the slipdet bench's, step for step
setplot const
alterparam cm = 0.25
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
  tran 1p 8.05n 0 2p
  meas tran flag find v(slip) at=8n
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
