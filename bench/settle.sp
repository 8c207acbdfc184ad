* settle: full-scale steps, code 0 to 255 and back

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/decoder_front.sp
.include bench/decoder_timing.sp
.include bench/supplies.sp
.include bench/trim16.sp
.include bench/stimulus/step.sp

* decoder clock-to-output of the routed decoder, picked by the corner's supply
.param tclkq={vdd < 1.7 ? tclkq_slow : vdd > 1.9 ? tclkq_fast : tclkq_typical}

* clock and reset
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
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
tran 10p 40n 0 20p
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(outp) v(outn)
.endc
