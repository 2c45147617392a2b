slipdet_clear: seed and first decisions after the logic's clear, at its 4 ns rate
.option method=trap klu abstol=1e-10
.param slip_clear_cycles=8
* shortest and longest trim the logic picks over N = 16 to 24 (model bench, make plants on 53d13b8)
.param code_lo={vdd < 0.68 ? 6 : (vdd > 0.72 ? 1 : 4)}
.param code_hi={vdd < 0.68 ? 12 : (vdd > 0.72 ? 7 : 9)}
.param code={code_lo}
.param off=0
.param dcm=0
.param ddf=0
.param cm=0.2

* routed logic's clks to slip_clr and sspd_en, from OpenROAD on the flow bench's
* 6_final.odb and .spef with the kit's SS, TT and FF Liberty (ss, tt, ff by vdd)
.param tclr={vdd < 0.68 ? 218p : (vdd > 0.72 ? 119p : 155p)}
.param ten={vdd < 0.68 ? 248p : (vdd > 0.72 ? 135p : 176p)}
.param tref=4n
.param t1=5.5n
.param tup={t1 + tclr}
.param tdn={t1 + slip_clear_cycles*tref + tclr}
.param tenup={t1 + ten}

vs vdd 0 pwl(0 0 0.1n {vdd})

* held difference at the offset, behind the track resistance and the hold capacitor
vp spsrc 0 pwl(0 0 0.1n {cm+off/2})
vn snsrc 0 pwl(0 0 0.1n {cm-off/2})
Rp spsrc sp 10k
Rn snsrc sn 10k
Chp sp 0 20f
Chn sn 0 20f

ib vdd vbn pwl(0 0 0.1n 10u)
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07

* clks as the pulser bench makes it, rising at 1.5 ns and every 4 ns
Vclk clk_src 0 pulse({vdd} 0 1.5n 20p 20p {0.5*tref - 20p} {tref})
Nck1n clk_mid clk_src 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nck1p clk_mid clk_src vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nck2n clks clk_mid 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nck2p clks clk_mid vdd vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07
Cclks clks 0 {1f*wscale}

* the logic's outputs after the clks edge at t1, each through its code buffer
vsen sen 0 pwl(0 0 {tenup} 0 {tenup + 20p} {vdd})
vclr scl 0 pwl(0 0 {tup} 0 {tup + 20p} {vdd} {tdn} {vdd} {tdn + 20p} 0)
Xben vdd 0 sen en codebuf
Xbcl vdd 0 scl clr codebuf
Cw_en en 0 {1f*wscale}
Cw_clr clr 0 {1f*wscale}

* the trimmed pulser at the logic's code
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1c 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
Xpu vdd 0 clks vbn en 0 t0 t1c t2 t3 t4 pulse posc pulser
Cw_pulse pulse 0 {1f*wscale}
* the gmpump's pulse inverter as load
Nlpn lp pulse 0 0 nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nlpp lp pulse vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08

Xs vdd 0 sp sn pulse 0 0 vbn clr slip slipdet
Cw5 slip 0 1f
Cw6 vbn 0 1f
* the logic's synchroniser flop on slip; a kit inverter here stalled the step at ss
Cl slip 0 0.6f

* averages held at their seeded level plus dcm, and ddf apart, until 5 ns
.param hold=5n
Bapp xs.app 0 I=(v(xs.app)-v(xs.qp)-v(xs.bp)+v(xs.vm)-dcm-ddf/2)*1e-4*max(0,min(1,(hold-time)/0.2n))
Bapm xs.apm 0 I=(v(xs.apm)-v(xs.qp)-v(xs.bn)+v(xs.vm)-dcm-ddf/2)*1e-4*max(0,min(1,(hold-time)/0.2n))
Banp xs.anp 0 I=(v(xs.anp)-v(xs.qn)-v(xs.bp)+v(xs.vm)-dcm+ddf/2)*1e-4*max(0,min(1,(hold-time)/0.2n))
Banm xs.anm 0 I=(v(xs.anm)-v(xs.qn)-v(xs.bn)+v(xs.vm)-dcm+ddf/2)*1e-4*max(0,min(1,(hold-time)/0.2n))

* the control reads these through an operating point
vpl lpar 0 {slip_clear_cycles}
vplo lcode 0 {code_lo}
vphi hcode 0 {code_hi}

.control
tran 1p 10p
let ncl = v(lpar)[0]
let clo = v(lcode)[0]
let chi = v(hcode)[0]
set scl = "$&ncl"
set slo = "$&clo"
set shi = "$&chi"
setplot const
let ncl = $scl
let clo = $slo
let chi = $shi
* the flag after the first three pulse ends past the clear; whether the first
* decision falls in the pulse that clr leaves or in the next, two of them are
* the first two decisions; residuals are read after the first
let ta = (5.5 + (ncl + 1) * 4 + 0.9) * 1e-9
let tb = ta + 4e-9
let tc = tb + 4e-9
let tend = tc + 0.1e-9
let offs = vector(7)
let offs[0] = 0
let offs[1] = 0.06
let offs[2] = -0.06
let offs[3] = 0.15
let offs[4] = -0.15
let offs[5] = 0.22
let offs[6] = -0.11
let dcms = vector(3) * 0
let ddfs = vector(3) * 0
let dcms[1] = 0.2
let dcms[2] = -0.2
let codes = vector(2)
let codes[0] = clo
let codes[1] = chi
let clear_flags = 0
let k = 0
while k < 2
  let c = codes[k]
  alterparam code = $&c
  let i = 0
  while i < 7
    let o = offs[i]
    alterparam off = $&o
    let j = 0
    while j < 3
      let a = dcms[j]
      let b = ddfs[j]
      alterparam dcm = $&a
      alterparam ddf = $&b
      reset
      tran 1p $&tend 0 4p
      meas tran fa find v(slip) at=$&ta
      meas tran fb find v(slip) at=$&tb
      meas tran fc find v(slip) at=$&tc
      meas tran ra find v(xs.app) at=$&ta
      meas tran rq find v(xs.qp) at=$&ta
      meas tran rb find v(xs.bp) at=$&ta
      meas tran rm find v(xs.vm) at=$&ta
      meas tran na find v(xs.anm) at=$&ta
      meas tran nq find v(xs.qn) at=$&ta
      meas tran nb find v(xs.bn) at=$&ta
      let hv = maximum(v(vdd)) / 2
      meas tran pr when v(pulse)=$&hv rise=2
      meas tran pf when v(pulse)=$&hv fall=2
      let vhi = maximum(v(vdd))
      let n = floor((fb + fc) / vhi + 0.5)
      let pre = floor(fa / vhi + 0.5)
      let resid = 1000 * (ra - rq - rb + rm)
      let residn = 1000 * (na - nq - nb + rm)
      let w = (pf - pr) * 1e12
      set sn = "$&n"
      set sp = "$&pre"
      set sr = "$&resid"
      set srn = "$&residn"
      set sw = "$&w"
      setplot const
      echo case code $&c off $&o dcm $&a ddf $&b width_ps $sw flags $sn before $sp residual_mv $sr $srn
      if $sn > clear_flags
        let clear_flags = $sn
      end
      if $sp > clear_flags
        let clear_flags = $sp
      end
      let j = j + 1
    end
    let i = i + 1
  end
  let k = k + 1
end
print clear_flags
.endc
.end
