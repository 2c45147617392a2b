sampler bench: phase detector gain, tracking bandwidth, clks delay, pedestal, droop, power
* the ring outputs are two anti-phase sines spanning the rail through 300 Ohm,
* at 6 GHz plus 1/16 of the reference, so the sampled phase walks 2 pi in 16 cycles
.param fref=250meg fring={24*fref + fref/16}

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* vbn stand-in, 10 uA into a diode
Ibn vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07

* reference through a kit buffer, 20 ps edges
Vref ref_src 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref - 20p} {1/fref})
Xbref 0 vdd ref_src ref BUFx4_ASAP7_75t_L
Cref ref 0 {1f*wscale}

* ring outputs
Vp3 p3_src 0 sin({vdd/2} {vdd/2} {fring} 0 0 0)
Vn3 n3_src 0 sin({vdd/2} {vdd/2} {fring} 0 0 180)
Rp3 p3_src p3 300
Rn3 n3_src n3 300
Cp3 p3 0 {3f*wscale}
Cn3 n3 0 {3f*wscale}

Xdut vdut 0 ref p3 n3 vbn clks sp sn sampler

* next stages: pulser and pfd on clks, gmpump and slipdet inputs on sp and sn
Cclks clks 0 {1f*wscale}
Xlclks 0 vdd clks clks_l INVx1_ASAP7_75t_L
Xlclks2 0 vdd clks clks_l2 INVx1_ASAP7_75t_L
* slipdet input pair, bodies at vdd as in its comparators
Iload vdd ltail 10u
Nlsp ltail sp lp vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nlsn ltail sn ln vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nldp lp lp 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nldn ln ln 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nlcp 0 sp vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlcn 0 sn vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Csp sp 0 {1f*wscale}
Csn sn 0 {1f*wscale}

* tracking instance with the reference held low, for the ac run, same loads
Vpt p3t_src 0 dc {vdd/2} ac 0.5
Vnt n3t_src 0 dc {vdd/2} ac 0.5 180
Rpt p3t_src p3t 300
Rnt n3t_src n3t 300
Cpt p3t 0 {3f*wscale}
Cnt n3t 0 {3f*wscale}
Xtrk vdd 0 0 p3t n3t vbn clkst spt snt sampler
Iloadt vdd ltailt 10u
Nlspt ltailt spt lpt vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nlsnt ltailt snt lnt vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nldpt lpt lpt 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nldnt lnt lnt 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nlcpt 0 spt vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlcnt 0 snt vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cspt spt 0 {1f*wscale}
Csnt snt 0 {1f*wscale}

* quiet instance with both inputs at mid-rail, for pedestal and droop, same loads
Vq q_src 0 {vdd/2}
Rpq q_src p3q 300
Rnq q_src n3q 300
Xq vdd 0 ref p3q n3q vbn clksq spq snq sampler
Iloadq vdd ltailq 10u
Nlspq ltailq spq lpq vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nlsnq ltailq snq lnq vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nldpq lpq lpq 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nldnq lnq lnq 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nlcpq 0 spq vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlcnq 0 snq vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cspq spq 0 {1f*wscale}
Csnq snq 0 {1f*wscale}

.option method=trap noopiter chgtol=1e-16
* the operating point fails at ff without a start for vbn
.nodeset v(vbn)=0.33

.control
* when gmin and source stepping both fail, as in the ac run's operating point
* at ss, 0.665 V and -40 C, settle 20 ns from zero with the sources held
optran 0 1 1 10p 20n 0
tran 1p 85n 0 2p
let dd = v(sp) - v(sn)
let ddq = v(spq) - v(snq)

* held difference 400 ps after each reference edge, cycles 3 to 19
* a measure that fails leaves its 99 in place, and the figures are then dropped
let ncyc = 17
let d = 0*vector(ncyc) + 99
let droop = 0*vector(ncyc) + 99
let k = 0
while k < ncyc
  let t0 = 1n + (k + 3)*4n + 10p
  let ta = t0 + 400p
  let tb = t0 + 1.9n
  unlet ha hb
  meas tran ha find dd at=$&ta
  meas tran hb find dd at=$&tb
  let d[k] = ha
  let droop[k] = hb - ha
  let k = k + 1
end
if vecmax(abs(d)) > 1
  unlet d
end
if vecmax(abs(droop)) > 1
  unlet droop
end

* slope at each zero crossing of the held difference, 2 pi/16 of ring phase a cycle;
* the chord of a sine over that step is 0.6% below its slope
let dphi = 2*pi/16
let nz = 0
let ssum = 0
let k = 0
while k < ncyc - 1
  if d[k]*d[k+1] < 0
    let ssum = ssum + abs(d[k+1] - d[k])/dphi
    let nz = nz + 1
  end
  let k = k + 1
end
let kpd_v_per_rad = ssum/nz
let peak_v = vecmax(abs(d))
let droop_mv = 1000*vecmax(abs(droop))

* pedestal and droop of the quiet instance
meas tran qa find v(spq) at=16.99n
meas tran qb find v(spq) at=17.4n
meas tran qc find v(spq) at=18.9n
meas tran qd find ddq at=17.4n
meas tran qe find ddq at=16.99n
let pedestal_mv = 1000*(qb - qa)
let pedestal_diff_mv = 1000*(qd - qe)
let hold_droop_mv = 1000*(qc - qb)

meas tran vcm find v(spq) at=16.5n
meas tran vdd_now find v(vdd) at=10n
let vdd_half = vdd_now/2
meas tran clks_delay trig v(ref) val=$&vdd_half rise=3 targ v(clks) val=$&vdd_half rise=3
meas tran idut avg i(Vdut) from=13n to=85n
let power_uw = -1e6*idut*vdd_now
let clks_delay_ps = 1e12*clks_delay

echo "kpd_v_per_rad = $&kpd_v_per_rad"
echo "peak_v = $&peak_v"
echo "clks_delay_ps = $&clks_delay_ps"
echo "vcm_v = $&vcm"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_diff_mv = $&pedestal_diff_mv"
echo "hold_droop_mv = $&hold_droop_mv"
echo "droop_mv = $&droop_mv"
echo "power_uw = $&power_uw"

* tracking bandwidth with the reference low, 3 dB under the passband's peak
* (the gates' coupling corner sits near 400 MHz)
ac dec 40 100meg 200g
let h = mag(v(spt) - v(snt))
let hpk = vecmax(h)
meas ac h6 find h at=6e9
let h3 = hpk/sqrt(2)
meas ac fbw when h=$&h3 fall=last
let track_bw_ghz = fbw/1e9
let err6_pct = 100*(1 - h6/hpk)
echo "track_bw_ghz = $&track_bw_ghz"
echo "gain_peak = $&hpk"
echo "err6_pct = $&err6_pct"
.endc
.end
