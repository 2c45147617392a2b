preset bench: levels, settling of the filter from either rail and over the gain step's steps, drift and leakage when released, power

* supply ramp gives an all-zero operating point, which the kit buffers solve at every crossing
Vsup vdd 0 pwl(0 0 0.1n {vdd})
Vdut vdut 0 pwl(0 0 0.1n {vdd})

* codes s2 s1 s0 through kit buffers with 20 ps edges, 320 ns (80 reference cycles,
* a gain window) at each level as in the gain step
* a: from vdd, 011 (7/14) at 10 ns, 010 (6/14) at 330 ns, 100 (8/14) at 650 ns,
*    101 (9/14) at 970 ns, released at 1290 ns
Vs0a s0a_src 0 pwl(0 0 10n 0 10.02n {vdd} 330n {vdd} 330.02n 0 970n 0 970.02n {vdd} 1290n {vdd} 1290.02n 0)
Vs1a s1a_src 0 pwl(0 0 10n 0 10.02n {vdd} 650n {vdd} 650.02n 0)
Vs2a s2a_src 0 pwl(0 0 650n 0 650.02n {vdd} 1290n {vdd} 1290.02n 0)
* b: from 0 V, 011 (7/14) at 10 ns, 100 (8/14) at 330 ns, 010 (6/14) at 650 ns,
*    001 (5/14) at 970 ns, released at 1290 ns
Vs0b s0b_src 0 pwl(0 0 10n 0 10.02n {vdd} 330n {vdd} 330.02n 0 970n 0 970.02n {vdd} 1290n {vdd} 1290.02n 0)
Vs1b s1b_src 0 pwl(0 0 10n 0 10.02n {vdd} 330n {vdd} 330.02n 0 650n 0 650.02n {vdd} 970n {vdd} 970.02n 0)
Vs2b s2b_src 0 pwl(0 0 330n 0 330.02n {vdd} 650n {vdd} 650.02n 0)
Xbs0a 0 vdd s0a_src s0a BUFx2_ASAP7_75t_L
Xbs1a 0 vdd s1a_src s1a BUFx2_ASAP7_75t_L
Xbs2a 0 vdd s2a_src s2a BUFx2_ASAP7_75t_L
Xbs0b 0 vdd s0b_src s0b BUFx2_ASAP7_75t_L
Xbs1b 0 vdd s1b_src s1b BUFx2_ASAP7_75t_L
Xbs2b 0 vdd s2b_src s2b BUFx2_ASAP7_75t_L
Cs0a s0a 0 {1f*wscale}
Cs1a s1a 0 {1f*wscale}
Cs2a s2a 0 {1f*wscale}
Cs0b s0b 0 {1f*wscale}
Cs1b s1b 0 {1f*wscale}
Cs2b s2b 0 {1f*wscale}

* each preset loaded by its own filter
Xpa vdut 0 s0a s1a s2a vctrla vc1a preset
Xfa vctrla vc1a 0 filter
Xpb vdd 0 s0b s1b s2b vctrlb vc1b preset
Xfb vctrlb vc1b 0 filter

* released throughout, filter left at the ends of the control range
Xpc vdd 0 0 0 0 vctrlc vc1c preset
Xfc vctrlc vc1c 0 filter
Xpd vdd 0 0 0 0 vctrld vc1d preset
Xfd vctrld vc1d 0 filter

* released throughout, vc1 and vctrl held at 0.2, 0.3, 0.4 and 0.5 V for 500 ns each
Vle1 vc1e 0 pwl(0 0.2 500n 0.2 501n 0.3 1000n 0.3 1001n 0.4 1500n 0.4 1501n 0.5)
Vle2 vctrle 0 pwl(0 0.2 500n 0.2 501n 0.3 1000n 0.3 1001n 0.4 1500n 0.4 1501n 0.5)
Xpe vdd 0 0 0 0 vctrle vc1e preset

* start levels held through 0.1 S until 9.9 ns, before the first code edge, in place of an
* .ic, which the operating point dropped at ss, 0.665 V and -40 C (failure note Preset bench
* started its filters at the wrong level at slow and cold)
.param rel=9.9n ramp=0.1n
Bha1 vc1a 0 I=(v(vc1a)-v(vdd))*0.1*max(0,min(1,(rel-time)/ramp))
Bha2 vctrla 0 I=(v(vctrla)-v(vdd))*0.1*max(0,min(1,(rel-time)/ramp))
Bhb1 vc1b 0 I=v(vc1b)*0.1*max(0,min(1,(rel-time)/ramp))
Bhb2 vctrlb 0 I=v(vctrlb)*0.1*max(0,min(1,(rel-time)/ramp))
Bhc1 vc1c 0 I=(v(vc1c)-0.2)*0.1*max(0,min(1,(rel-time)/ramp))
Bhc2 vctrlc 0 I=(v(vctrlc)-0.2)*0.1*max(0,min(1,(rel-time)/ramp))
Bhd1 vc1d 0 I=(v(vc1d)-0.5)*0.1*max(0,min(1,(rel-time)/ramp))
Bhd2 vctrld 0 I=(v(vctrld)-0.5)*0.1*max(0,min(1,(rel-time)/ramp))
* shunt: the run stalled before the first code edge at ff with passives x1.2 without it and with 1e14,
* and 1e13 lost the operating point at ss, 0.665 V and -40 C; its own 0.5 pA at 0.5 V adds 0.5 uV of drift
* klu: with junctions on the preset's devices the default sparse solver kept the step near 1 fs at tt,
* whatever chgtol, and the run stalled
.option method=trap klu noopiter chgtol=1e-16 rshunt=1e12

.control
tran 100p 2.32u
meas tran vdd_now find v(vdd) at=100n

* levels at the end of each 320 ns hold, vc1 and vctrl
meas tran a7 find v(vc1a) at=325n
meas tran a7c find v(vctrla) at=325n
meas tran a6 find v(vc1a) at=645n
meas tran a6c find v(vctrla) at=645n
meas tran a8 find v(vc1a) at=965n
meas tran a8c find v(vctrla) at=965n
meas tran a9 find v(vc1a) at=1285n
meas tran a9c find v(vctrla) at=1285n
meas tran b7 find v(vc1b) at=325n
meas tran b7c find v(vctrlb) at=325n
meas tran b8 find v(vc1b) at=645n
meas tran b8c find v(vctrlb) at=645n
meas tran b6 find v(vc1b) at=965n
meas tran b6c find v(vctrlb) at=965n
meas tran b5 find v(vc1b) at=1285n
meas tran b5c find v(vctrlb) at=1285n
let u = vdd_now/14
let e5 = max(abs(b5 - 5*u), abs(b5c - 5*u))
let e6 = max(max(abs(a6 - 6*u), abs(a6c - 6*u)), max(abs(b6 - 6*u), abs(b6c - 6*u)))
let e7 = max(max(abs(a7 - 7*u), abs(a7c - 7*u)), max(abs(b7 - 7*u), abs(b7c - 7*u)))
let e8 = max(max(abs(a8 - 8*u), abs(a8c - 8*u)), max(abs(b8 - 8*u), abs(b8c - 8*u)))
let e9 = max(abs(a9 - 9*u), abs(a9c - 9*u))
let level_err_mv = 1000*max(max(max(e5, e6), max(e7, e8)), e9)

* settling to 2 mV of the hold's end level: from vdd and from 0 V to 7/14 (the start),
* then each step of the gain step; vc1 and vctrl both, the later of the two
let th = a7 + 0.002
let thc = a7c + 0.002
meas tran sa when v(vc1a)=$&th fall=1
meas tran sac when v(vctrla)=$&thc fall=1
let th = b7 - 0.002
let thc = b7c - 0.002
meas tran sb when v(vc1b)=$&th rise=1
meas tran sbc when v(vctrlb)=$&thc rise=1
let settle_ns = 1e9*(max(max(sa, sac), max(sb, sbc)) - 10n)

* 7/14 to 6/14 (a, 330 ns) and to 8/14 (b, 330 ns)
let th = a6 + 0.002
let thc = a6c + 0.002
meas tran t76 when v(vc1a)=$&th td=330n fall=1
meas tran t76c when v(vctrla)=$&thc td=330n fall=1
meas tran e76 find v(vc1a) at=394n
meas tran e76c find v(vctrla) at=394n
meas tran m76c avg v(vctrla) from=394n to=650n
let step_76_ns = 1e9*(max(t76, t76c) - 330n)
let err_76 = max(abs(e76 - a6), abs(e76c - a6c))
let mean_76 = abs(m76c - a6c)
let th = b8 - 0.002
let thc = b8c - 0.002
meas tran t78 when v(vc1b)=$&th td=330n rise=1
meas tran t78c when v(vctrlb)=$&thc td=330n rise=1
meas tran e78 find v(vc1b) at=394n
meas tran e78c find v(vctrlb) at=394n
meas tran m78c avg v(vctrlb) from=394n to=650n
let step_78_ns = 1e9*(max(t78, t78c) - 330n)
let err_78 = max(abs(e78 - b8), abs(e78c - b8c))
let mean_78 = abs(m78c - b8c)

* 6/14 to 8/14 (a, 650 ns) and 8/14 to 6/14 (b, 650 ns), the 100 mV steps
let th = a8 - 0.002
let thc = a8c - 0.002
meas tran t68 when v(vc1a)=$&th td=650n rise=1
meas tran t68c when v(vctrla)=$&thc td=650n rise=1
meas tran e68 find v(vc1a) at=714n
meas tran e68c find v(vctrla) at=714n
meas tran m68c avg v(vctrla) from=714n to=970n
let step_68_ns = 1e9*(max(t68, t68c) - 650n)
let err_68 = max(abs(e68 - a8), abs(e68c - a8c))
let mean_68 = abs(m68c - a8c)
let th = b6 + 0.002
let thc = b6c + 0.002
meas tran t86 when v(vc1b)=$&th td=650n fall=1
meas tran t86c when v(vctrlb)=$&thc td=650n fall=1
meas tran e86 find v(vc1b) at=714n
meas tran e86c find v(vctrlb) at=714n
meas tran m86c avg v(vctrlb) from=714n to=970n
let step_86_ns = 1e9*(max(t86, t86c) - 650n)
let err_86 = max(abs(e86 - b6), abs(e86c - b6c))
let mean_86 = abs(m86c - b6c)

* 8/14 to 9/14 (a, 970 ns) and 6/14 to 5/14 (b, 970 ns)
let th = a9 - 0.002
let thc = a9c - 0.002
meas tran t89 when v(vc1a)=$&th td=970n rise=1
meas tran t89c when v(vctrla)=$&thc td=970n rise=1
meas tran e89 find v(vc1a) at=1034n
meas tran e89c find v(vctrla) at=1034n
meas tran m89c avg v(vctrla) from=1034n to=1290n
let step_89_ns = 1e9*(max(t89, t89c) - 970n)
let err_89 = max(abs(e89 - a9), abs(e89c - a9c))
let mean_89 = abs(m89c - a9c)
let th = b5 + 0.002
let thc = b5c + 0.002
meas tran t65 when v(vc1b)=$&th td=970n fall=1
meas tran t65c when v(vctrlb)=$&thc td=970n fall=1
meas tran e65 find v(vc1b) at=1034n
meas tran e65c find v(vctrlb) at=1034n
meas tran m65c avg v(vctrlb) from=1034n to=1290n
let step_65_ns = 1e9*(max(t65, t65c) - 970n)
let err_65 = max(abs(e65 - b5), abs(e65c - b5c))
let mean_65 = abs(m65c - b5c)

* worst over the six steps: settling time, error 64 ns (16 cycles) after the step, and
* vctrl's mean error over the 64 counting cycles that follow
let step_settle_ns = max(max(max(step_76_ns, step_78_ns), max(step_68_ns, step_86_ns)), max(step_89_ns, step_65_ns))
let step_err_mv = 1000*max(max(max(err_76, err_78), max(err_68, err_86)), max(err_89, err_65))
let window_err_mv = 1000*max(max(max(mean_76, mean_78), max(mean_68, mean_86)), max(mean_89, mean_65))

* drift over 1 us released
meas tran da0 find v(vc1a) at=1310n
meas tran da1 find v(vc1a) at=2310n
meas tran db0 find v(vc1b) at=1310n
meas tran db1 find v(vc1b) at=2310n
meas tran dc0 find v(vc1c) at=100n
meas tran dc1 find v(vc1c) at=1100n
meas tran dd0 find v(vc1d) at=100n
meas tran dd1 find v(vc1d) at=1100n
let drift_hi_uv = 1e6*abs(da1 - da0)
let drift_lo_uv = 1e6*abs(db1 - db0)
let drift_020_uv = 1e6*abs(dc1 - dc0)
let drift_050_uv = 1e6*abs(dd1 - dd0)
let drift_uv = max(max(drift_hi_uv, drift_lo_uv), max(drift_020_uv, drift_050_uv))

* current into vc1 and vctrl released, positive into the filter
meas tran ic020 avg i(Vle1) from=100n to=490n
meas tran ic030 avg i(Vle1) from=600n to=990n
meas tran ic040 avg i(Vle1) from=1100n to=1490n
meas tran ic050 avg i(Vle1) from=1600n to=1990n
meas tran ir020 avg i(Vle2) from=100n to=490n
meas tran ir030 avg i(Vle2) from=600n to=990n
meas tran ir040 avg i(Vle2) from=1100n to=1490n
meas tran ir050 avg i(Vle2) from=1600n to=1990n
let leak_vc1_020_na = 1e9*ic020
let leak_vc1_030_na = 1e9*ic030
let leak_vc1_040_na = 1e9*ic040
let leak_vc1_050_na = 1e9*ic050
let leak_vctrl_020_na = 1e9*ir020
let leak_vctrl_030_na = 1e9*ir030
let leak_vctrl_040_na = 1e9*ir040
let leak_vctrl_050_na = 1e9*ir050
let leak_na = 1e9*max(max(abs(ic020 + ir020), abs(ic030 + ir030)), max(abs(ic040 + ir040), abs(ic050 + ir050)))

* power of preset a, held at 6/14 once settled, and released
meas tran ion avg i(Vdut) from=450n to=645n
meas tran ioff avg i(Vdut) from=1400n to=2300n
let power_on_uw = -1e6*ion*vdd_now
let power_off_uw = -1e6*ioff*vdd_now

echo "vlo_v = $&b5"
echo "v6_v = $&a6"
echo "vmid_v = $&a7"
echo "v8_v = $&a8"
echo "vhi_v = $&a9"
echo "level_err_mv = $&level_err_mv"
echo "settle_ns = $&settle_ns"
echo "step_76_ns = $&step_76_ns"
echo "step_78_ns = $&step_78_ns"
echo "step_68_ns = $&step_68_ns"
echo "step_86_ns = $&step_86_ns"
echo "step_89_ns = $&step_89_ns"
echo "step_65_ns = $&step_65_ns"
echo "step_settle_ns = $&step_settle_ns"
echo "step_err_mv = $&step_err_mv"
echo "window_err_mv = $&window_err_mv"
echo "drift_uv = $&drift_uv"
echo "drift_020_uv = $&drift_020_uv"
echo "drift_050_uv = $&drift_050_uv"
echo "leak_vc1_020_na = $&leak_vc1_020_na"
echo "leak_vc1_030_na = $&leak_vc1_030_na"
echo "leak_vc1_040_na = $&leak_vc1_040_na"
echo "leak_vc1_050_na = $&leak_vc1_050_na"
echo "leak_vctrl_020_na = $&leak_vctrl_020_na"
echo "leak_vctrl_030_na = $&leak_vctrl_030_na"
echo "leak_vctrl_040_na = $&leak_vctrl_040_na"
echo "leak_vctrl_050_na = $&leak_vctrl_050_na"
echo "leak_na = $&leak_na"
echo "power_on_uw = $&power_on_uw"
echo "power_off_uw = $&power_off_uw"
.endc
.end
