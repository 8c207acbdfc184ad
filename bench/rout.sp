* rout: output impedance at dc, every cell steered to the output under test

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp
.include bench/static_lines.sp

* the macro
xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0
+ outp outn vdd vddio 0 dac_core

* each output either terminated or held at its full-scale level
rtermp vddio outp 50
rtermn vddio outn 50
vholdp holdp stepp {vddio - 0.2}
vholdn holdn stepn {vddio - 0.2}
vstepp stepp 0 0
vstepn stepn 0 0
rlinkp holdp outp 1e12
rlinkn holdn outn 1e12

* latch and driver states, every line high while held is 1 and low while it is 0
.param held=1
.nodeset v(xdut.xcell_t1.q)={vdd*held} v(xdut.xcell_t1.qb)={vdd*(1 - held)} v(xdut.xcell_t1.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t1.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t1.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t2.q)={vdd*held} v(xdut.xcell_t2.qb)={vdd*(1 - held)} v(xdut.xcell_t2.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t2.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t2.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t3.q)={vdd*held} v(xdut.xcell_t3.qb)={vdd*(1 - held)} v(xdut.xcell_t3.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t3.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t3.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t4.q)={vdd*held} v(xdut.xcell_t4.qb)={vdd*(1 - held)} v(xdut.xcell_t4.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t4.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t4.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t5.q)={vdd*held} v(xdut.xcell_t5.qb)={vdd*(1 - held)} v(xdut.xcell_t5.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t5.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t5.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t6.q)={vdd*held} v(xdut.xcell_t6.qb)={vdd*(1 - held)} v(xdut.xcell_t6.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t6.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t6.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t7.q)={vdd*held} v(xdut.xcell_t7.qb)={vdd*(1 - held)} v(xdut.xcell_t7.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t7.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t7.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t8.q)={vdd*held} v(xdut.xcell_t8.qb)={vdd*(1 - held)} v(xdut.xcell_t8.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t8.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t8.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t9.q)={vdd*held} v(xdut.xcell_t9.qb)={vdd*(1 - held)} v(xdut.xcell_t9.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t9.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t9.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t10.q)={vdd*held} v(xdut.xcell_t10.qb)={vdd*(1 - held)} v(xdut.xcell_t10.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t10.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t10.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t11.q)={vdd*held} v(xdut.xcell_t11.qb)={vdd*(1 - held)} v(xdut.xcell_t11.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t11.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t11.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t12.q)={vdd*held} v(xdut.xcell_t12.qb)={vdd*(1 - held)} v(xdut.xcell_t12.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t12.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t12.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t13.q)={vdd*held} v(xdut.xcell_t13.qb)={vdd*(1 - held)} v(xdut.xcell_t13.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t13.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t13.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t14.q)={vdd*held} v(xdut.xcell_t14.qb)={vdd*(1 - held)} v(xdut.xcell_t14.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t14.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t14.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_t15.q)={vdd*held} v(xdut.xcell_t15.qb)={vdd*(1 - held)} v(xdut.xcell_t15.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_t15.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_t15.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_b3.q)={vdd*held} v(xdut.xcell_b3.qb)={vdd*(1 - held)} v(xdut.xcell_b3.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_b3.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_b3.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_b2.q)={vdd*held} v(xdut.xcell_b2.qb)={vdd*(1 - held)} v(xdut.xcell_b2.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_b2.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_b2.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_b1.q)={vdd*held} v(xdut.xcell_b1.qb)={vdd*(1 - held)} v(xdut.xcell_b1.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_b1.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_b1.xdriver.drive_n)={vdd*held}
.nodeset v(xdut.xcell_b0.q)={vdd*held} v(xdut.xcell_b0.qb)={vdd*(1 - held)} v(xdut.xcell_b0.xlatch.db)={vdd*(1 - held)} v(xdut.xcell_b0.xdriver.drive_p)={vdd*(1 - held)} v(xdut.xcell_b0.xdriver.drive_n)={vdd*held}

.options reltol=1e-7 abstol=1e-14 vntol=1e-9
.control
* operating points by newton or gmin steps from the states above, never by a transient (optran step 0)
optran 1 1 0 0 1u 0

* outp held, code 255
alter rtermp = 1e12
alter rlinkp = 1e-3
dc vstepp -0.05 0.05 0.1
let rout_outp_kohm = 0.1/abs(i(vholdp)[1] - i(vholdp)[0])/1e3
print rout_outp_kohm
set outp_plot = $curplot
set outp_kohm = $&rout_outp_kohm

* outn held, code 0
alterparam held=0
reset
optran 1 1 0 0 1u 0
alter vlines = 0
alter rtermn = 1e12
alter rlinkn = 1e-3
dc vstepn -0.05 0.05 0.1
let rout_outn_kohm = 0.1/abs(i(vholdn)[1] - i(vholdn)[0])/1e3
print rout_outn_kohm

* the row's figure is the lower output, printed once: the cells are mirrored between the two
* halves, so the two figures can agree to the last digit, and two equal values under one name count as one
if $outp_kohm < rout_outn_kohm
  setplot $outp_plot
  let rout_kohm = rout_outp_kohm
else
  let rout_kohm = rout_outn_kohm
end
print rout_kohm
.endc
