.subckt drisa_b vdd vddl vss ref rstn ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 b0 b1 b2 b3 t0 t1 t2 t3 t4 s0 s1 s2
+ fll_en dz_en sspd_en osc cnt_gate cnt_sel cnt_clr slip_clr oe bias_en out slip
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11

* reference and codes through kit buffers on vddl
Xbuf_ref vss vddl ref ref_in BUFx4_ASAP7_75t_L
Xbuf_rstn vss vddl rstn rstn_in BUFx2_ASAP7_75t_L
Xbuf_ndiv0 vss vddl ndiv0 ndiv0_in BUFx2_ASAP7_75t_L
Xbuf_ndiv1 vss vddl ndiv1 ndiv1_in BUFx2_ASAP7_75t_L
Xbuf_ndiv2 vss vddl ndiv2 ndiv2_in BUFx2_ASAP7_75t_L
Xbuf_ndiv3 vss vddl ndiv3 ndiv3_in BUFx2_ASAP7_75t_L
Xbuf_ndiv4 vss vddl ndiv4 ndiv4_in BUFx2_ASAP7_75t_L
Xbuf_b0 vss vddl b0 b0_in BUFx2_ASAP7_75t_L
Xbuf_b1 vss vddl b1 b1_in BUFx2_ASAP7_75t_L
Xbuf_b2 vss vddl b2 b2_in BUFx2_ASAP7_75t_L
Xbuf_b3 vss vddl b3 b3_in BUFx2_ASAP7_75t_L
Xbuf_t0 vss vddl t0 t0_in BUFx2_ASAP7_75t_L
Xbuf_t1 vss vddl t1 t1_in BUFx2_ASAP7_75t_L
Xbuf_t2 vss vddl t2 t2_in BUFx2_ASAP7_75t_L
Xbuf_t3 vss vddl t3 t3_in BUFx2_ASAP7_75t_L
Xbuf_t4 vss vddl t4 t4_in BUFx2_ASAP7_75t_L
Xbuf_s0 vss vddl s0 s0_in BUFx2_ASAP7_75t_L
Xbuf_s1 vss vddl s1 s1_in BUFx2_ASAP7_75t_L
Xbuf_s2 vss vddl s2 s2_in BUFx2_ASAP7_75t_L
Xbuf_fll_en vss vddl fll_en fll_en_in BUFx2_ASAP7_75t_L
Xbuf_dz_en vss vddl dz_en dz_en_in BUFx2_ASAP7_75t_L
Xbuf_sspd_en vss vddl sspd_en sspd_en_in BUFx2_ASAP7_75t_L
Xbuf_osc vss vddl osc osc_in BUFx2_ASAP7_75t_L
Xbuf_cnt_gate vss vddl cnt_gate cnt_gate_in BUFx2_ASAP7_75t_L
Xbuf_cnt_sel vss vddl cnt_sel cnt_sel_in BUFx2_ASAP7_75t_L
Xbuf_cnt_clr vss vddl cnt_clr cnt_clr_in BUFx2_ASAP7_75t_L
Xbuf_slip_clr vss vddl slip_clr slip_clr_in BUFx2_ASAP7_75t_L
Xbuf_oe vss vddl oe oe_in BUFx2_ASAP7_75t_L
Xbuf_bias_en vss vddl bias_en bias_en_in BUFx2_ASAP7_75t_L

* sampling loop
Xring vdd vss vctrl vbp b0_in b1_in b2_in b3_in p1 n1 p2 n2 p3 n3 ring_b
Xreplica vdd vss vctrl bias_en_in vbp vbn replica_b
Xsampler vdd vss ref_in p3 n3 vbn clks sp sn sampler_b
Xpulser vdd vss clks vbn sspd_en_in osc_in t0_in t1_in t2_in t3_in t4_in pulse posc pulser_b
Xgmpump vdd vss sp sn pulse vbn vctrl gmpump_b
Xfilter vctrl vc1 vss filter_b
Xpreset vdd vss s0_in s1_in s2_in vctrl vc1 preset_b

* frequency helper
Xdiv2 vdd vss p1 half half_b div2_b
Xdivider vdd vss half rstn_in ndiv0_in ndiv1_in ndiv2_in ndiv3_in ndiv4_in div divider_b
Xpfd vdd vss clks div rstn_in up dn pfd_b
Xdeadzone vdd vss up dn dz_en_in upz dnz deadzone_b
Xfllpump vdd vss upz dnz vbn fll_en_in vctrl fllpump_b
Xslipdet vdd vss sp sn pulse upz dnz vbn slip_clr_in slip slipdet_b

* count and output
Xcounter vdd vss p1 posc cnt_sel_in cnt_gate_in cnt_clr_in q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 counter_b
Xoutbuf vdd vss p2 oe_in out outbuf_b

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
.ends drisa_b
