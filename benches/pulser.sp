pulser bench: pulse width against trim code, linearity, oscillator period, enable, power
.param fref=250meg

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* vbn from the replica, as the top level wires it
Vvc vctrl 0 {vdd/2}
Xreplica vdd 0 vctrl vdd vbp vbn replica
Cwbn vbn 0 {1f*wscale}
Cwbp vbp 0 {1f*wscale}

* clks from two inverters like the sampler's output stage, 20 ps input edges
Vclk clk_src 0 pulse({vdd} 0 1n 20p 20p {0.5/fref - 20p} {1/fref})
Nck1n clk_mid clk_src 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nck1p clk_mid clk_src vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nck2n clks clk_mid 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=1.58e-07 pdej=1.58e-07
Nck2p clks clk_mid vdd vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=2.12e-07 pdej=2.12e-07
Cclks clks 0 {1f*wscale}

* one pulser a code: 0, 8, 16, 24, 31; code 16 on its own supply for power
Xc0 vdd 0 clks vbn vdd 0 0 0 0 0 0 w0 po0 pulser
Xc8 vdd 0 clks vbn vdd 0 0 0 0 vdd 0 w8 po8 pulser
Xc16 vdut 0 clks vbn vdd 0 0 0 0 0 vdd w16 po16 pulser
Xc24 vdd 0 clks vbn vdd 0 0 0 0 vdd vdd w24 po24 pulser
Xc31 vdd 0 clks vbn vdd 0 vdd vdd vdd vdd vdd w31 po31 pulser

* enable low
Xoff vdd 0 clks vbn 0 0 vdd vdd vdd vdd vdd woff pooff pulser

* oscillator at codes 8 and 24, osc raised at 0.5 ns through two inverters
Vosc osc_src 0 pwl(0 0 0.5n 0 0.52n {vdd})
Nos1n osc_mid osc_src 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nos1p osc_mid osc_src vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nos2n osc osc_mid 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nos2p osc osc_mid vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cosc osc 0 {1f*wscale}
Xo8 vdd 0 clks vbn vdd osc 0 0 0 vdd 0 wo8 posc8 pulser
Xo24 vdd 0 clks vbn vdd osc 0 0 0 vdd vdd wo24 posc24 pulser

* loads: the gmpump's pulse inverter (1 fin each) on pulse, a 2-fin inverter
* for the counter's input on posc
Nl0n l0 w0 0 0 nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl0p l0 w0 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl8n l8 w8 0 0 nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl8p l8 w8 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl16n l16 w16 0 0 nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl16p l16 w16 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl24n l24 w24 0 0 nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl24p l24 w24 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl31n l31 w31 0 0 nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nl31p l31 w31 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
Nloffn loff woff 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nloffp loff woff vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlo8n lo8 posc8 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlo8p lo8 posc8 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlo24n lo24 posc24 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nlo24p lo24 posc24 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Cw0 w0 0 {1f*wscale}
Cw8 w8 0 {1f*wscale}
Cw16 w16 0 {1f*wscale}
Cw24 w24 0 {1f*wscale}
Cw31 w31 0 {1f*wscale}
Cwoff woff 0 {1f*wscale}
Co8 posc8 0 {1f*wscale}
Co24 posc24 0 {1f*wscale}

* shunt: the operating point failed at ss, 0.665 V and -40 C without it and with 1e11
.option method=trap noopiter chgtol=1e-16 rshunt=1e10

.control
* steps of 2 ps stall at ff once the oscillators start
tran 1p 13.5n 0 1p

meas tran vdd_now find v(vdd) at=1n
let vh = vdd_now/2

* widths on the third reference cycle, which starts at 9 ns
meas tran wid0 trig v(w0) val=$&vh td=8.5n rise=1 targ v(w0) val=$&vh td=8.5n fall=1
meas tran wid8 trig v(w8) val=$&vh td=8.5n rise=1 targ v(w8) val=$&vh td=8.5n fall=1
meas tran wid16 trig v(w16) val=$&vh td=8.5n rise=1 targ v(w16) val=$&vh td=8.5n fall=1
meas tran wid24 trig v(w24) val=$&vh td=8.5n rise=1 targ v(w24) val=$&vh td=8.5n fall=1
meas tran wid31 trig v(w31) val=$&vh td=8.5n rise=1 targ v(w31) val=$&vh td=8.5n fall=1
meas tran start16 trig v(clks) val=$&vh td=8.5n rise=1 targ v(w16) val=$&vh td=8.5n rise=1
meas tran offpeak max v(woff) from=1n to=13.5n

let pulse_code0_ps = 1e12*wid0
let pulse_code8_ps = 1e12*wid8
let pulse_code16_ps = 1e12*wid16
let pulse_code24_ps = 1e12*wid24
let pulse_code31_ps = 1e12*wid31
let pulse_min_ps = pulse_code0_ps
let pulse_max_ps = pulse_code31_ps
let pulse_start_ps = 1e12*start16

* least-squares line through the five codes, worst deviation in codes
let code = vector(5)
let code[1] = 8
let code[2] = 16
let code[3] = 24
let code[4] = 31
let w = vector(5)
let w[0] = pulse_code0_ps
let w[1] = pulse_code8_ps
let w[2] = pulse_code16_ps
let w[3] = pulse_code24_ps
let w[4] = pulse_code31_ps
let cm = mean(code)
let wm = mean(w)
let slope = mean((code - cm)*(w - wm))/mean((code - cm)*(code - cm))
let resid = w - wm - slope*(code - cm)
let lin_err_codes = vecmax(abs(resid))/slope
let lin_err_pct = 100*vecmax(abs(resid))/(pulse_max_ps - pulse_min_ps)
let step_ps = slope

* oscillator period over ten cycles
meas tran po8 trig v(posc8) val=$&vh td=2n rise=1 targ v(posc8) val=$&vh td=2n rise=11
meas tran po24 trig v(posc24) val=$&vh td=2n rise=1 targ v(posc24) val=$&vh td=2n rise=11
let posc_code8_ps = 1e11*po8
let posc_code24_ps = 1e11*po24

meas tran idut avg i(Vdut) from=1n to=13n
let power_uw = -1e6*idut*vdd_now

echo "pulse_code0_ps = $&pulse_code0_ps"
echo "pulse_code8_ps = $&pulse_code8_ps"
echo "pulse_code16_ps = $&pulse_code16_ps"
echo "pulse_code24_ps = $&pulse_code24_ps"
echo "pulse_code31_ps = $&pulse_code31_ps"
echo "pulse_min_ps = $&pulse_min_ps"
echo "pulse_max_ps = $&pulse_max_ps"
echo "step_ps = $&step_ps"
echo "lin_err_codes = $&lin_err_codes"
echo "lin_err_pct = $&lin_err_pct"
echo "pulse_start_ps = $&pulse_start_ps"
echo "en_off_peak_v = $&offpeak"
echo "posc_code8_ps = $&posc_code8_ps"
echo "posc_code24_ps = $&posc_code24_ps"
echo "power_uw = $&power_uw"
.endc
.end
