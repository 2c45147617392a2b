.param ring_fmid=6e9 ring_kvco=3e9 ring_step=1.093 ring_fnom=6e9

.subckt ring_b vdd vss vctrl vbp b0 b1 b2 b3 p1 n1 p2 n2 p3 n3
+ params: fmid={ring_fmid} kvco={ring_kvco} step={ring_step} fnom={ring_fnom}
.func bit(x) {x > 0.5*v(vdd,vss) ? 1 : 0}
.func wave(lag) {0.5*v(vdd,vss)*(1 + sin(2*pi*({fnom}*time + v(ph,vss)) - lag))}

* band 8 at 0.35 V gives fmid, each band scales frequency and gain by step
Bband band vss V = bit(v(b0,vss)) + 2*bit(v(b1,vss)) + 4*bit(v(b2,vss)) + 8*bit(v(b3,vss))
Bfreq freq vss V = 1e-9*pwr({step}, v(band,vss)-8)*max({fmid} + {kvco}*(v(vctrl,vss)-0.35), 0.2*{fmid})

* excess phase over fnom in cycles, held at zero through the operating point
Bphase vss ph I = (time > 0 ? 1e-9*(1e9*v(freq,vss) - {fnom}) : 0)
Cph ph vss 1n
Rph ph vss 1e12

* p3 lags p1 by 120 degrees and p2 by 240, as in a ring of three inverting stages
Bp1 p1i vss V = wave(0)
Bp2 p2i vss V = wave(4*pi/3)
Bp3 p3i vss V = wave(2*pi/3)
Rp1 p1i p1 100
Rp2 p2i p2 100
Rp3 p3i p3 100
Bn1 n1i vss V = v(vdd,vss) - v(p1i,vss)
Bn2 n2i vss V = v(vdd,vss) - v(p2i,vss)
Bn3 n3i vss V = v(vdd,vss) - v(p3i,vss)
Rn1 n1i n1 100
Rn2 n2i n2 100
Rn3 n3i n3 100

* supply current of the power budget, 2.0 mW at 6 GHz
Bsupply vdd vss I = 2e-3/0.7*v(freq,vss)/6
.ends ring_b
