* timing: line margin, clock insertion, switch-gate skew, bias rails, glitch and thin-oxide excursions, codes 0 0 255 0 127 128 127

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/decoder_front.sp
.include bench/decoder_timing.sp
.include bench/supplies.sp
.include bench/trim16.sp
.include bench/stimulus/timing.sp

* decoder clock-to-output of the routed decoder, each line's own, picked by the corner's supply
.param tclkq={vdd < 1.7 ? tclkq_slow : vdd > 1.9 ? tclkq_fast : tclkq_typical}

* clock and reset, high 45 % of the period at the low supply, 55 % at the high supply
.param clock_high={vdd < 1.7 ? 1.8n : vdd > 1.9 ? 2.2n : 2.0n}
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p {clock_high - 100p} 4n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})

* code through 50 ohm into the decoder
rcode7 code_source7 code7 50
rcode6 code_source6 code6 50
rcode5 code_source5 code5 50
rcode4 code_source4 code4 50
rcode3 code_source3 code3 50
rcode2 code_source2 code2 50
rcode1 code_source1 code1 50
rcode0 code_source0 code0 50
xfront code7 code6 code5 code4 code3 code2 code1 code0 reset_source clk_source
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 vdd 0 decoder_front tclkq={tclkq} level={vdd}
+ rise_t1={tclkq_t1_rise} fall_t1={tclkq_t1_fall} rise_t2={tclkq_t2_rise} fall_t2={tclkq_t2_fall}
+ rise_t3={tclkq_t3_rise} fall_t3={tclkq_t3_fall} rise_t4={tclkq_t4_rise} fall_t4={tclkq_t4_fall}
+ rise_t5={tclkq_t5_rise} fall_t5={tclkq_t5_fall} rise_t6={tclkq_t6_rise} fall_t6={tclkq_t6_fall}
+ rise_t7={tclkq_t7_rise} fall_t7={tclkq_t7_fall} rise_t8={tclkq_t8_rise} fall_t8={tclkq_t8_fall}
+ rise_t9={tclkq_t9_rise} fall_t9={tclkq_t9_fall} rise_t10={tclkq_t10_rise}
+ fall_t10={tclkq_t10_fall} rise_t11={tclkq_t11_rise} fall_t11={tclkq_t11_fall}
+ rise_t12={tclkq_t12_rise} fall_t12={tclkq_t12_fall} rise_t13={tclkq_t13_rise}
+ fall_t13={tclkq_t13_fall} rise_t14={tclkq_t14_rise} fall_t14={tclkq_t14_fall}
+ rise_t15={tclkq_t15_rise} fall_t15={tclkq_t15_fall} rise_b3={tclkq_b3_rise}
+ fall_b3={tclkq_b3_fall} rise_b2={tclkq_b2_rise} fall_b2={tclkq_b2_fall} rise_b1={tclkq_b1_rise}
+ fall_b1={tclkq_b1_fall} rise_b0={tclkq_b0_rise} fall_b0={tclkq_b0_fall}

* the macro
xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0
+ outp outn vdd vddio 0 dac_core

* terminations and pad load
rtermp vddio outp 50
rtermn vddio outn 50
cloadp outp 0 2p
cloadn outn 0 2p

.options reltol=1e-4 method=gear xtrtol=7 klu
.control
save v(clk) v(xdut.vhi) v(xdut.vclamp_lo) v(outp) v(outn)
save v(xdut.clk_t1) v(xdut.clk_t2) v(xdut.clk_t3) v(xdut.clk_t4) v(xdut.clk_t5) v(xdut.clk_t6) v(xdut.clk_t7)
save v(xdut.clk_t8) v(xdut.clk_t9) v(xdut.clk_t10) v(xdut.clk_t11) v(xdut.clk_t12) v(xdut.clk_t13)
save v(xdut.clk_t14) v(xdut.clk_t15) v(xdut.clk_b3) v(xdut.clk_b2) v(xdut.clk_b1) v(xdut.clk_b0)
save v(xdut.d_t1) v(xdut.d_t2) v(xdut.d_t3) v(xdut.d_t4) v(xdut.d_t5) v(xdut.d_t6) v(xdut.d_t7) v(xdut.d_t8)
save v(xdut.d_t9) v(xdut.d_t10) v(xdut.d_t11) v(xdut.d_t12) v(xdut.d_t13) v(xdut.d_t14) v(xdut.d_t15)
save v(xdut.d_b3) v(xdut.d_b2) v(xdut.d_b1) v(xdut.d_b0)
save v(xdut.xcell_t1.gp) v(xdut.xcell_t2.gp) v(xdut.xcell_t3.gp) v(xdut.xcell_t4.gp) v(xdut.xcell_t5.gp)
save v(xdut.xcell_t6.gp) v(xdut.xcell_t7.gp) v(xdut.xcell_t8.gp) v(xdut.xcell_t9.gp) v(xdut.xcell_t10.gp)
save v(xdut.xcell_t11.gp) v(xdut.xcell_t12.gp) v(xdut.xcell_t13.gp) v(xdut.xcell_t14.gp) v(xdut.xcell_t15.gp)
save v(xdut.xcell_b3.gp) v(xdut.xcell_b2.gp) v(xdut.xcell_b1.gp) v(xdut.xcell_b0.gp)
save v(xdut.xcell_t1.gn) v(xdut.xcell_t2.gn) v(xdut.xcell_t3.gn) v(xdut.xcell_t4.gn) v(xdut.xcell_t5.gn)
save v(xdut.xcell_t6.gn) v(xdut.xcell_t7.gn) v(xdut.xcell_t8.gn) v(xdut.xcell_t9.gn) v(xdut.xcell_t10.gn)
save v(xdut.xcell_t11.gn) v(xdut.xcell_t12.gn) v(xdut.xcell_t13.gn) v(xdut.xcell_t14.gn) v(xdut.xcell_t15.gn)
save v(xdut.xcell_b3.gn) v(xdut.xcell_b2.gn) v(xdut.xcell_b1.gn) v(xdut.xcell_b0.gn)
* thin-oxide nodes: clock buffers and spine, the decoder's line buffers, every latch and driver node
save v(vdd) v(xdut.clk_input) v(xdut.clk_delay) v(xdut.clk_feed)
save v(xdut.clk_middle) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
save v(t14) v(t15) v(b3) v(b2) v(b1) v(b0) v(xdut.xcell_t1.xlatch.clkb) v(xdut.xcell_t2.xlatch.clkb)
save v(xdut.xcell_t3.xlatch.clkb) v(xdut.xcell_t4.xlatch.clkb) v(xdut.xcell_t5.xlatch.clkb)
save v(xdut.xcell_t6.xlatch.clkb) v(xdut.xcell_t7.xlatch.clkb) v(xdut.xcell_t8.xlatch.clkb)
save v(xdut.xcell_t9.xlatch.clkb) v(xdut.xcell_t10.xlatch.clkb) v(xdut.xcell_t11.xlatch.clkb)
save v(xdut.xcell_t12.xlatch.clkb) v(xdut.xcell_t13.xlatch.clkb) v(xdut.xcell_t14.xlatch.clkb)
save v(xdut.xcell_t15.xlatch.clkb) v(xdut.xcell_b3.xlatch.clkb) v(xdut.xcell_b2.xlatch.clkb)
save v(xdut.xcell_b1.xlatch.clkb) v(xdut.xcell_b0.xlatch.clkb) v(xdut.xcell_t1.xlatch.line_n)
save v(xdut.xcell_t2.xlatch.line_n) v(xdut.xcell_t3.xlatch.line_n) v(xdut.xcell_t4.xlatch.line_n)
save v(xdut.xcell_t5.xlatch.line_n) v(xdut.xcell_t6.xlatch.line_n) v(xdut.xcell_t7.xlatch.line_n)
save v(xdut.xcell_t8.xlatch.line_n) v(xdut.xcell_t9.xlatch.line_n) v(xdut.xcell_t10.xlatch.line_n)
save v(xdut.xcell_t11.xlatch.line_n) v(xdut.xcell_t12.xlatch.line_n) v(xdut.xcell_t13.xlatch.line_n)
save v(xdut.xcell_t14.xlatch.line_n) v(xdut.xcell_t15.xlatch.line_n) v(xdut.xcell_b3.xlatch.line_n)
save v(xdut.xcell_b2.xlatch.line_n) v(xdut.xcell_b1.xlatch.line_n) v(xdut.xcell_b0.xlatch.line_n)
save v(xdut.xcell_t1.xlatch.line_p) v(xdut.xcell_t2.xlatch.line_p) v(xdut.xcell_t3.xlatch.line_p)
save v(xdut.xcell_t4.xlatch.line_p) v(xdut.xcell_t5.xlatch.line_p) v(xdut.xcell_t6.xlatch.line_p)
save v(xdut.xcell_t7.xlatch.line_p) v(xdut.xcell_t8.xlatch.line_p) v(xdut.xcell_t9.xlatch.line_p)
save v(xdut.xcell_t10.xlatch.line_p) v(xdut.xcell_t11.xlatch.line_p) v(xdut.xcell_t12.xlatch.line_p)
save v(xdut.xcell_t13.xlatch.line_p) v(xdut.xcell_t14.xlatch.line_p) v(xdut.xcell_t15.xlatch.line_p)
save v(xdut.xcell_b3.xlatch.line_p) v(xdut.xcell_b2.xlatch.line_p) v(xdut.xcell_b1.xlatch.line_p)
save v(xdut.xcell_b0.xlatch.line_p) v(xdut.xcell_t1.xlatch.db) v(xdut.xcell_t2.xlatch.db)
save v(xdut.xcell_t3.xlatch.db) v(xdut.xcell_t4.xlatch.db) v(xdut.xcell_t5.xlatch.db)
save v(xdut.xcell_t6.xlatch.db) v(xdut.xcell_t7.xlatch.db) v(xdut.xcell_t8.xlatch.db)
save v(xdut.xcell_t9.xlatch.db) v(xdut.xcell_t10.xlatch.db) v(xdut.xcell_t11.xlatch.db)
save v(xdut.xcell_t12.xlatch.db) v(xdut.xcell_t13.xlatch.db) v(xdut.xcell_t14.xlatch.db)
save v(xdut.xcell_t15.xlatch.db) v(xdut.xcell_b3.xlatch.db) v(xdut.xcell_b2.xlatch.db)
save v(xdut.xcell_b1.xlatch.db) v(xdut.xcell_b0.xlatch.db) v(xdut.xcell_t1.xlatch.dd)
save v(xdut.xcell_t2.xlatch.dd) v(xdut.xcell_t3.xlatch.dd) v(xdut.xcell_t4.xlatch.dd)
save v(xdut.xcell_t5.xlatch.dd) v(xdut.xcell_t6.xlatch.dd) v(xdut.xcell_t7.xlatch.dd)
save v(xdut.xcell_t8.xlatch.dd) v(xdut.xcell_t9.xlatch.dd) v(xdut.xcell_t10.xlatch.dd)
save v(xdut.xcell_t11.xlatch.dd) v(xdut.xcell_t12.xlatch.dd) v(xdut.xcell_t13.xlatch.dd)
save v(xdut.xcell_t14.xlatch.dd) v(xdut.xcell_t15.xlatch.dd) v(xdut.xcell_b3.xlatch.dd)
save v(xdut.xcell_b2.xlatch.dd) v(xdut.xcell_b1.xlatch.dd) v(xdut.xcell_b0.xlatch.dd)
save v(xdut.xcell_t1.xlatch.sample_t) v(xdut.xcell_t2.xlatch.sample_t) v(xdut.xcell_t3.xlatch.sample_t)
save v(xdut.xcell_t4.xlatch.sample_t) v(xdut.xcell_t5.xlatch.sample_t) v(xdut.xcell_t6.xlatch.sample_t)
save v(xdut.xcell_t7.xlatch.sample_t) v(xdut.xcell_t8.xlatch.sample_t) v(xdut.xcell_t9.xlatch.sample_t)
save v(xdut.xcell_t10.xlatch.sample_t) v(xdut.xcell_t11.xlatch.sample_t) v(xdut.xcell_t12.xlatch.sample_t)
save v(xdut.xcell_t13.xlatch.sample_t) v(xdut.xcell_t14.xlatch.sample_t) v(xdut.xcell_t15.xlatch.sample_t)
save v(xdut.xcell_b3.xlatch.sample_t) v(xdut.xcell_b2.xlatch.sample_t) v(xdut.xcell_b1.xlatch.sample_t)
save v(xdut.xcell_b0.xlatch.sample_t) v(xdut.xcell_t1.xlatch.sample_c) v(xdut.xcell_t2.xlatch.sample_c)
save v(xdut.xcell_t3.xlatch.sample_c) v(xdut.xcell_t4.xlatch.sample_c) v(xdut.xcell_t5.xlatch.sample_c)
save v(xdut.xcell_t6.xlatch.sample_c) v(xdut.xcell_t7.xlatch.sample_c) v(xdut.xcell_t8.xlatch.sample_c)
save v(xdut.xcell_t9.xlatch.sample_c) v(xdut.xcell_t10.xlatch.sample_c) v(xdut.xcell_t11.xlatch.sample_c)
save v(xdut.xcell_t12.xlatch.sample_c) v(xdut.xcell_t13.xlatch.sample_c) v(xdut.xcell_t14.xlatch.sample_c)
save v(xdut.xcell_t15.xlatch.sample_c) v(xdut.xcell_b3.xlatch.sample_c) v(xdut.xcell_b2.xlatch.sample_c)
save v(xdut.xcell_b1.xlatch.sample_c) v(xdut.xcell_b0.xlatch.sample_c) v(xdut.xcell_t1.q) v(xdut.xcell_t2.q)
save v(xdut.xcell_t3.q) v(xdut.xcell_t4.q) v(xdut.xcell_t5.q) v(xdut.xcell_t6.q) v(xdut.xcell_t7.q)
save v(xdut.xcell_t8.q) v(xdut.xcell_t9.q) v(xdut.xcell_t10.q) v(xdut.xcell_t11.q) v(xdut.xcell_t12.q)
save v(xdut.xcell_t13.q) v(xdut.xcell_t14.q) v(xdut.xcell_t15.q) v(xdut.xcell_b3.q) v(xdut.xcell_b2.q)
save v(xdut.xcell_b1.q) v(xdut.xcell_b0.q) v(xdut.xcell_t1.qb) v(xdut.xcell_t2.qb) v(xdut.xcell_t3.qb)
save v(xdut.xcell_t4.qb) v(xdut.xcell_t5.qb) v(xdut.xcell_t6.qb) v(xdut.xcell_t7.qb) v(xdut.xcell_t8.qb)
save v(xdut.xcell_t9.qb) v(xdut.xcell_t10.qb) v(xdut.xcell_t11.qb) v(xdut.xcell_t12.qb) v(xdut.xcell_t13.qb)
save v(xdut.xcell_t14.qb) v(xdut.xcell_t15.qb) v(xdut.xcell_b3.qb) v(xdut.xcell_b2.qb) v(xdut.xcell_b1.qb)
save v(xdut.xcell_b0.qb) v(xdut.xcell_t1.xdriver.drive_p) v(xdut.xcell_t2.xdriver.drive_p)
save v(xdut.xcell_t3.xdriver.drive_p) v(xdut.xcell_t4.xdriver.drive_p) v(xdut.xcell_t5.xdriver.drive_p)
save v(xdut.xcell_t6.xdriver.drive_p) v(xdut.xcell_t7.xdriver.drive_p) v(xdut.xcell_t8.xdriver.drive_p)
save v(xdut.xcell_t9.xdriver.drive_p) v(xdut.xcell_t10.xdriver.drive_p) v(xdut.xcell_t11.xdriver.drive_p)
save v(xdut.xcell_t12.xdriver.drive_p) v(xdut.xcell_t13.xdriver.drive_p) v(xdut.xcell_t14.xdriver.drive_p)
save v(xdut.xcell_t15.xdriver.drive_p) v(xdut.xcell_b3.xdriver.drive_p) v(xdut.xcell_b2.xdriver.drive_p)
save v(xdut.xcell_b1.xdriver.drive_p) v(xdut.xcell_b0.xdriver.drive_p) v(xdut.xcell_t1.xdriver.drive_n)
save v(xdut.xcell_t2.xdriver.drive_n) v(xdut.xcell_t3.xdriver.drive_n) v(xdut.xcell_t4.xdriver.drive_n)
save v(xdut.xcell_t5.xdriver.drive_n) v(xdut.xcell_t6.xdriver.drive_n) v(xdut.xcell_t7.xdriver.drive_n)
save v(xdut.xcell_t8.xdriver.drive_n) v(xdut.xcell_t9.xdriver.drive_n) v(xdut.xcell_t10.xdriver.drive_n)
save v(xdut.xcell_t11.xdriver.drive_n) v(xdut.xcell_t12.xdriver.drive_n) v(xdut.xcell_t13.xdriver.drive_n)
save v(xdut.xcell_t14.xdriver.drive_n) v(xdut.xcell_t15.xdriver.drive_n) v(xdut.xcell_b3.xdriver.drive_n)
save v(xdut.xcell_b2.xdriver.drive_n) v(xdut.xcell_b1.xdriver.drive_n) v(xdut.xcell_b0.xdriver.drive_n)
tran 10p 33n 0 20p
set wr_singlescale
set wr_vecnames
wrdata timing.dat v(clk) v(xdut.vhi) v(xdut.vclamp_lo) v(outp) v(outn) v(xdut.clk_t1) v(xdut.clk_t2)
+ v(xdut.clk_t3) v(xdut.clk_t4) v(xdut.clk_t5) v(xdut.clk_t6) v(xdut.clk_t7) v(xdut.clk_t8) v(xdut.clk_t9)
+ v(xdut.clk_t10) v(xdut.clk_t11) v(xdut.clk_t12) v(xdut.clk_t13) v(xdut.clk_t14) v(xdut.clk_t15)
+ v(xdut.clk_b3) v(xdut.clk_b2) v(xdut.clk_b1) v(xdut.clk_b0) v(xdut.d_t1) v(xdut.d_t2) v(xdut.d_t3)
+ v(xdut.d_t4) v(xdut.d_t5) v(xdut.d_t6) v(xdut.d_t7) v(xdut.d_t8) v(xdut.d_t9) v(xdut.d_t10) v(xdut.d_t11)
+ v(xdut.d_t12) v(xdut.d_t13) v(xdut.d_t14) v(xdut.d_t15) v(xdut.d_b3) v(xdut.d_b2) v(xdut.d_b1) v(xdut.d_b0)
+ v(xdut.xcell_t1.gp) v(xdut.xcell_t2.gp) v(xdut.xcell_t3.gp) v(xdut.xcell_t4.gp) v(xdut.xcell_t5.gp)
+ v(xdut.xcell_t6.gp) v(xdut.xcell_t7.gp) v(xdut.xcell_t8.gp) v(xdut.xcell_t9.gp) v(xdut.xcell_t10.gp)
+ v(xdut.xcell_t11.gp) v(xdut.xcell_t12.gp) v(xdut.xcell_t13.gp) v(xdut.xcell_t14.gp) v(xdut.xcell_t15.gp)
+ v(xdut.xcell_b3.gp) v(xdut.xcell_b2.gp) v(xdut.xcell_b1.gp) v(xdut.xcell_b0.gp) v(xdut.xcell_t1.gn)
+ v(xdut.xcell_t2.gn) v(xdut.xcell_t3.gn) v(xdut.xcell_t4.gn) v(xdut.xcell_t5.gn) v(xdut.xcell_t6.gn)
+ v(xdut.xcell_t7.gn) v(xdut.xcell_t8.gn) v(xdut.xcell_t9.gn) v(xdut.xcell_t10.gn) v(xdut.xcell_t11.gn)
+ v(xdut.xcell_t12.gn) v(xdut.xcell_t13.gn) v(xdut.xcell_t14.gn) v(xdut.xcell_t15.gn) v(xdut.xcell_b3.gn)
+ v(xdut.xcell_b2.gn) v(xdut.xcell_b1.gn) v(xdut.xcell_b0.gn)
wrdata oxide.dat v(vdd) v(xdut.clk_input) v(xdut.clk_delay)
+ v(xdut.clk_feed) v(xdut.clk_middle) v(xdut.clk_t1) v(xdut.clk_t2) v(xdut.clk_t3) v(xdut.clk_t4)
+ v(xdut.clk_t5) v(xdut.clk_t6) v(xdut.clk_t7) v(xdut.clk_t8) v(xdut.clk_t9) v(xdut.clk_t10) v(xdut.clk_t11)
+ v(xdut.clk_t12) v(xdut.clk_t13) v(xdut.clk_t14) v(xdut.clk_t15) v(xdut.clk_b3) v(xdut.clk_b2) v(xdut.clk_b1)
+ v(xdut.clk_b0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(b3) v(b2) v(b1) v(b0) v(xdut.d_t1) v(xdut.d_t2) v(xdut.d_t3) v(xdut.d_t4) v(xdut.d_t5) v(xdut.d_t6)
+ v(xdut.d_t7) v(xdut.d_t8) v(xdut.d_t9) v(xdut.d_t10) v(xdut.d_t11) v(xdut.d_t12) v(xdut.d_t13) v(xdut.d_t14)
+ v(xdut.d_t15) v(xdut.d_b3) v(xdut.d_b2) v(xdut.d_b1) v(xdut.d_b0) v(xdut.xcell_t1.xlatch.clkb)
+ v(xdut.xcell_t2.xlatch.clkb) v(xdut.xcell_t3.xlatch.clkb) v(xdut.xcell_t4.xlatch.clkb)
+ v(xdut.xcell_t5.xlatch.clkb) v(xdut.xcell_t6.xlatch.clkb) v(xdut.xcell_t7.xlatch.clkb)
+ v(xdut.xcell_t8.xlatch.clkb) v(xdut.xcell_t9.xlatch.clkb) v(xdut.xcell_t10.xlatch.clkb)
+ v(xdut.xcell_t11.xlatch.clkb) v(xdut.xcell_t12.xlatch.clkb) v(xdut.xcell_t13.xlatch.clkb)
+ v(xdut.xcell_t14.xlatch.clkb) v(xdut.xcell_t15.xlatch.clkb) v(xdut.xcell_b3.xlatch.clkb)
+ v(xdut.xcell_b2.xlatch.clkb) v(xdut.xcell_b1.xlatch.clkb) v(xdut.xcell_b0.xlatch.clkb)
+ v(xdut.xcell_t1.xlatch.line_n) v(xdut.xcell_t2.xlatch.line_n) v(xdut.xcell_t3.xlatch.line_n)
+ v(xdut.xcell_t4.xlatch.line_n) v(xdut.xcell_t5.xlatch.line_n) v(xdut.xcell_t6.xlatch.line_n)
+ v(xdut.xcell_t7.xlatch.line_n) v(xdut.xcell_t8.xlatch.line_n) v(xdut.xcell_t9.xlatch.line_n)
+ v(xdut.xcell_t10.xlatch.line_n) v(xdut.xcell_t11.xlatch.line_n) v(xdut.xcell_t12.xlatch.line_n)
+ v(xdut.xcell_t13.xlatch.line_n) v(xdut.xcell_t14.xlatch.line_n) v(xdut.xcell_t15.xlatch.line_n)
+ v(xdut.xcell_b3.xlatch.line_n) v(xdut.xcell_b2.xlatch.line_n) v(xdut.xcell_b1.xlatch.line_n)
+ v(xdut.xcell_b0.xlatch.line_n) v(xdut.xcell_t1.xlatch.line_p) v(xdut.xcell_t2.xlatch.line_p)
+ v(xdut.xcell_t3.xlatch.line_p) v(xdut.xcell_t4.xlatch.line_p) v(xdut.xcell_t5.xlatch.line_p)
+ v(xdut.xcell_t6.xlatch.line_p) v(xdut.xcell_t7.xlatch.line_p) v(xdut.xcell_t8.xlatch.line_p)
+ v(xdut.xcell_t9.xlatch.line_p) v(xdut.xcell_t10.xlatch.line_p) v(xdut.xcell_t11.xlatch.line_p)
+ v(xdut.xcell_t12.xlatch.line_p) v(xdut.xcell_t13.xlatch.line_p) v(xdut.xcell_t14.xlatch.line_p)
+ v(xdut.xcell_t15.xlatch.line_p) v(xdut.xcell_b3.xlatch.line_p) v(xdut.xcell_b2.xlatch.line_p)
+ v(xdut.xcell_b1.xlatch.line_p) v(xdut.xcell_b0.xlatch.line_p) v(xdut.xcell_t1.xlatch.db)
+ v(xdut.xcell_t2.xlatch.db) v(xdut.xcell_t3.xlatch.db) v(xdut.xcell_t4.xlatch.db) v(xdut.xcell_t5.xlatch.db)
+ v(xdut.xcell_t6.xlatch.db) v(xdut.xcell_t7.xlatch.db) v(xdut.xcell_t8.xlatch.db) v(xdut.xcell_t9.xlatch.db)
+ v(xdut.xcell_t10.xlatch.db) v(xdut.xcell_t11.xlatch.db) v(xdut.xcell_t12.xlatch.db)
+ v(xdut.xcell_t13.xlatch.db) v(xdut.xcell_t14.xlatch.db) v(xdut.xcell_t15.xlatch.db)
+ v(xdut.xcell_b3.xlatch.db) v(xdut.xcell_b2.xlatch.db) v(xdut.xcell_b1.xlatch.db) v(xdut.xcell_b0.xlatch.db)
+ v(xdut.xcell_t1.xlatch.dd) v(xdut.xcell_t2.xlatch.dd) v(xdut.xcell_t3.xlatch.dd) v(xdut.xcell_t4.xlatch.dd)
+ v(xdut.xcell_t5.xlatch.dd) v(xdut.xcell_t6.xlatch.dd) v(xdut.xcell_t7.xlatch.dd) v(xdut.xcell_t8.xlatch.dd)
+ v(xdut.xcell_t9.xlatch.dd) v(xdut.xcell_t10.xlatch.dd) v(xdut.xcell_t11.xlatch.dd)
+ v(xdut.xcell_t12.xlatch.dd) v(xdut.xcell_t13.xlatch.dd) v(xdut.xcell_t14.xlatch.dd)
+ v(xdut.xcell_t15.xlatch.dd) v(xdut.xcell_b3.xlatch.dd) v(xdut.xcell_b2.xlatch.dd) v(xdut.xcell_b1.xlatch.dd)
+ v(xdut.xcell_b0.xlatch.dd) v(xdut.xcell_t1.xlatch.sample_t) v(xdut.xcell_t2.xlatch.sample_t)
+ v(xdut.xcell_t3.xlatch.sample_t) v(xdut.xcell_t4.xlatch.sample_t) v(xdut.xcell_t5.xlatch.sample_t)
+ v(xdut.xcell_t6.xlatch.sample_t) v(xdut.xcell_t7.xlatch.sample_t) v(xdut.xcell_t8.xlatch.sample_t)
+ v(xdut.xcell_t9.xlatch.sample_t) v(xdut.xcell_t10.xlatch.sample_t) v(xdut.xcell_t11.xlatch.sample_t)
+ v(xdut.xcell_t12.xlatch.sample_t) v(xdut.xcell_t13.xlatch.sample_t) v(xdut.xcell_t14.xlatch.sample_t)
+ v(xdut.xcell_t15.xlatch.sample_t) v(xdut.xcell_b3.xlatch.sample_t) v(xdut.xcell_b2.xlatch.sample_t)
+ v(xdut.xcell_b1.xlatch.sample_t) v(xdut.xcell_b0.xlatch.sample_t) v(xdut.xcell_t1.xlatch.sample_c)
+ v(xdut.xcell_t2.xlatch.sample_c) v(xdut.xcell_t3.xlatch.sample_c) v(xdut.xcell_t4.xlatch.sample_c)
+ v(xdut.xcell_t5.xlatch.sample_c) v(xdut.xcell_t6.xlatch.sample_c) v(xdut.xcell_t7.xlatch.sample_c)
+ v(xdut.xcell_t8.xlatch.sample_c) v(xdut.xcell_t9.xlatch.sample_c) v(xdut.xcell_t10.xlatch.sample_c)
+ v(xdut.xcell_t11.xlatch.sample_c) v(xdut.xcell_t12.xlatch.sample_c) v(xdut.xcell_t13.xlatch.sample_c)
+ v(xdut.xcell_t14.xlatch.sample_c) v(xdut.xcell_t15.xlatch.sample_c) v(xdut.xcell_b3.xlatch.sample_c)
+ v(xdut.xcell_b2.xlatch.sample_c) v(xdut.xcell_b1.xlatch.sample_c) v(xdut.xcell_b0.xlatch.sample_c)
+ v(xdut.xcell_t1.q) v(xdut.xcell_t2.q) v(xdut.xcell_t3.q) v(xdut.xcell_t4.q) v(xdut.xcell_t5.q)
+ v(xdut.xcell_t6.q) v(xdut.xcell_t7.q) v(xdut.xcell_t8.q) v(xdut.xcell_t9.q) v(xdut.xcell_t10.q)
+ v(xdut.xcell_t11.q) v(xdut.xcell_t12.q) v(xdut.xcell_t13.q) v(xdut.xcell_t14.q) v(xdut.xcell_t15.q)
+ v(xdut.xcell_b3.q) v(xdut.xcell_b2.q) v(xdut.xcell_b1.q) v(xdut.xcell_b0.q) v(xdut.xcell_t1.qb)
+ v(xdut.xcell_t2.qb) v(xdut.xcell_t3.qb) v(xdut.xcell_t4.qb) v(xdut.xcell_t5.qb) v(xdut.xcell_t6.qb)
+ v(xdut.xcell_t7.qb) v(xdut.xcell_t8.qb) v(xdut.xcell_t9.qb) v(xdut.xcell_t10.qb) v(xdut.xcell_t11.qb)
+ v(xdut.xcell_t12.qb) v(xdut.xcell_t13.qb) v(xdut.xcell_t14.qb) v(xdut.xcell_t15.qb) v(xdut.xcell_b3.qb)
+ v(xdut.xcell_b2.qb) v(xdut.xcell_b1.qb) v(xdut.xcell_b0.qb) v(xdut.xcell_t1.xdriver.drive_p)
+ v(xdut.xcell_t2.xdriver.drive_p) v(xdut.xcell_t3.xdriver.drive_p) v(xdut.xcell_t4.xdriver.drive_p)
+ v(xdut.xcell_t5.xdriver.drive_p) v(xdut.xcell_t6.xdriver.drive_p) v(xdut.xcell_t7.xdriver.drive_p)
+ v(xdut.xcell_t8.xdriver.drive_p) v(xdut.xcell_t9.xdriver.drive_p) v(xdut.xcell_t10.xdriver.drive_p)
+ v(xdut.xcell_t11.xdriver.drive_p) v(xdut.xcell_t12.xdriver.drive_p) v(xdut.xcell_t13.xdriver.drive_p)
+ v(xdut.xcell_t14.xdriver.drive_p) v(xdut.xcell_t15.xdriver.drive_p) v(xdut.xcell_b3.xdriver.drive_p)
+ v(xdut.xcell_b2.xdriver.drive_p) v(xdut.xcell_b1.xdriver.drive_p) v(xdut.xcell_b0.xdriver.drive_p)
+ v(xdut.xcell_t1.xdriver.drive_n) v(xdut.xcell_t2.xdriver.drive_n) v(xdut.xcell_t3.xdriver.drive_n)
+ v(xdut.xcell_t4.xdriver.drive_n) v(xdut.xcell_t5.xdriver.drive_n) v(xdut.xcell_t6.xdriver.drive_n)
+ v(xdut.xcell_t7.xdriver.drive_n) v(xdut.xcell_t8.xdriver.drive_n) v(xdut.xcell_t9.xdriver.drive_n)
+ v(xdut.xcell_t10.xdriver.drive_n) v(xdut.xcell_t11.xdriver.drive_n) v(xdut.xcell_t12.xdriver.drive_n)
+ v(xdut.xcell_t13.xdriver.drive_n) v(xdut.xcell_t14.xdriver.drive_n) v(xdut.xcell_t15.xdriver.drive_n)
+ v(xdut.xcell_b3.xdriver.drive_n) v(xdut.xcell_b2.xdriver.drive_n) v(xdut.xcell_b1.xdriver.drive_n)
+ v(xdut.xcell_b0.xdriver.drive_n)
.endc
