.subckt drisa vdd vddl vss ref rstn ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 b0 b1 b2 b3 t0 t1 t2 t3 t4 s0 s1 s2
+ fll_en dz_en sspd_en osc cnt_gate cnt_sel cnt_clr slip_clr oe bias_en out slip
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11

* reference through a kit buffer, codes through the design's own, all on vddl
Xbuf_ref vss vddl ref ref_in BUFx4_ASAP7_75t_L
Xbuf_rstn vddl vss rstn rstn_in codebuf
Xbuf_ndiv0 vddl vss ndiv0 ndiv0_in codebuf
Xbuf_ndiv1 vddl vss ndiv1 ndiv1_in codebuf
Xbuf_ndiv2 vddl vss ndiv2 ndiv2_in codebuf
Xbuf_ndiv3 vddl vss ndiv3 ndiv3_in codebuf
Xbuf_ndiv4 vddl vss ndiv4 ndiv4_in codebuf
Xbuf_b0 vddl vss b0 b0_in codebuf
Xbuf_b1 vddl vss b1 b1_in codebuf
Xbuf_b2 vddl vss b2 b2_in codebuf
Xbuf_b3 vddl vss b3 b3_in codebuf
Xbuf_t0 vddl vss t0 t0_in codebuf
Xbuf_t1 vddl vss t1 t1_in codebuf
Xbuf_t2 vddl vss t2 t2_in codebuf
Xbuf_t3 vddl vss t3 t3_in codebuf
Xbuf_t4 vddl vss t4 t4_in codebuf
Xbuf_s0 vddl vss s0 s0_in codebuf
Xbuf_s1 vddl vss s1 s1_in codebuf
Xbuf_s2 vddl vss s2 s2_in codebuf
Xbuf_fll_en vddl vss fll_en fll_en_in codebuf
Xbuf_dz_en vddl vss dz_en dz_en_in codebuf
Xbuf_sspd_en vddl vss sspd_en sspd_en_in codebuf
Xbuf_osc vddl vss osc osc_in codebuf
Xbuf_cnt_gate vddl vss cnt_gate cnt_gate_in codebuf
Xbuf_cnt_sel vddl vss cnt_sel cnt_sel_in codebuf
Xbuf_cnt_clr vddl vss cnt_clr cnt_clr_in codebuf
Xbuf_slip_clr vddl vss slip_clr slip_clr_in codebuf
Xbuf_oe vddl vss oe oe_in codebuf
Xbuf_bias_en vddl vss bias_en bias_en_in codebuf

* sampling loop
Xring vdd vss vctrl vbp b0_in b1_in b2_in b3_in p1 n1 p2 n2 p3 n3 ring
Xreplica vdd vss vctrl bias_en_in vbp vbn replica
Xsampler vdd vss ref_in p3 n3 vbn clks sp sn sampler
Xpulser vdd vss clks vbn sspd_en_in osc_in t0_in t1_in t2_in t3_in t4_in pulse posc pulser
Xgmpump vdd vss sp sn pulse vbn vctrl gmpump
Xfilter vctrl vc1 vss filter
Xpreset vdd vss s0_in s1_in s2_in vctrl vc1 preset

* frequency helper
Xdiv2 vdd vss p1 half half_b div2
Xdivider vdd vss half rstn_in ndiv0_in ndiv1_in ndiv2_in ndiv3_in ndiv4_in div divider
Xpfd vdd vss clks div rstn_in up dn pfd
Xdeadzone vdd vss up dn dz_en_in upz dnz deadzone
Xfllpump vdd vss upz dnz vbn fll_en_in vctrl fllpump
Xslipdet vdd vss sp sn pulse upz dnz vbn slip_clr_in slip slipdet

* count and output
Xcounter vdd vss p1 posc cnt_sel_in cnt_gate_in cnt_clr_in q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 counter
Xoutbuf vdd vss p2 oe_in out outbuf

* wire loads between blocks; the spine's 3 fF on out sits with its load
Cw_ref_in ref_in vss {1f*wscale}
Cw_rstn_in rstn_in vss {1f*wscale}
Cw_ndiv0_in ndiv0_in vss {1f*wscale}
Cw_ndiv1_in ndiv1_in vss {1f*wscale}
Cw_ndiv2_in ndiv2_in vss {1f*wscale}
Cw_ndiv3_in ndiv3_in vss {1f*wscale}
Cw_ndiv4_in ndiv4_in vss {1f*wscale}
Cw_b0_in b0_in vss {1f*wscale}
Cw_b1_in b1_in vss {1f*wscale}
Cw_b2_in b2_in vss {1f*wscale}
Cw_b3_in b3_in vss {1f*wscale}
Cw_t0_in t0_in vss {1f*wscale}
Cw_t1_in t1_in vss {1f*wscale}
Cw_t2_in t2_in vss {1f*wscale}
Cw_t3_in t3_in vss {1f*wscale}
Cw_t4_in t4_in vss {1f*wscale}
Cw_s0_in s0_in vss {1f*wscale}
Cw_s1_in s1_in vss {1f*wscale}
Cw_s2_in s2_in vss {1f*wscale}
Cw_fll_en_in fll_en_in vss {1f*wscale}
Cw_dz_en_in dz_en_in vss {1f*wscale}
Cw_sspd_en_in sspd_en_in vss {1f*wscale}
Cw_osc_in osc_in vss {1f*wscale}
Cw_cnt_gate_in cnt_gate_in vss {1f*wscale}
Cw_cnt_sel_in cnt_sel_in vss {1f*wscale}
Cw_cnt_clr_in cnt_clr_in vss {1f*wscale}
Cw_slip_clr_in slip_clr_in vss {1f*wscale}
Cw_oe_in oe_in vss {1f*wscale}
Cw_bias_en_in bias_en_in vss {1f*wscale}
Cw_vctrl vctrl vss {1f*wscale}
Cw_vc1 vc1 vss {1f*wscale}
Cw_vbp vbp vss {1f*wscale}
Cw_vbn vbn vss {1f*wscale}
Cw_p1 p1 vss {1f*wscale}
Cw_n1 n1 vss {1f*wscale}
Cw_p2 p2 vss {1f*wscale}
Cw_n2 n2 vss {1f*wscale}
Cw_p3 p3 vss {1f*wscale}
Cw_n3 n3 vss {1f*wscale}
Cw_clks clks vss {1f*wscale}
Cw_sp sp vss {1f*wscale}
Cw_sn sn vss {1f*wscale}
Cw_pulse pulse vss {1f*wscale}
Cw_posc posc vss {1f*wscale}
Cw_half half vss {1f*wscale}
Cw_half_b half_b vss {1f*wscale}
Cw_div div vss {1f*wscale}
Cw_up up vss {1f*wscale}
Cw_dn dn vss {1f*wscale}
Cw_upz upz vss {1f*wscale}
Cw_dnz dnz vss {1f*wscale}
Cw_slip slip vss {1f*wscale}
Cw_q0 q0 vss {1f*wscale}
Cw_q1 q1 vss {1f*wscale}
Cw_q2 q2 vss {1f*wscale}
Cw_q3 q3 vss {1f*wscale}
Cw_q4 q4 vss {1f*wscale}
Cw_q5 q5 vss {1f*wscale}
Cw_q6 q6 vss {1f*wscale}
Cw_q7 q7 vss {1f*wscale}
Cw_q8 q8 vss {1f*wscale}
Cw_q9 q9 vss {1f*wscale}
Cw_q10 q10 vss {1f*wscale}
Cw_q11 q11 vss {1f*wscale}
.ends drisa
