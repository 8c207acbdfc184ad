* linearity: static transfer over the 256 codes, latches held open

.param vdd=1.8 vddio=3.3 iref=50u
.param slot=20n edge=100p
.csparam slot={slot}

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp

* clock held low, so every latch is transparent
vclk clk 0 0

* code n from n*slot, read at (n + 1)*slot where the next edge starts, so every reading falls on a time point
vline_t1 line_t1 0 pwl(0 0 {16*slot} 0 {16*slot + edge} {vdd})
vline_t2 line_t2 0 pwl(0 0 {32*slot} 0 {32*slot + edge} {vdd})
vline_t3 line_t3 0 pwl(0 0 {48*slot} 0 {48*slot + edge} {vdd})
vline_t4 line_t4 0 pwl(0 0 {64*slot} 0 {64*slot + edge} {vdd})
vline_t5 line_t5 0 pwl(0 0 {80*slot} 0 {80*slot + edge} {vdd})
vline_t6 line_t6 0 pwl(0 0 {96*slot} 0 {96*slot + edge} {vdd})
vline_t7 line_t7 0 pwl(0 0 {112*slot} 0 {112*slot + edge} {vdd})
vline_t8 line_t8 0 pwl(0 0 {128*slot} 0 {128*slot + edge} {vdd})
vline_t9 line_t9 0 pwl(0 0 {144*slot} 0 {144*slot + edge} {vdd})
vline_t10 line_t10 0 pwl(0 0 {160*slot} 0 {160*slot + edge} {vdd})
vline_t11 line_t11 0 pwl(0 0 {176*slot} 0 {176*slot + edge} {vdd})
vline_t12 line_t12 0 pwl(0 0 {192*slot} 0 {192*slot + edge} {vdd})
vline_t13 line_t13 0 pwl(0 0 {208*slot} 0 {208*slot + edge} {vdd})
vline_t14 line_t14 0 pwl(0 0 {224*slot} 0 {224*slot + edge} {vdd})
vline_t15 line_t15 0 pwl(0 0 {240*slot} 0 {240*slot + edge} {vdd})
vline_b3 line_b3 0 pulse(0 {vdd} {8*slot} {edge} {edge} {8*slot - edge} {16*slot})
vline_b2 line_b2 0 pulse(0 {vdd} {4*slot} {edge} {edge} {4*slot - edge} {8*slot})
vline_b1 line_b1 0 pulse(0 {vdd} {2*slot} {edge} {edge} {2*slot - edge} {4*slot})
vline_b0 line_b0 0 pulse(0 {vdd} {1*slot} {edge} {edge} {1*slot - edge} {2*slot})
rline_t1 line_t1 t1 50
rline_t2 line_t2 t2 50
rline_t3 line_t3 t3 50
rline_t4 line_t4 t4 50
rline_t5 line_t5 t5 50
rline_t6 line_t6 t6 50
rline_t7 line_t7 t7 50
rline_t8 line_t8 t8 50
rline_t9 line_t9 t9 50
rline_t10 line_t10 t10 50
rline_t11 line_t11 t11 50
rline_t12 line_t12 t12 50
rline_t13 line_t13 t13 50
rline_t14 line_t14 t14 50
rline_t15 line_t15 t15 50
rline_b3 line_b3 b3 50
rline_b2 line_b2 b2 50
rline_b1 line_b1 b1 50
rline_b0 line_b0 b0 50

* the macro
xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0
+ outp outn vdd vddio 0 dac_core

* terminations
rtermp vddio outp 50
rtermn vddio outn 50

* latch and driver states of code 0
.nodeset v(xdut.xcell_t1.q)=0 v(xdut.xcell_t1.qb)={vdd} v(xdut.xcell_t1.xlatch.db)={vdd} v(xdut.xcell_t1.xdriver.drive_p)={vdd} v(xdut.xcell_t1.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t2.q)=0 v(xdut.xcell_t2.qb)={vdd} v(xdut.xcell_t2.xlatch.db)={vdd} v(xdut.xcell_t2.xdriver.drive_p)={vdd} v(xdut.xcell_t2.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t3.q)=0 v(xdut.xcell_t3.qb)={vdd} v(xdut.xcell_t3.xlatch.db)={vdd} v(xdut.xcell_t3.xdriver.drive_p)={vdd} v(xdut.xcell_t3.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t4.q)=0 v(xdut.xcell_t4.qb)={vdd} v(xdut.xcell_t4.xlatch.db)={vdd} v(xdut.xcell_t4.xdriver.drive_p)={vdd} v(xdut.xcell_t4.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t5.q)=0 v(xdut.xcell_t5.qb)={vdd} v(xdut.xcell_t5.xlatch.db)={vdd} v(xdut.xcell_t5.xdriver.drive_p)={vdd} v(xdut.xcell_t5.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t6.q)=0 v(xdut.xcell_t6.qb)={vdd} v(xdut.xcell_t6.xlatch.db)={vdd} v(xdut.xcell_t6.xdriver.drive_p)={vdd} v(xdut.xcell_t6.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t7.q)=0 v(xdut.xcell_t7.qb)={vdd} v(xdut.xcell_t7.xlatch.db)={vdd} v(xdut.xcell_t7.xdriver.drive_p)={vdd} v(xdut.xcell_t7.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t8.q)=0 v(xdut.xcell_t8.qb)={vdd} v(xdut.xcell_t8.xlatch.db)={vdd} v(xdut.xcell_t8.xdriver.drive_p)={vdd} v(xdut.xcell_t8.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t9.q)=0 v(xdut.xcell_t9.qb)={vdd} v(xdut.xcell_t9.xlatch.db)={vdd} v(xdut.xcell_t9.xdriver.drive_p)={vdd} v(xdut.xcell_t9.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t10.q)=0 v(xdut.xcell_t10.qb)={vdd} v(xdut.xcell_t10.xlatch.db)={vdd} v(xdut.xcell_t10.xdriver.drive_p)={vdd} v(xdut.xcell_t10.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t11.q)=0 v(xdut.xcell_t11.qb)={vdd} v(xdut.xcell_t11.xlatch.db)={vdd} v(xdut.xcell_t11.xdriver.drive_p)={vdd} v(xdut.xcell_t11.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t12.q)=0 v(xdut.xcell_t12.qb)={vdd} v(xdut.xcell_t12.xlatch.db)={vdd} v(xdut.xcell_t12.xdriver.drive_p)={vdd} v(xdut.xcell_t12.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t13.q)=0 v(xdut.xcell_t13.qb)={vdd} v(xdut.xcell_t13.xlatch.db)={vdd} v(xdut.xcell_t13.xdriver.drive_p)={vdd} v(xdut.xcell_t13.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t14.q)=0 v(xdut.xcell_t14.qb)={vdd} v(xdut.xcell_t14.xlatch.db)={vdd} v(xdut.xcell_t14.xdriver.drive_p)={vdd} v(xdut.xcell_t14.xdriver.drive_n)=0
.nodeset v(xdut.xcell_t15.q)=0 v(xdut.xcell_t15.qb)={vdd} v(xdut.xcell_t15.xlatch.db)={vdd} v(xdut.xcell_t15.xdriver.drive_p)={vdd} v(xdut.xcell_t15.xdriver.drive_n)=0
.nodeset v(xdut.xcell_b3.q)=0 v(xdut.xcell_b3.qb)={vdd} v(xdut.xcell_b3.xlatch.db)={vdd} v(xdut.xcell_b3.xdriver.drive_p)={vdd} v(xdut.xcell_b3.xdriver.drive_n)=0
.nodeset v(xdut.xcell_b2.q)=0 v(xdut.xcell_b2.qb)={vdd} v(xdut.xcell_b2.xlatch.db)={vdd} v(xdut.xcell_b2.xdriver.drive_p)={vdd} v(xdut.xcell_b2.xdriver.drive_n)=0
.nodeset v(xdut.xcell_b1.q)=0 v(xdut.xcell_b1.qb)={vdd} v(xdut.xcell_b1.xlatch.db)={vdd} v(xdut.xcell_b1.xdriver.drive_p)={vdd} v(xdut.xcell_b1.xdriver.drive_n)=0
.nodeset v(xdut.xcell_b0.q)=0 v(xdut.xcell_b0.qb)={vdd} v(xdut.xcell_b0.xlatch.db)={vdd} v(xdut.xcell_b0.xdriver.drive_p)={vdd} v(xdut.xcell_b0.xdriver.drive_n)=0

* The codes are stepped in time because a dc sweep fails at the point after every flip, where
* its predictor extrapolates the flip once more. Backward Euler steps that double freely (trtol)
* end every slot on the dc solution, and reltol holds that to 0.05 lsb at the output.
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear maxord=1 trtol=1e7 itl4=100 bypass=1 klu
.control
* operating point by newton or gmin steps from the states above, never by a transient (optran step 0)
optran 1 1 0 0 1u 0
save v(outp) v(outn)
let last = 256*slot
tran $&slot $&last $&slot $&slot
linearize v(outp) v(outn)
let code = time/slot - 1
setscale code
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(outp) v(outn)
.endc
