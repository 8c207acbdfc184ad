.subckt decoder_front code7 code6 code5 code4 code3 code2 code1 code0 rst_n clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 vdd vss tclkq=0.35n level=1.8

* decoder in icarus. The d_cosim output delay stands for the clock-to-output time, because
* d_cosim otherwise adds its own default of 1 ns; the input bridges only sample.
* tclkq is the flow's time from the clk pin to the output cells' inputs at 50 %. The output
* bridge ramps over 80 ps, so d_cosim switches 40 ps earlier.
ainputs [rst_n clk code7 code6 code5 code4 code3 code2 code1 code0]
+ [d_rst d_clk d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] input_bridge
adecoder [d_rst d_clk d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_b3 d_b2 d_b1 d_b0] decoder
aoutputs [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_b3 d_b2 d_b1 d_b0]
+ [q_t15 q_t14 q_t13 q_t12 q_t11 q_t10 q_t9 q_t8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_b3 q_b2 q_b1 q_b0] output_bridge
.model input_bridge adc_bridge(in_low={0.45*level} in_high={0.55*level} rise_delay=1p fall_delay=1p)
.model decoder d_cosim delay={tclkq-40p} simulation="ivlng" sim_args=["$ROOT/build/rtl/dac_decoder.vvp"]
.model output_bridge dac_bridge(out_low=0 out_high={level} out_undef={level/2} t_rise=80p t_fall=80p)

* output cells, as the placed decoder's own
xbuf_t1 q_t1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf_t2 q_t2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf_t3 q_t3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t4 q_t4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xbuf_t5 q_t5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf_t6 q_t6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2
xbuf_t7 q_t7 vss vss vdd vdd t7 sky130_fd_sc_hd__buf_2
xbuf_t8 q_t8 vss vss vdd vdd t8 sky130_fd_sc_hd__buf_2
xbuf_t9 q_t9 vss vss vdd vdd t9 sky130_fd_sc_hd__buf_2
xbuf_t10 q_t10 vss vss vdd vdd t10 sky130_fd_sc_hd__buf_2
xbuf_t11 q_t11 vss vss vdd vdd t11 sky130_fd_sc_hd__buf_2
xbuf_t12 q_t12 vss vss vdd vdd t12 sky130_fd_sc_hd__buf_2
xbuf_t13 q_t13 vss vss vdd vdd t13 sky130_fd_sc_hd__buf_2
xbuf_t14 q_t14 vss vss vdd vdd t14 sky130_fd_sc_hd__buf_2
xbuf_t15 q_t15 vss vss vdd vdd t15 sky130_fd_sc_hd__buf_2
xbuf_b3 q_b3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b2 q_b2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b1 q_b1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b0 q_b0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2

* lines to the cells, about 200 um at 0.1 fF/um
cwire_t1 t1 vss 20f
cwire_t2 t2 vss 20f
cwire_t3 t3 vss 20f
cwire_t4 t4 vss 20f
cwire_t5 t5 vss 20f
cwire_t6 t6 vss 20f
cwire_t7 t7 vss 20f
cwire_t8 t8 vss 20f
cwire_t9 t9 vss 20f
cwire_t10 t10 vss 20f
cwire_t11 t11 vss 20f
cwire_t12 t12 vss 20f
cwire_t13 t13 vss 20f
cwire_t14 t14 vss 20f
cwire_t15 t15 vss 20f
cwire_b3 b3 vss 20f
cwire_b2 b2 vss 20f
cwire_b1 b1 vss 20f
cwire_b0 b0 vss 20f
.ends
