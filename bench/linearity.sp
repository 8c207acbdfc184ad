* linearity: static transfer over the 256 codes, latches held open

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp

* clock held low, so every latch is transparent
vclk clk 0 0

* code decoded to the cell lines, each through 50 ohm
vcode code 0 0
bline_t1 line_t1 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 1 + 0.5)
bline_t2 line_t2 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 2 + 0.5)
bline_t3 line_t3 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 3 + 0.5)
bline_t4 line_t4 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 4 + 0.5)
bline_t5 line_t5 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 5 + 0.5)
bline_t6 line_t6 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 6 + 0.5)
bline_t7 line_t7 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 7 + 0.5)
bline_t8 line_t8 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 8 + 0.5)
bline_t9 line_t9 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 9 + 0.5)
bline_t10 line_t10 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 10 + 0.5)
bline_t11 line_t11 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 11 + 0.5)
bline_t12 line_t12 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 12 + 0.5)
bline_t13 line_t13 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 13 + 0.5)
bline_t14 line_t14 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 14 + 0.5)
bline_t15 line_t15 0 v = {vdd}*u(floor((v(code) + 0.5)/16) - 15 + 0.5)
bline_b3 line_b3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bline_b2 line_b2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bline_b1 line_b1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bline_b0 line_b0 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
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

* reltol for 0.05 lsb at the output. Every code flips a latch and a driver, which
* Newton does not follow in a dc sweep, so each point is found by gmin stepping
* (noopiter skips the Newton try that fails). That stepping sizes its steps by
* the iterations each one takes against itl2: itl2=10 shrank them until they
* failed over to true-gmin stepping, ten times slower; itl2=100 with steps of 2
* was the fastest setting measured (doc/design_notes.rst).
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 itl2=100 gminfactor=2 noopiter
.control
save v(outp) v(outn)
dc vcode 0 255 1
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(outp) v(outn)
.endc
