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

.options reltol=1e-7 abstol=1e-14 vntol=1e-9
.control
* outp held, code 255
alter rtermp = 1e12
alter rlinkp = 1e-3
dc vstepp -0.05 0.05 0.1
let rout_kohm = 0.1/abs(i(vholdp)[1] - i(vholdp)[0])/1e3
print rout_kohm

* outn held, code 0
alter vlines = 0
alter rtermp = 50
alter rlinkp = 1e12
alter rtermn = 1e12
alter rlinkn = 1e-3
dc vstepn -0.05 0.05 0.1
let rout_kohm = 0.1/abs(i(vholdn)[1] - i(vholdn)[0])/1e3
print rout_kohm
.endc
