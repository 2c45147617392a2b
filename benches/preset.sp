preset bench: levels, settling of the filter from either rail, drift when released, power

* supply ramp gives an all-zero operating point, which the kit buffers solve at every crossing
Vsup vdd 0 pwl(0 0 0.1n {vdd})
Vdut vdut 0 pwl(0 0 0.1n {vdd})

* codes through kit buffers with 20 ps edges
* a: 00, 01 from vdd at 10 ns, 10 at 200 ns, 11 at 400 ns, released at 600 ns
Vs0a s0a_src 0 pwl(0 0 10n 0 10.02n {vdd} 200n {vdd} 200.02n 0 400n 0 400.02n {vdd} 600n {vdd} 600.02n 0)
Vs1a s1a_src 0 pwl(0 0 200n 0 200.02n {vdd} 600n {vdd} 600.02n 0)
* b: 00, 11 from 0 V at 10 ns, 01 at 200 ns, released at 400 ns
Vs0b s0b_src 0 pwl(0 0 10n 0 10.02n {vdd} 400n {vdd} 400.02n 0)
Vs1b s1b_src 0 pwl(0 0 10n 0 10.02n {vdd} 200n {vdd} 200.02n 0)
Xbs0a 0 vdd s0a_src s0a BUFx2_ASAP7_75t_L
Xbs1a 0 vdd s1a_src s1a BUFx2_ASAP7_75t_L
Xbs0b 0 vdd s0b_src s0b BUFx2_ASAP7_75t_L
Xbs1b 0 vdd s1b_src s1b BUFx2_ASAP7_75t_L
Cs0a s0a 0 {1f*wscale}
Cs1a s1a 0 {1f*wscale}
Cs0b s0b 0 {1f*wscale}
Cs1b s1b 0 {1f*wscale}

* each preset loaded by its own filter
Xpa vdut 0 s0a s1a vctrla vc1a preset
Xfa vctrla vc1a 0 filter
Xpb vdd 0 s0b s1b vctrlb vc1b preset
Xfb vctrlb vc1b 0 filter

* released throughout, filter left at the ends of the control range
Xpc vdd 0 0 0 vctrlc vc1c preset
Xfc vctrlc vc1c 0 filter
Xpd vdd 0 0 0 vctrld vc1d preset
Xfd vctrld vc1d 0 filter

.ic v(vc1a)={vdd} v(vctrla)={vdd} v(vc1b)=0 v(vctrlb)=0 v(vc1c)=0.2 v(vctrlc)=0.2 v(vc1d)=0.5 v(vctrld)=0.5
* shunt: the run stalled before the first code edge at ff with passives x1.2 without it and with 1e14,
* and 1e13 lost the operating point at ss, 0.665 V and -40 C; its own 0.5 pA at 0.5 V adds 0.5 uV of drift
* klu: with junctions on the preset's devices the default sparse solver kept the step near 1 fs at tt,
* whatever chgtol, and the run stalled
.option method=trap klu noopiter chgtol=1e-16 rshunt=1e12

.control
tran 100p 1.63u

* levels
meas tran vlo find v(vc1a) at=195n
meas tran vlo_ctrl find v(vctrla) at=195n
meas tran vmid find v(vc1a) at=395n
meas tran vmid_ctrl find v(vctrla) at=395n
meas tran vhi find v(vc1a) at=595n
meas tran vhi_ctrl find v(vctrla) at=595n
meas tran vhi_b find v(vc1b) at=195n
meas tran vlo_b find v(vc1b) at=395n
meas tran vdd_now find v(vdd) at=100n
let ratio = vdd_now/0.7
let elo = max(abs(vlo - 0.25*ratio), abs(vlo_ctrl - 0.25*ratio))
let emid = max(abs(vmid - 0.35*ratio), abs(vmid_ctrl - 0.35*ratio))
let ehi = max(abs(vhi - 0.45*ratio), abs(vhi_ctrl - 0.45*ratio))
let level_err_mv = 1000*max(max(elo, emid), ehi)

* settling to 2 mV, from vdd down to vlo and from 0 V up to vhi
let tha = vlo + 0.002
let thb = vhi_b - 0.002
meas tran ta when v(vc1a)=$&tha fall=1
meas tran tb when v(vc1b)=$&thb rise=1
let settle_ns = 1e9*(max(ta, tb) - 10n)

* drift over 1 us released
meas tran da0 find v(vc1a) at=620n
meas tran da1 find v(vc1a) at=1620n
meas tran db0 find v(vc1b) at=420n
meas tran db1 find v(vc1b) at=1420n
meas tran dc0 find v(vc1c) at=100n
meas tran dc1 find v(vc1c) at=1100n
meas tran dd0 find v(vc1d) at=100n
meas tran dd1 find v(vc1d) at=1100n
let drift_hi_uv = 1e6*abs(da1 - da0)
let drift_lo_uv = 1e6*abs(db1 - db0)
let drift_020_uv = 1e6*abs(dc1 - dc0)
let drift_050_uv = 1e6*abs(dd1 - dd0)
let drift_uv = max(max(drift_hi_uv, drift_lo_uv), max(drift_020_uv, drift_050_uv))

* power of preset a, held and released
meas tran ion avg i(Vdut) from=150n to=195n
meas tran ioff avg i(Vdut) from=700n to=1600n
let power_on_uw = -1e6*ion*vdd_now
let power_off_uw = -1e6*ioff*vdd_now

echo "vlo_v = $&vlo"
echo "vmid_v = $&vmid"
echo "vhi_v = $&vhi"
echo "level_err_mv = $&level_err_mv"
echo "settle_ns = $&settle_ns"
echo "drift_uv = $&drift_uv"
echo "drift_020_uv = $&drift_020_uv"
echo "drift_050_uv = $&drift_050_uv"
echo "power_on_uw = $&power_on_uw"
echo "power_off_uw = $&power_off_uw"
.endc
.end
