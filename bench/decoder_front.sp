.subckt decoder_front code7 code6 code5 code4 code3 code2 code1 code0 rst_n clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 vdd vss tclkq=0.35n level=1.8
+ rise_t1=-1 fall_t1=-1 rise_t2=-1 fall_t2=-1 rise_t3=-1 fall_t3=-1 rise_t4=-1 fall_t4=-1
+ rise_t5=-1 fall_t5=-1 rise_t6=-1 fall_t6=-1 rise_t7=-1 fall_t7=-1 rise_t8=-1 fall_t8=-1
+ rise_t9=-1 fall_t9=-1 rise_t10=-1 fall_t10=-1 rise_t11=-1 fall_t11=-1 rise_t12=-1 fall_t12=-1
+ rise_t13=-1 fall_t13=-1 rise_t14=-1 fall_t14=-1 rise_t15=-1 fall_t15=-1 rise_b3=-1 fall_b3=-1
+ rise_b2=-1 fall_b2=-1 rise_b1=-1 fall_b1=-1 rise_b0=-1 fall_b0=-1

* decoder in icarus. tclkq, or rise_<line> and fall_<line> where given, is the flow's time from
* the clk pin to the output cells' inputs at 50 %. d_cosim switches after 10 ps (it otherwise adds
* its own default of 1 ns), each line's buffer adds the rest of its own edge's delay, and the output
* bridge ramps over 80 ps, so the buffers switch 50 ps short of it. The input bridges only sample.
ainputs [rst_n clk code7 code6 code5 code4 code3 code2 code1 code0]
+ [d_rst d_clk d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] input_bridge
adecoder [d_rst d_clk d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_b3 d_b2 d_b1 d_b0] decoder
adelay_t1 d_t1 e_t1 delay_t1
adelay_t2 d_t2 e_t2 delay_t2
adelay_t3 d_t3 e_t3 delay_t3
adelay_t4 d_t4 e_t4 delay_t4
adelay_t5 d_t5 e_t5 delay_t5
adelay_t6 d_t6 e_t6 delay_t6
adelay_t7 d_t7 e_t7 delay_t7
adelay_t8 d_t8 e_t8 delay_t8
adelay_t9 d_t9 e_t9 delay_t9
adelay_t10 d_t10 e_t10 delay_t10
adelay_t11 d_t11 e_t11 delay_t11
adelay_t12 d_t12 e_t12 delay_t12
adelay_t13 d_t13 e_t13 delay_t13
adelay_t14 d_t14 e_t14 delay_t14
adelay_t15 d_t15 e_t15 delay_t15
adelay_b3 d_b3 e_b3 delay_b3
adelay_b2 d_b2 e_b2 delay_b2
adelay_b1 d_b1 e_b1 delay_b1
adelay_b0 d_b0 e_b0 delay_b0
aoutputs [e_t15 e_t14 e_t13 e_t12 e_t11 e_t10 e_t9 e_t8 e_t7 e_t6 e_t5 e_t4 e_t3 e_t2 e_t1 e_b3 e_b2 e_b1 e_b0]
+ [q_t15 q_t14 q_t13 q_t12 q_t11 q_t10 q_t9 q_t8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_b3 q_b2 q_b1 q_b0] output_bridge
.model input_bridge adc_bridge(in_low={0.45*level} in_high={0.55*level} rise_delay=1p fall_delay=1p)
.model decoder d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/dac_decoder.vvp"]
.model delay_t1 d_buffer(rise_delay={(rise_t1 < 0 ? tclkq : rise_t1) - 50p} fall_delay={(fall_t1 < 0 ? tclkq : fall_t1) - 50p} input_load=0)
.model delay_t2 d_buffer(rise_delay={(rise_t2 < 0 ? tclkq : rise_t2) - 50p} fall_delay={(fall_t2 < 0 ? tclkq : fall_t2) - 50p} input_load=0)
.model delay_t3 d_buffer(rise_delay={(rise_t3 < 0 ? tclkq : rise_t3) - 50p} fall_delay={(fall_t3 < 0 ? tclkq : fall_t3) - 50p} input_load=0)
.model delay_t4 d_buffer(rise_delay={(rise_t4 < 0 ? tclkq : rise_t4) - 50p} fall_delay={(fall_t4 < 0 ? tclkq : fall_t4) - 50p} input_load=0)
.model delay_t5 d_buffer(rise_delay={(rise_t5 < 0 ? tclkq : rise_t5) - 50p} fall_delay={(fall_t5 < 0 ? tclkq : fall_t5) - 50p} input_load=0)
.model delay_t6 d_buffer(rise_delay={(rise_t6 < 0 ? tclkq : rise_t6) - 50p} fall_delay={(fall_t6 < 0 ? tclkq : fall_t6) - 50p} input_load=0)
.model delay_t7 d_buffer(rise_delay={(rise_t7 < 0 ? tclkq : rise_t7) - 50p} fall_delay={(fall_t7 < 0 ? tclkq : fall_t7) - 50p} input_load=0)
.model delay_t8 d_buffer(rise_delay={(rise_t8 < 0 ? tclkq : rise_t8) - 50p} fall_delay={(fall_t8 < 0 ? tclkq : fall_t8) - 50p} input_load=0)
.model delay_t9 d_buffer(rise_delay={(rise_t9 < 0 ? tclkq : rise_t9) - 50p} fall_delay={(fall_t9 < 0 ? tclkq : fall_t9) - 50p} input_load=0)
.model delay_t10 d_buffer(rise_delay={(rise_t10 < 0 ? tclkq : rise_t10) - 50p} fall_delay={(fall_t10 < 0 ? tclkq : fall_t10) - 50p} input_load=0)
.model delay_t11 d_buffer(rise_delay={(rise_t11 < 0 ? tclkq : rise_t11) - 50p} fall_delay={(fall_t11 < 0 ? tclkq : fall_t11) - 50p} input_load=0)
.model delay_t12 d_buffer(rise_delay={(rise_t12 < 0 ? tclkq : rise_t12) - 50p} fall_delay={(fall_t12 < 0 ? tclkq : fall_t12) - 50p} input_load=0)
.model delay_t13 d_buffer(rise_delay={(rise_t13 < 0 ? tclkq : rise_t13) - 50p} fall_delay={(fall_t13 < 0 ? tclkq : fall_t13) - 50p} input_load=0)
.model delay_t14 d_buffer(rise_delay={(rise_t14 < 0 ? tclkq : rise_t14) - 50p} fall_delay={(fall_t14 < 0 ? tclkq : fall_t14) - 50p} input_load=0)
.model delay_t15 d_buffer(rise_delay={(rise_t15 < 0 ? tclkq : rise_t15) - 50p} fall_delay={(fall_t15 < 0 ? tclkq : fall_t15) - 50p} input_load=0)
.model delay_b3 d_buffer(rise_delay={(rise_b3 < 0 ? tclkq : rise_b3) - 50p} fall_delay={(fall_b3 < 0 ? tclkq : fall_b3) - 50p} input_load=0)
.model delay_b2 d_buffer(rise_delay={(rise_b2 < 0 ? tclkq : rise_b2) - 50p} fall_delay={(fall_b2 < 0 ? tclkq : fall_b2) - 50p} input_load=0)
.model delay_b1 d_buffer(rise_delay={(rise_b1 < 0 ? tclkq : rise_b1) - 50p} fall_delay={(fall_b1 < 0 ? tclkq : fall_b1) - 50p} input_load=0)
.model delay_b0 d_buffer(rise_delay={(rise_b0 < 0 ? tclkq : rise_b0) - 50p} fall_delay={(fall_b0 < 0 ? tclkq : fall_b0) - 50p} input_load=0)
.model output_bridge dac_bridge(out_low=0 out_high={level} out_undef={level/2} t_rise=80p t_fall=80p)

* output cells, as the placed decoder's own
xbuf_t1 q_t1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_6
xbuf_t2 q_t2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_6
xbuf_t3 q_t3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_6
xbuf_t4 q_t4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_6
xbuf_t5 q_t5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_6
xbuf_t6 q_t6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_6
xbuf_t7 q_t7 vss vss vdd vdd t7 sky130_fd_sc_hd__buf_6
xbuf_t8 q_t8 vss vss vdd vdd t8 sky130_fd_sc_hd__buf_6
xbuf_t9 q_t9 vss vss vdd vdd t9 sky130_fd_sc_hd__buf_6
xbuf_t10 q_t10 vss vss vdd vdd t10 sky130_fd_sc_hd__buf_6
xbuf_t11 q_t11 vss vss vdd vdd t11 sky130_fd_sc_hd__buf_6
xbuf_t12 q_t12 vss vss vdd vdd t12 sky130_fd_sc_hd__buf_6
xbuf_t13 q_t13 vss vss vdd vdd t13 sky130_fd_sc_hd__buf_6
xbuf_t14 q_t14 vss vss vdd vdd t14 sky130_fd_sc_hd__buf_6
xbuf_t15 q_t15 vss vss vdd vdd t15 sky130_fd_sc_hd__buf_6
xbuf_b3 q_b3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_6
xbuf_b2 q_b2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_6
xbuf_b1 q_b1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_6
xbuf_b0 q_b0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_6

.ends
