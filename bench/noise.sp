* noise: small-signal output noise at codes 255 and 128, clock held low

.param vdd=1.8 vddio=3.3 iref=50u
.param upper=1

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp

* clock held low, so every latch is transparent
vclk clk 0 0

* lines t1 to t8 high, the rest high for code 255 and low for code 128
vlines_high lines_high 0 {vdd}
vlines_upper lines_upper 0 {vdd*upper}
rline_t1 lines_high t1 50
rline_t2 lines_high t2 50
rline_t3 lines_high t3 50
rline_t4 lines_high t4 50
rline_t5 lines_high t5 50
rline_t6 lines_high t6 50
rline_t7 lines_high t7 50
rline_t8 lines_high t8 50
rline_t9 lines_upper t9 50
rline_t10 lines_upper t10 50
rline_t11 lines_upper t11 50
rline_t12 lines_upper t12 50
rline_t13 lines_upper t13 50
rline_t14 lines_upper t14 50
rline_t15 lines_upper t15 50
rline_b3 lines_upper b3 50
rline_b2 lines_upper b2 50
rline_b1 lines_upper b1 50
rline_b0 lines_upper b0 50

* the macro
xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0
+ outp outn vdd vddio 0 dac_core

* terminations and pad load
rtermp vddio outp 50
rtermn vddio outn 50
cloadp outp 0 2p
cloadn outn 0 2p

* input of the noise analysis, apart from the macro because only the output noise is wanted
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k noisy=0

* latch and driver states of the code
.nodeset v(xdut.xcell_t1.q)={vdd} v(xdut.xcell_t1.qb)=0 v(xdut.xcell_t1.xlatch.db)=0 v(xdut.xcell_t1.xdriver.drive_p)=0 v(xdut.xcell_t1.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t2.q)={vdd} v(xdut.xcell_t2.qb)=0 v(xdut.xcell_t2.xlatch.db)=0 v(xdut.xcell_t2.xdriver.drive_p)=0 v(xdut.xcell_t2.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t3.q)={vdd} v(xdut.xcell_t3.qb)=0 v(xdut.xcell_t3.xlatch.db)=0 v(xdut.xcell_t3.xdriver.drive_p)=0 v(xdut.xcell_t3.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t4.q)={vdd} v(xdut.xcell_t4.qb)=0 v(xdut.xcell_t4.xlatch.db)=0 v(xdut.xcell_t4.xdriver.drive_p)=0 v(xdut.xcell_t4.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t5.q)={vdd} v(xdut.xcell_t5.qb)=0 v(xdut.xcell_t5.xlatch.db)=0 v(xdut.xcell_t5.xdriver.drive_p)=0 v(xdut.xcell_t5.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t6.q)={vdd} v(xdut.xcell_t6.qb)=0 v(xdut.xcell_t6.xlatch.db)=0 v(xdut.xcell_t6.xdriver.drive_p)=0 v(xdut.xcell_t6.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t7.q)={vdd} v(xdut.xcell_t7.qb)=0 v(xdut.xcell_t7.xlatch.db)=0 v(xdut.xcell_t7.xdriver.drive_p)=0 v(xdut.xcell_t7.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t8.q)={vdd} v(xdut.xcell_t8.qb)=0 v(xdut.xcell_t8.xlatch.db)=0 v(xdut.xcell_t8.xdriver.drive_p)=0 v(xdut.xcell_t8.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t9.q)={vdd*upper} v(xdut.xcell_t9.qb)={vdd*(1 - upper)} v(xdut.xcell_t9.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_t9.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_t9.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_t10.q)={vdd*upper} v(xdut.xcell_t10.qb)={vdd*(1 - upper)} v(xdut.xcell_t10.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_t10.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_t10.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_t11.q)={vdd*upper} v(xdut.xcell_t11.qb)={vdd*(1 - upper)} v(xdut.xcell_t11.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_t11.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_t11.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_t12.q)={vdd*upper} v(xdut.xcell_t12.qb)={vdd*(1 - upper)} v(xdut.xcell_t12.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_t12.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_t12.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_t13.q)={vdd*upper} v(xdut.xcell_t13.qb)={vdd*(1 - upper)} v(xdut.xcell_t13.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_t13.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_t13.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_t14.q)={vdd*upper} v(xdut.xcell_t14.qb)={vdd*(1 - upper)} v(xdut.xcell_t14.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_t14.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_t14.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_t15.q)={vdd*upper} v(xdut.xcell_t15.qb)={vdd*(1 - upper)} v(xdut.xcell_t15.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_t15.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_t15.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_b3.q)={vdd*upper} v(xdut.xcell_b3.qb)={vdd*(1 - upper)} v(xdut.xcell_b3.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_b3.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_b3.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_b2.q)={vdd*upper} v(xdut.xcell_b2.qb)={vdd*(1 - upper)} v(xdut.xcell_b2.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_b2.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_b2.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_b1.q)={vdd*upper} v(xdut.xcell_b1.qb)={vdd*(1 - upper)} v(xdut.xcell_b1.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_b1.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_b1.xdriver.drive_n)={vdd*upper}
.nodeset v(xdut.xcell_b0.q)={vdd*upper} v(xdut.xcell_b0.qb)={vdd*(1 - upper)} v(xdut.xcell_b0.xlatch.db)={vdd*(1 - upper)} v(xdut.xcell_b0.xdriver.drive_p)={vdd*(1 - upper)} v(xdut.xcell_b0.xdriver.drive_n)={vdd*upper}

* no klu, because klu breaks .noise
.options reltol=1e-6 abstol=1e-13
.control
* code 255
optran 1 1 0 0 1u 0
op
print v(outp) v(outn)

* five decades ending at the nyquist frequency
noise v(outp, outn) vnoisein dec 20 1.25k 125meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
setplot noise2
print all > noise_parts.txt

* code 128
alterparam upper=0
reset
optran 1 1 0 0 1u 0
op
print v(outp) v(outn)
noise v(outp, outn) vnoisein dec 20 1.25k 125meg 1
setplot noise3
wrdata noise_mid.dat onoise_spectrum
setplot noise4
print all > noise_mid_parts.txt
.endc
