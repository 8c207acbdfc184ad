* powerup: each supply raised first with the reference present

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp

* vddio raised first, then both removed and vdd raised first
vvdd vdd 0 pwl(0 0 3u 0 4u {vdd} 8.5u {vdd} 9u 0 10u 0 11u {vdd} 15u {vdd})
vvddio vddio 0 pwl(0 0 1u {vddio} 6u {vddio} 7u 0 13u 0 14u {vddio} 15u {vddio})
vrefsupply refsupply 0 {vddio}
iref refsupply iref {iref}

* clock low, code 255 and trim code 16 from the core supply
vclk clk 0 0
rline_t1 vdd t1 50
rline_t2 vdd t2 50
rline_t3 vdd t3 50
rline_t4 vdd t4 50
rline_t5 vdd t5 50
rline_t6 vdd t6 50
rline_t7 vdd t7 50
rline_t8 vdd t8 50
rline_t9 vdd t9 50
rline_t10 vdd t10 50
rline_t11 vdd t11 50
rline_t12 vdd t12 50
rline_t13 vdd t13 50
rline_t14 vdd t14 50
rline_t15 vdd t15 50
rline_b3 vdd b3 50
rline_b2 vdd b2 50
rline_b1 vdd b1 50
rline_b0 vdd b0 50
rline_trim4 vdd trim4 50
rline_trim3 trim3 0 50
rline_trim2 trim2 0 50
rline_trim1 trim1 0 50
rline_trim0 trim0 0 50

* the macro
xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0
+ outp outn vdd vddio 0 dac_core

* terminations
rtermp vddio outp 50
rtermn vddio outn 50

.options reltol=1e-4 method=gear
.control
save v(vdd) v(vddio) i(vvdd) i(vvddio) v(xdut.vcasout) v(xdut.xcell_t1.xswitch.drain_p) v(xdut.xcell_t1.xswitch.drain_n) v(xdut.xcell_b0.xswitch.drain_p) v(xdut.xcell_b0.xswitch.drain_n) v(xdut.i_t1) v(xdut.vcasn) v(xdut.vhi) v(xdut.vclamp_lo) v(xdut.vbn) v(xdut.irep1) v(xdut.irep2) v(xdut.xreplica.io_cas) v(xdut.xreplica.casout_base) v(xdut.xreplica.high_replica) v(xdut.xreplica.low_ref)
tran 10n 15u 0 10n

* highest node of the thin-oxide devices, at any supply state
let thin = v(xdut.xcell_t1.xswitch.drain_p)
let thin = (thin + v(xdut.xcell_t1.xswitch.drain_n) + abs(thin - v(xdut.xcell_t1.xswitch.drain_n)))/2
let thin = (thin + v(xdut.xcell_b0.xswitch.drain_p) + abs(thin - v(xdut.xcell_b0.xswitch.drain_p)))/2
let thin = (thin + v(xdut.xcell_b0.xswitch.drain_n) + abs(thin - v(xdut.xcell_b0.xswitch.drain_n)))/2
let thin = (thin + v(xdut.i_t1) + abs(thin - v(xdut.i_t1)))/2
let thin = (thin + v(xdut.vcasn) + abs(thin - v(xdut.vcasn)))/2
let thin = (thin + v(xdut.vhi) + abs(thin - v(xdut.vhi)))/2
let thin = (thin + v(xdut.vclamp_lo) + abs(thin - v(xdut.vclamp_lo)))/2
let thin = (thin + v(xdut.vbn) + abs(thin - v(xdut.vbn)))/2
let thin = (thin + v(xdut.irep1) + abs(thin - v(xdut.irep1)))/2
let thin = (thin + v(xdut.irep2) + abs(thin - v(xdut.irep2)))/2
let thin = (thin + v(xdut.xreplica.io_cas) + abs(thin - v(xdut.xreplica.io_cas)))/2
let thin = (thin + v(xdut.xreplica.casout_base) + abs(thin - v(xdut.xreplica.casout_base)))/2
let thin = (thin + v(xdut.xreplica.high_replica) + abs(thin - v(xdut.xreplica.high_replica)))/2
let thin = (thin + v(xdut.xreplica.low_ref) + abs(thin - v(xdut.xreplica.low_ref)))/2
meas tran thin_oxide_max_v max thin

* vdd absent, then vddio absent
meas tran dead_vdd_ivddio_a avg i(vvddio) from=2u to=3u
meas tran dead_vdd_vcasout_v find v(xdut.vcasout) at=3u
meas tran dead_vdd_vhi_v find v(xdut.vhi) at=3u
meas tran dead_vddio_ivdd_a avg i(vvdd) from=12u to=13u
let dead_vdd_ivddio_ma = -1e3*dead_vdd_ivddio_a
let dead_vddio_ivdd_ma = -1e3*dead_vddio_ivdd_a
print dead_vdd_ivddio_ma
print dead_vddio_ivdd_ma
.endc
