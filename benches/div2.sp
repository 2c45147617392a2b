div2 bench: highest input frequency divided, power at 6 and 12 GHz
.param fin=12g

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* ring-like clock, a sine 2% short of the rails into a small inverter
Vsin src 0 sin({vdd/2} {0.48*vdd} {fin} 0 0 90)
Nsn clk src 0 0 nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nsp clk src vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Cclk clk 0 {1f*wscale}

xdut vdut 0 clk q qb div2
Cq q 0 {1f*wscale}
Cqb qb 0 {1f*wscale}

* next stage, the divider's clock input
Nln ql q 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlp ql q vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cql ql 0 {0.15f*wscale}

.option method=trap noopiter xmu=0.4 rshunt=1e9

.control
set fmax = 0
set alive = 1
foreach f 2e9 3e9 4e9 5e9 6e9 7e9 8e9 9e9 9.5e9 10e9 11e9 12e9 13e9 14e9 15e9 16e9 17e9 18e9 20e9 22e9 24e9 27e9 30e9
  if $alive = 1
    alterparam fin = $f
    reset
    let tstep = 1/(50*$f)
    if tstep > 1e-12
      let tstep = 1e-12
    end
    let tstop = 28/$f
    tran $&tstep $&tstop 0 $&tstep
    let vd = vecmax(v(vdd))
    let n = length(time)
    let tt = time[1,n-1]
    let w = tt gt 4/$f
    let hq = v(q) gt 0.75*vd
    let lq = v(q) lt 0.25*vd
    let hqb = v(qb) gt 0.75*vd
    let lqb = v(qb) lt 0.25*vd
    let good = 1
    foreach sig hq lq hqb lqb
      let s = $sig
      let r = (s[1,n-1] gt s[0,n-2])*w
      let count = mean(r)*length(r)
      let tfirst = vecmin(tt*r + (1 - r))
      let tlast = vecmax(tt*r)
      let slip = abs(tlast - tfirst - (count - 1)*2/$f)*$f
      if count < 10 | slip > 0.25
        let good = 0
      end
    end
    if good > 0.5
      set fmax = $f
    else
      set alive = 0
    end
    let fg = $f/1e9
    echo "sweep $&fg GHz good $&good"
    destroy all
  end
end
let fmax_ghz = $fmax/1e9
echo "fmax_ghz = $&fmax_ghz"

alterparam fin = 6e9
reset
tran 1e-12 4.667e-9 0.667e-9 1e-12
let charge = integ(i(vdut))
let p = -charge[length(charge)-1]/(time[length(time)-1] - time[0])*vecmax(v(vdd))*1e3
echo "power_mw_6ghz = $&p"
destroy all
alterparam fin = 12e9
reset
tran 1e-12 2.333e-9 0.333e-9 1e-12
let charge = integ(i(vdut))
let p = -charge[length(charge)-1]/(time[length(time)-1] - time[0])*vecmax(v(vdd))*1e3
echo "power_mw_12ghz = $&p"
.endc
.end
