* function: the whole dac converting a code sequence through its decoder

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/decoder_front.sp
.include bench/decoder_timing.sp
.include bench/supplies.sp
.include bench/trim16.sp
.include bench/stimulus/function.sp

* decoder clock-to-output of the routed decoder, each line's own, picked by the corner's supply
.param tclkq={vdd < 1.7 ? tclkq_slow : vdd > 1.9 ? tclkq_fast : tclkq_typical}

* clock and reset
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clk_source clk 50
* reset held over the first two rising edges, so the first two periods show code 128
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 8.3n 0 8.4n {vdd})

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
save v(outp) v(outn)
tran 10p 126n 0 20p
set wr_singlescale
set wr_vecnames
wrdata function.dat v(outp) v(outn)
.endc
