pulser alone, oscillators: three trim codes with osc high, which cuts clks off, each on its own replica
.option method=trap klu
Vsup vdd 0 {vdd}
Vvc vctrl 0 {vlock}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vclks clks 0 0

* each oscillator drives the counter's input stage
Xro0 vdd 0 vctrl hi vbpo0 vbno0 replica
Cwbo0 vbno0 0 {1f*wscale}
Cwpo0 vbpo0 0 {1f*wscale}
Xo0 vdd 0 clks vbno0 hi hi lo lo lo lo lo opulse0 posc0 pulser
Xc0 vdd 0 posc0 counter_first
Cwo0 posc0 0 {1f*wscale}
Cwr0 opulse0 0 {1f*wscale}
Xro16 vdd 0 vctrl hi vbpo16 vbno16 replica
Cwbo16 vbno16 0 {1f*wscale}
Cwpo16 vbpo16 0 {1f*wscale}
Xo16 vdd 0 clks vbno16 hi hi lo lo lo lo hi opulse16 posc16 pulser
Xc16 vdd 0 posc16 counter_first
Cwo16 posc16 0 {1f*wscale}
Cwr16 opulse16 0 {1f*wscale}
Xro31 vdd 0 vctrl hi vbpo31 vbno31 replica
Cwbo31 vbno31 0 {1f*wscale}
Cwpo31 vbpo31 0 {1f*wscale}
Xo31 vdd 0 clks vbno31 hi hi hi hi hi hi hi opulse31 posc31 pulser
Xc31 vdd 0 posc31 counter_first
Cwo31 posc31 0 {1f*wscale}
Cwr31 opulse31 0 {1f*wscale}

.save v(posc0) v(posc16) v(posc31)
.control
* steps of 2 ps stall at ff once the oscillators start
tran 1p 6n 0 1p uic
write pulser_osc.raw
.endc
.end
