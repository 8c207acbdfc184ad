* noise: small-signal output noise at code 255, clock held low

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp
.include bench/static_lines.sp

* the macro at code 255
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

* latch and driver states of code 255
.nodeset v(xdut.xcell_t1.q)={vdd} v(xdut.xcell_t1.qb)=0 v(xdut.xcell_t1.xlatch.db)=0 v(xdut.xcell_t1.xdriver.drive_p)=0 v(xdut.xcell_t1.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t2.q)={vdd} v(xdut.xcell_t2.qb)=0 v(xdut.xcell_t2.xlatch.db)=0 v(xdut.xcell_t2.xdriver.drive_p)=0 v(xdut.xcell_t2.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t3.q)={vdd} v(xdut.xcell_t3.qb)=0 v(xdut.xcell_t3.xlatch.db)=0 v(xdut.xcell_t3.xdriver.drive_p)=0 v(xdut.xcell_t3.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t4.q)={vdd} v(xdut.xcell_t4.qb)=0 v(xdut.xcell_t4.xlatch.db)=0 v(xdut.xcell_t4.xdriver.drive_p)=0 v(xdut.xcell_t4.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t5.q)={vdd} v(xdut.xcell_t5.qb)=0 v(xdut.xcell_t5.xlatch.db)=0 v(xdut.xcell_t5.xdriver.drive_p)=0 v(xdut.xcell_t5.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t6.q)={vdd} v(xdut.xcell_t6.qb)=0 v(xdut.xcell_t6.xlatch.db)=0 v(xdut.xcell_t6.xdriver.drive_p)=0 v(xdut.xcell_t6.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t7.q)={vdd} v(xdut.xcell_t7.qb)=0 v(xdut.xcell_t7.xlatch.db)=0 v(xdut.xcell_t7.xdriver.drive_p)=0 v(xdut.xcell_t7.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t8.q)={vdd} v(xdut.xcell_t8.qb)=0 v(xdut.xcell_t8.xlatch.db)=0 v(xdut.xcell_t8.xdriver.drive_p)=0 v(xdut.xcell_t8.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t9.q)={vdd} v(xdut.xcell_t9.qb)=0 v(xdut.xcell_t9.xlatch.db)=0 v(xdut.xcell_t9.xdriver.drive_p)=0 v(xdut.xcell_t9.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t10.q)={vdd} v(xdut.xcell_t10.qb)=0 v(xdut.xcell_t10.xlatch.db)=0 v(xdut.xcell_t10.xdriver.drive_p)=0 v(xdut.xcell_t10.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t11.q)={vdd} v(xdut.xcell_t11.qb)=0 v(xdut.xcell_t11.xlatch.db)=0 v(xdut.xcell_t11.xdriver.drive_p)=0 v(xdut.xcell_t11.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t12.q)={vdd} v(xdut.xcell_t12.qb)=0 v(xdut.xcell_t12.xlatch.db)=0 v(xdut.xcell_t12.xdriver.drive_p)=0 v(xdut.xcell_t12.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t13.q)={vdd} v(xdut.xcell_t13.qb)=0 v(xdut.xcell_t13.xlatch.db)=0 v(xdut.xcell_t13.xdriver.drive_p)=0 v(xdut.xcell_t13.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t14.q)={vdd} v(xdut.xcell_t14.qb)=0 v(xdut.xcell_t14.xlatch.db)=0 v(xdut.xcell_t14.xdriver.drive_p)=0 v(xdut.xcell_t14.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_t15.q)={vdd} v(xdut.xcell_t15.qb)=0 v(xdut.xcell_t15.xlatch.db)=0 v(xdut.xcell_t15.xdriver.drive_p)=0 v(xdut.xcell_t15.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_b3.q)={vdd} v(xdut.xcell_b3.qb)=0 v(xdut.xcell_b3.xlatch.db)=0 v(xdut.xcell_b3.xdriver.drive_p)=0 v(xdut.xcell_b3.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_b2.q)={vdd} v(xdut.xcell_b2.qb)=0 v(xdut.xcell_b2.xlatch.db)=0 v(xdut.xcell_b2.xdriver.drive_p)=0 v(xdut.xcell_b2.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_b1.q)={vdd} v(xdut.xcell_b1.qb)=0 v(xdut.xcell_b1.xlatch.db)=0 v(xdut.xcell_b1.xdriver.drive_p)=0 v(xdut.xcell_b1.xdriver.drive_n)={vdd}
.nodeset v(xdut.xcell_b0.q)={vdd} v(xdut.xcell_b0.qb)=0 v(xdut.xcell_b0.xlatch.db)=0 v(xdut.xcell_b0.xdriver.drive_p)=0 v(xdut.xcell_b0.xdriver.drive_n)={vdd}

* no klu, because klu breaks .noise
.options reltol=1e-6 abstol=1e-13
.control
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
.endc
