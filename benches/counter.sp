counter bench: counts in gated windows against the expected counts, gated-off power, highest counted frequency
.param fring=7g fosc=3g tg1=0.99n tg2=8.99n tg3=12.99n tg4=20.99n tsel=11.8n

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* the ring node as a stiff sine 2% short of the rails, as the ring's 80-fin stage drives it
* high phases centred on whole periods
Vring ring 0 sin({vdd/2} {0.48*vdd} {fring} 0 0 90)
Cring ring 0 {1f*wscale}
* pulser oscillator through a small inverter
Vosc so 0 sin({vdd/2} {0.48*vdd} {fosc} 0 0 270)
Non posc so 0 0 nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nop posc so vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Cposc posc 0 {1f*wscale}

* controls through inverters of kit-buffer strength, 20 ps edges, inverted at the source
* gate edges fall 10 ps before a whole ring period, in the ring's high phase
Vclr sc 0 pwl(0 0 0.5n 0 0.52n {vdd} 12n {vdd} 12.02n 0 12.5n 0 12.52n {vdd} 22n {vdd} 22.02n 0 22.5n 0 22.52n {vdd})
Vgate sg 0 pwl(0 {vdd} {tg1} {vdd} {tg1+20p} 0 {tg2} 0 {tg2+20p} {vdd} {tg3} {vdd} {tg3+20p} 0 {tg4} 0 {tg4+20p} {vdd})
Vsel ss 0 pwl(0 {vdd} {tsel} {vdd} {tsel+20p} 0)
Ncn clr sc 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Ncp clr sc vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Ngn gate sg 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Ngp gate sg vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nsn sel ss 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nsp sel ss vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Cclr clr 0 {1f*wscale}
Cgate gate 0 {1f*wscale}
Csel sel 0 {1f*wscale}

xdut vdut 0 ring posc sel gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 counter
Cq0 q0 0 {1f*wscale}
Cq1 q1 0 {1f*wscale}
Cq2 q2 0 {1f*wscale}
Cq3 q3 0 {1f*wscale}
Cq4 q4 0 {1f*wscale}
Cq5 q5 0 {1f*wscale}
Cq6 q6 0 {1f*wscale}
Cq7 q7 0 {1f*wscale}
Cq8 q8 0 {1f*wscale}
Cq9 q9 0 {1f*wscale}
Cq10 q10 0 {1f*wscale}
Cq11 q11 0 {1f*wscale}

.option method=trap noopiter xmu=0.4 rshunt=1e9

.control
* ring at 7 GHz for 8 ns (56), held, oscillator at 3 GHz for 8 ns (24), cleared
tran 1.5e-12 23e-9 0 1.5e-12 uic
let vd = vecmax(v(vdd))
let count = vector(4)
let k = 0
foreach at 9.5e-9 11.6e-9 21.6e-9 23e-9
  let c = 0
  let w = 1
  foreach b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
    let vb = vecmax(v($b)*(time ge $at)*(time le $at + 5e-12))
    if vb > vd/2
      let c = c + w
    end
    let w = 2*w
  end
  let count[k] = c
  let k = k + 1
end
let ring_count = count[0]
let held_count = count[1]
let osc_count = count[2]
let cleared_count = count[3]
echo "ring_count = $&ring_count"
echo "osc_count = $&osc_count"
let count_error = abs(ring_count - 56) + abs(held_count - 56) + abs(osc_count - 24) + cleared_count
echo "count_error = $&count_error"
let charge = integ(i(vdut))
let index = vector(length(time))
let i1 = vecmax(index*(time le 9.5e-9))
let i2 = vecmax(index*(time le 11.5e-9))
let p = -(charge[i2] - charge[i1])/(time[i2] - time[i1])*vd*1e3
echo "power_gated_mw = $&p"
let i1 = vecmax(index*(time le 2e-9))
let i2 = vecmax(index*(time le 8e-9))
let p = -(charge[i2] - charge[i1])/(time[i2] - time[i1])*vd*1e3
echo "power_counting_mw = $&p"
destroy all

* first stage speed, 2 ns windows opened and closed mid low phase, from 7 GHz until a count fails
alterparam tg3 = 100n
alterparam tg4 = 101n
alterparam tsel = 100n
set fmax = 0
set alive = 1
set swing_fmax = 0
set swing_fail = 0
foreach f 7e9 8e9 9e9 10e9 11e9 12e9 13e9 14e9 15e9 16e9 17e9 18e9 19e9 20e9 21e9 22e9 23e9 24e9 25e9 26e9 27e9 28e9 29e9 30e9
  if $alive = 1
    let t = (floor(0.6e-9*$f) + 1.5)/$f - 10e-12
    set ta = "$&t"
    let t = t + 2e-9
    set tb = "$&t"
    let t = t + 0.4e-9
    set tread = "$&t"
    let t = t + 0.02e-9
    alterparam fring = $f
    alterparam tg1 = $ta
    alterparam tg2 = $tb
    reset
    tran 1.5e-12 $&t 0 1.5e-12 uic
    let vd = vecmax(v(vdd))
    let c = 0
    let w = 1
    foreach b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
      let vb = vecmax(v($b)*(time ge $tread)*(time le $tread + 5e-12))
      if vb > vd/2
        let c = c + w
      end
      let w = 2*w
    end
    let win = (time ge $ta)*(time le $tb)
    let swing = (vecmax(v(ring)*win) - vecmin(v(ring)*win + vd*(1 - win)))/vd*100
    let miss = abs(c - 2e-9*$f)
    if miss < 0.5
      set fmax = $f
      set swing_fmax = "$&swing"
    else
      set alive = 0
      set swing_fail = "$&swing"
    end
    let fg = $f/1e9
    echo "sweep $&fg GHz count $&c source swing $&swing % of vdd"
    destroy all
  end
end
let fmax_ghz = $fmax/1e9
echo "fmax_ghz = $&fmax_ghz"
echo "source_swing_fmax_pct = $swing_fmax"
echo "source_swing_fail_pct = $swing_fail"
.endc
.end
