divider bench: ratio at each N, cycles from reset release to the first edge, power
.param fclk=6g nd=24 trst=0.5n
.param b0={nd-2*floor(nd/2)} b1={floor(nd/2)-2*floor(nd/4)} b2={floor(nd/4)-2*floor(nd/8)}
.param b3={floor(nd/8)-2*floor(nd/16)} b4={floor(nd/16)-2*floor(nd/32)}

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* clock with the edges of div2's 2-fin output driver
Vsin src 0 sin({vdd/2} {0.48*vdd} {fclk} 0 0 90)
Nsn clk src 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nsp clk src vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cclk clk 0 {1f*wscale}

* codes and reset through inverters of kit-buffer strength
Vb0 s0 0 {vdd*(1-b0)}
Vb1 s1 0 {vdd*(1-b1)}
Vb2 s2 0 {vdd*(1-b2)}
Vb3 s3 0 {vdd*(1-b3)}
Vb4 s4 0 {vdd*(1-b4)}
Vrst sr 0 pwl(0 {vdd} {trst} {vdd} {trst+20p} 0)
Nb0n n0 s0 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb0p n0 s0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb1n n1 s1 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb1p n1 s1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb2n n2 s2 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb2p n2 s2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb3n n3 s3 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb3p n3 s3 vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb4n n4 s4 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nb4p n4 s4 vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nbrn rstn sr 0 0 nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nbrp rstn sr vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Cn0 n0 0 {1f*wscale}
Cn1 n1 0 {1f*wscale}
Cn2 n2 0 {1f*wscale}
Cn3 n3 0 {1f*wscale}
Cn4 n4 0 {1f*wscale}
Crstn rstn 0 {1f*wscale}

xdut vdut 0 clk rstn n0 n1 n2 n3 n4 div divider

* next stage, the 2-fin clock inverter of a kit flip-flop in the pfd
Cdiv div 0 {1f*wscale}
Nln divl div 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlp divl div vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cdivl divl 0 {0.15f*wscale}

.option method=trap noopiter xmu=0.4 rshunt=1e9

.control
set good = 1
foreach n 16 17 18 19 20 21 22 23 24
  alterparam nd = $n
  reset
  let tclk = 1/6e9
  let tstop = 0.5e-9 + (4 + 2*$n)*tclk
  tran 2e-12 $&tstop 0 2e-12 uic
  let vd = vecmax(v(vdd))
  let m = length(time)
  let tt = time[1,m-1]
  let h = v(div) gt 0.75*vd
  let r = (h[1,m-1] gt h[0,m-2])*(tt gt 0.5e-9)
  let count = mean(r)*length(r)
  let tfirst = vecmin(tt*r + (1 - r))
  let tlast = vecmax(tt*r)
  let ratio = 0
  if count > 2.5
    let ratio = (tlast - tfirst)/(count - 1)/tclk
  end
  echo "ratio_$n = $&ratio"
  if abs(ratio - $n) > 0.25
    set good = 0
  end
  if $n = 17
    let hc = v(clk) gt 0.5*vd
    let rc = (hc[1,m-1] gt hc[0,m-2])*(tt gt 0.51e-9)*(tt lt tfirst)
    let reset_cycles = mean(rc)*length(rc)
    echo "reset_cycles = $&reset_cycles"
  end
  if $n = 24
    * power over whole periods of div, none printed without two edges
    if tlast > tfirst
      let charge = integ(i(vdut))
      let index = vector(length(time))
      let i1 = vecmax(index*(time le tfirst))
      let i2 = vecmax(index*(time le tlast))
      let p = -(charge[i2] - charge[i1])/(time[i2] - time[i1])*vd*1e3
      echo "power_mw_6ghz = $&p"
    else
      echo "power_mw_6ghz not measured, $&count edges of div"
    end
  end
  destroy all
end

* in lock the divider runs at 3 GHz
alterparam fclk = 3e9
alterparam nd = 24
reset
tran 2e-12 9e-9 1e-9 2e-12 uic
let charge = integ(i(vdut))
let p = -charge[length(charge)-1]/(time[length(time)-1] - time[0])*vecmax(v(vdd))*1e3
echo "power_mw_3ghz = $&p"
destroy all

* slow clock, dynamic nodes hold for 0.5 ns
alterparam fclk = 1e9
alterparam nd = 16
reset
let tclk = 1e-9
let tstop = 0.5e-9 + (4 + 16)*tclk
tran 2e-12 $&tstop 0 2e-12 uic
let vd = vecmax(v(vdd))
let m = length(time)
let tt = time[1,m-1]
let h = v(div) gt 0.75*vd
let r = (h[1,m-1] gt h[0,m-2])*(tt gt 0.5e-9)
let count = mean(r)*length(r)
let tfirst = vecmin(tt*r + (1 - r))
let tlast = vecmax(tt*r)
let ratio = 0
if count > 1.5
  let ratio = (tlast - tfirst)/(count - 1)/tclk
end
echo "ratio_16_slow = $&ratio"
if abs(ratio - 16) > 0.25
  set good = 0
end
echo "div_ok = $good"
.endc
.end
