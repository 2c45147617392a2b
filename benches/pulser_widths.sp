pulser alone, widths: six trim codes on the loop's clks path, each pulser on its own replica
.option method=trap klu
Vsup vdd 0 {vdd}
Vvc vctrl 0 {vlock}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vbuf vddl 0 {vdd}
Vring ring 0 {vdd/2}

* reference edges at 0.5 and 2.0 ns through the loop's kit buffer and sampler
Vref ref_src 0 PWL(0 0 0.49n 0 0.51n {vdd} 1.24n {vdd} 1.26n 0 1.99n 0 2.01n {vdd} 2.74n {vdd} 2.76n 0)
Xbref 0 vddl ref_src ref BUFx4_ASAP7_75t_L
Xreplica vdd 0 vctrl hi vbp vbn replica
Xsampler vdd 0 ref ring ring vbn clks hsp hsn sampler

* each pulser on a replica of its own, and each pulse drives the gmpump's input inverter
Xrw0 vdd 0 vctrl hi vbpw0 vbnw0 replica
Cwbw0 vbnw0 0 {1f*wscale}
Cwpw0 vbpw0 0 {1f*wscale}
Xw0 vdd 0 clks vbnw0 hi lo lo lo lo lo lo pulse0 wposc0 pulser
Xg0 vdd 0 pulse0 gmpump_first
Cwp0 pulse0 0 {1f*wscale}
Cwq0 wposc0 0 {1f*wscale}
Xrw4 vdd 0 vctrl hi vbpw4 vbnw4 replica
Cwbw4 vbnw4 0 {1f*wscale}
Cwpw4 vbpw4 0 {1f*wscale}
Xw4 vdd 0 clks vbnw4 hi lo lo lo hi lo lo pulse4 wposc4 pulser
Xg4 vdd 0 pulse4 gmpump_first
Cwp4 pulse4 0 {1f*wscale}
Cwq4 wposc4 0 {1f*wscale}
Xrw8 vdd 0 vctrl hi vbpw8 vbnw8 replica
Cwbw8 vbnw8 0 {1f*wscale}
Cwpw8 vbpw8 0 {1f*wscale}
Xw8 vdd 0 clks vbnw8 hi lo lo lo lo hi lo pulse8 wposc8 pulser
Xg8 vdd 0 pulse8 gmpump_first
Cwp8 pulse8 0 {1f*wscale}
Cwq8 wposc8 0 {1f*wscale}
Xrw12 vdd 0 vctrl hi vbpw12 vbnw12 replica
Cwbw12 vbnw12 0 {1f*wscale}
Cwpw12 vbpw12 0 {1f*wscale}
Xw12 vdd 0 clks vbnw12 hi lo lo lo hi hi lo pulse12 wposc12 pulser
Xg12 vdd 0 pulse12 gmpump_first
Cwp12 pulse12 0 {1f*wscale}
Cwq12 wposc12 0 {1f*wscale}
Xrw16 vdd 0 vctrl hi vbpw16 vbnw16 replica
Cwbw16 vbnw16 0 {1f*wscale}
Cwpw16 vbpw16 0 {1f*wscale}
Xw16 vdd 0 clks vbnw16 hi lo lo lo lo lo hi pulse16 wposc16 pulser
Xg16 vdd 0 pulse16 gmpump_first
Cwp16 pulse16 0 {1f*wscale}
Cwq16 wposc16 0 {1f*wscale}
Xrw31 vdd 0 vctrl hi vbpw31 vbnw31 replica
Cwbw31 vbnw31 0 {1f*wscale}
Cwpw31 vbpw31 0 {1f*wscale}
Xw31 vdd 0 clks vbnw31 hi lo hi hi hi hi hi pulse31 wposc31 pulser
Xg31 vdd 0 pulse31 gmpump_first
Cwp31 pulse31 0 {1f*wscale}
Cwq31 wposc31 0 {1f*wscale}
Cw_ref ref 0 {1f*wscale}
Cw_clks clks 0 {1f*wscale}
Cw_vbn vbn 0 {1f*wscale}
Cw_vbp vbp 0 {1f*wscale}
Cw_hsp hsp 0 {1f*wscale}
Cw_hsn hsn 0 {1f*wscale}

.save v(ref_src) v(clks) v(pulse0) v(pulse4) v(pulse8) v(pulse12) v(pulse16) v(pulse31)
.control
* steps of 2 ps stall at ff once the oscillators start
tran 1p 2.9n 0 1p uic
write pulser.raw
.endc
.end
