* headroom: margin above vdsat of the stacked devices, from a transient at the operating point

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/static_lines.sp

* trim code that a part takes at this reference, process spread aside
.param trimcode={floor(100*50u/iref - 84 + 0.5)}
vtrim4 trimsource4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}
vtrim3 trimsource3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
vtrim2 trimsource2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
vtrim1 trimsource1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
vtrim0 trimsource0 0 {vdd*(floor(trimcode/1) - 2*floor(trimcode/2))}
rtrim4 trimsource4 trim4 50
rtrim3 trimsource3 trim3 50
rtrim2 trimsource2 trim2 50
rtrim1 trimsource1 trim1 50
rtrim0 trimsource0 trim0 50

* the macro at code 255, every cell on
xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0
+ outp outn vdd vddio 0 dac_core

* terminations
rtermp vddio outp 50
rtermn vddio outn 50
cloadp outp 0 2p
cloadn outn 0 2p

.options reltol=1e-4 method=gear
.control
save @m.xdut.xcell_t1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_t1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_t1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcell_t1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_t1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcell_t1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_t1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_t1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_t1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b3.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b3.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b3.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_b3.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcell_b3.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_b3.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcell_b3.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b3.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b3.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b3.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b3.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b3.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b3.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b3.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b2.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b2.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b2.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_b2.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcell_b2.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_b2.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcell_b2.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b2.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b2.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b2.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b2.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b2.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b2.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b2.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_b1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcell_b1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_b1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcell_b1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b0.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b0.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b0.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_b0.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcell_b0.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_b0.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcell_b0.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b0.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b0.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b0.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_b0.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b0.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_b0.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_b0.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xreplica.xioref.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreplica.xioref.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xreplica.xioshield.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xreplica.xioshield.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xreplica.xclampsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreplica.xclampsink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xreplica.xfollower0.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xdut.xreplica.xfollower0.msky130_fd_pr__nfet_05v0_nvt[vdsat] @m.xdut.xreplica.xsink0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreplica.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xreplica.xiocasn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xreplica.xiocasn.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xreplica.xiocasout.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xreplica.xiocasout.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xreplica.xiohigh.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xreplica.xiohigh.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xreplica.xiolow.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xreplica.xiolow.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xbias.xturn0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xturn0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xmasterfeed.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmasterfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xmasterfeedcas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmasterfeedcas.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xrep1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xrep1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xrep1cas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xrep1cas.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xrep2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xrep2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xrep2cas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xrep2cas.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xleg84.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xleg84.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xlegcas84a.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xdut.xbias.xlegcas84a.msky130_fd_pr__nfet_05v0_nvt[vdsat] @m.xdut.xbias.xbias0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xbias0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vdsat]
save v(xdut.xarray.s_t1_c4r1) v(xdut.xarray.s_t1_c11r2) v(xdut.xarray.s_t1_c4r3) v(xdut.xarray.s_t1_c11r0) v(xdut.xarray.s_b3_c7r3) v(xdut.xarray.s_b3_c8r0)
save v(xdut.xarray.s_b2_c7r1) v(xdut.xarray.s_b1_c8r2) v(xdut.xarray.s_b0_c8r2) v(xdut.i_t1) v(xdut.i_b3) v(xdut.i_b2)
save v(xdut.i_b1) v(xdut.i_b0)
tran 10p 20n 0 100p

* vds and vdsat are both positive for pfets too; margins at the end of the run, in mV
let t1_switchp_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let t1_cascodep_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_t1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let t1_cascoden_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_t1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let t1_keepp_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let t1_keepn_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let t1_keepcasp_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let t1_keepcasn_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b3_switchp_mv = 1e3*(@m.xdut.xcell_b3.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b3.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b3_cascodep_mv = 1e3*(@m.xdut.xcell_b3.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_b3.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let b3_cascoden_mv = 1e3*(@m.xdut.xcell_b3.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_b3.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let b3_keepp_mv = 1e3*(@m.xdut.xcell_b3.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b3.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b3_keepn_mv = 1e3*(@m.xdut.xcell_b3.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b3.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b3_keepcasp_mv = 1e3*(@m.xdut.xcell_b3.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b3.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b3_keepcasn_mv = 1e3*(@m.xdut.xcell_b3.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b3.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b2_switchp_mv = 1e3*(@m.xdut.xcell_b2.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b2.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b2_cascodep_mv = 1e3*(@m.xdut.xcell_b2.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_b2.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let b2_cascoden_mv = 1e3*(@m.xdut.xcell_b2.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_b2.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let b2_keepp_mv = 1e3*(@m.xdut.xcell_b2.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b2.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b2_keepn_mv = 1e3*(@m.xdut.xcell_b2.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b2.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b2_keepcasp_mv = 1e3*(@m.xdut.xcell_b2.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b2.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b2_keepcasn_mv = 1e3*(@m.xdut.xcell_b2.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b2.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b1_switchp_mv = 1e3*(@m.xdut.xcell_b1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b1_cascodep_mv = 1e3*(@m.xdut.xcell_b1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_b1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let b1_cascoden_mv = 1e3*(@m.xdut.xcell_b1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_b1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let b1_keepp_mv = 1e3*(@m.xdut.xcell_b1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b1_keepn_mv = 1e3*(@m.xdut.xcell_b1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b1_keepcasp_mv = 1e3*(@m.xdut.xcell_b1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b1_keepcasn_mv = 1e3*(@m.xdut.xcell_b1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b0_switchp_mv = 1e3*(@m.xdut.xcell_b0.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b0.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b0_cascodep_mv = 1e3*(@m.xdut.xcell_b0.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_b0.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let b0_cascoden_mv = 1e3*(@m.xdut.xcell_b0.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_b0.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let b0_keepp_mv = 1e3*(@m.xdut.xcell_b0.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b0.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b0_keepn_mv = 1e3*(@m.xdut.xcell_b0.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b0.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b0_keepcasp_mv = 1e3*(@m.xdut.xcell_b0.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b0.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let b0_keepcasn_mv = 1e3*(@m.xdut.xcell_b0.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_b0.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let replica_ioref_mv = 1e3*(@m.xdut.xreplica.xioref.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xreplica.xioref.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let replica_ioshield_mv = 1e3*(@m.xdut.xreplica.xioshield.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xreplica.xioshield.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let replica_clampsink_mv = 1e3*(@m.xdut.xreplica.xclampsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xreplica.xclampsink.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let replica_follower0_mv = 1e3*(@m.xdut.xreplica.xfollower0.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xdut.xreplica.xfollower0.msky130_fd_pr__nfet_05v0_nvt[vdsat])[length(time) - 1]
let replica_sink0_mv = 1e3*(@m.xdut.xreplica.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xreplica.xsink0.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let mirror_iocasn_mv = 1e3*(@m.xdut.xreplica.xiocasn.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xreplica.xiocasn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])[length(time) - 1]
let mirror_iocasout_mv = 1e3*(@m.xdut.xreplica.xiocasout.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xreplica.xiocasout.msky130_fd_pr__pfet_g5v0d10v5[vdsat])[length(time) - 1]
let mirror_iohigh_mv = 1e3*(@m.xdut.xreplica.xiohigh.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xreplica.xiohigh.msky130_fd_pr__pfet_g5v0d10v5[vdsat])[length(time) - 1]
let mirror_iolow_mv = 1e3*(@m.xdut.xreplica.xiolow.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xreplica.xiolow.msky130_fd_pr__pfet_g5v0d10v5[vdsat])[length(time) - 1]
let bias_turn0_mv = 1e3*(@m.xdut.xbias.xturn0.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xturn0.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_masterfeed_mv = 1e3*(@m.xdut.xbias.xmasterfeed.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmasterfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_masterfeedcas_mv = 1e3*(@m.xdut.xbias.xmasterfeedcas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmasterfeedcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_rep1_mv = 1e3*(@m.xdut.xbias.xrep1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xrep1.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_rep1cas_mv = 1e3*(@m.xdut.xbias.xrep1cas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xrep1cas.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_rep2_mv = 1e3*(@m.xdut.xbias.xrep2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xrep2.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_rep2cas_mv = 1e3*(@m.xdut.xbias.xrep2cas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xrep2cas.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_leg84_mv = 1e3*(@m.xdut.xbias.xleg84.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xleg84.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let bias_legcas84a_mv = 1e3*(@m.xdut.xbias.xlegcas84a.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xdut.xbias.xlegcas84a.msky130_fd_pr__nfet_05v0_nvt[vdsat])[length(time) - 1]
let bias_bias0_mv = 1e3*(@m.xdut.xbias.xbias0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xbias0.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let bias_mastersource_mv = 1e3*(@m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let bias_mastercas_mv = 1e3*(@m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]

* the array quarters by their nets, because the extracted array renumbers its devices. the master
* source and cascode have the quarter geometry, current and gate voltages, so their vdsat stands for each quarter.
let quarter_vdsat = @m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vdsat][length(time) - 1]
let cascode_vdsat = @m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vdsat][length(time) - 1]
let source_t1_c4r1_mv = 1e3*(v(xdut.xarray.s_t1_c4r1)[length(time) - 1] - quarter_vdsat)
let cascode_t1_c4r1_mv = 1e3*(v(xdut.i_t1)[length(time) - 1] - v(xdut.xarray.s_t1_c4r1)[length(time) - 1] - cascode_vdsat)
let source_t1_c11r2_mv = 1e3*(v(xdut.xarray.s_t1_c11r2)[length(time) - 1] - quarter_vdsat)
let cascode_t1_c11r2_mv = 1e3*(v(xdut.i_t1)[length(time) - 1] - v(xdut.xarray.s_t1_c11r2)[length(time) - 1] - cascode_vdsat)
let source_t1_c4r3_mv = 1e3*(v(xdut.xarray.s_t1_c4r3)[length(time) - 1] - quarter_vdsat)
let cascode_t1_c4r3_mv = 1e3*(v(xdut.i_t1)[length(time) - 1] - v(xdut.xarray.s_t1_c4r3)[length(time) - 1] - cascode_vdsat)
let source_t1_c11r0_mv = 1e3*(v(xdut.xarray.s_t1_c11r0)[length(time) - 1] - quarter_vdsat)
let cascode_t1_c11r0_mv = 1e3*(v(xdut.i_t1)[length(time) - 1] - v(xdut.xarray.s_t1_c11r0)[length(time) - 1] - cascode_vdsat)
let source_b3_c7r3_mv = 1e3*(v(xdut.xarray.s_b3_c7r3)[length(time) - 1] - quarter_vdsat)
let cascode_b3_c7r3_mv = 1e3*(v(xdut.i_b3)[length(time) - 1] - v(xdut.xarray.s_b3_c7r3)[length(time) - 1] - cascode_vdsat)
let source_b3_c8r0_mv = 1e3*(v(xdut.xarray.s_b3_c8r0)[length(time) - 1] - quarter_vdsat)
let cascode_b3_c8r0_mv = 1e3*(v(xdut.i_b3)[length(time) - 1] - v(xdut.xarray.s_b3_c8r0)[length(time) - 1] - cascode_vdsat)
let source_b2_c7r1_mv = 1e3*(v(xdut.xarray.s_b2_c7r1)[length(time) - 1] - quarter_vdsat)
let cascode_b2_c7r1_mv = 1e3*(v(xdut.i_b2)[length(time) - 1] - v(xdut.xarray.s_b2_c7r1)[length(time) - 1] - cascode_vdsat)
let source_b1_c8r2_mv = 1e3*(v(xdut.xarray.s_b1_c8r2)[length(time) - 1] - quarter_vdsat)
let cascode_b1_c8r2_mv = 1e3*(v(xdut.i_b1)[length(time) - 1] - v(xdut.xarray.s_b1_c8r2)[length(time) - 1] - cascode_vdsat)
let source_b0_c8r2_mv = 1e3*(v(xdut.xarray.s_b0_c8r2)[length(time) - 1] - quarter_vdsat)
let cascode_b0_c8r2_mv = 1e3*(v(xdut.i_b0)[length(time) - 1] - v(xdut.xarray.s_b0_c8r2)[length(time) - 1] - cascode_vdsat)

let margin_mv = source_t1_c4r1_mv
if cascode_t1_c4r1_mv < margin_mv
  let margin_mv = cascode_t1_c4r1_mv
end
if source_t1_c11r2_mv < margin_mv
  let margin_mv = source_t1_c11r2_mv
end
if cascode_t1_c11r2_mv < margin_mv
  let margin_mv = cascode_t1_c11r2_mv
end
if source_t1_c4r3_mv < margin_mv
  let margin_mv = source_t1_c4r3_mv
end
if cascode_t1_c4r3_mv < margin_mv
  let margin_mv = cascode_t1_c4r3_mv
end
if source_t1_c11r0_mv < margin_mv
  let margin_mv = source_t1_c11r0_mv
end
if cascode_t1_c11r0_mv < margin_mv
  let margin_mv = cascode_t1_c11r0_mv
end
if source_b3_c7r3_mv < margin_mv
  let margin_mv = source_b3_c7r3_mv
end
if cascode_b3_c7r3_mv < margin_mv
  let margin_mv = cascode_b3_c7r3_mv
end
if source_b3_c8r0_mv < margin_mv
  let margin_mv = source_b3_c8r0_mv
end
if cascode_b3_c8r0_mv < margin_mv
  let margin_mv = cascode_b3_c8r0_mv
end
if source_b2_c7r1_mv < margin_mv
  let margin_mv = source_b2_c7r1_mv
end
if cascode_b2_c7r1_mv < margin_mv
  let margin_mv = cascode_b2_c7r1_mv
end
if source_b1_c8r2_mv < margin_mv
  let margin_mv = source_b1_c8r2_mv
end
if cascode_b1_c8r2_mv < margin_mv
  let margin_mv = cascode_b1_c8r2_mv
end
if source_b0_c8r2_mv < margin_mv
  let margin_mv = source_b0_c8r2_mv
end
if cascode_b0_c8r2_mv < margin_mv
  let margin_mv = cascode_b0_c8r2_mv
end
if t1_switchp_mv < margin_mv
  let margin_mv = t1_switchp_mv
end
if t1_cascodep_mv < margin_mv
  let margin_mv = t1_cascodep_mv
end
if t1_cascoden_mv < margin_mv
  let margin_mv = t1_cascoden_mv
end
if t1_keepp_mv < margin_mv
  let margin_mv = t1_keepp_mv
end
if t1_keepn_mv < margin_mv
  let margin_mv = t1_keepn_mv
end
if t1_keepcasp_mv < margin_mv
  let margin_mv = t1_keepcasp_mv
end
if t1_keepcasn_mv < margin_mv
  let margin_mv = t1_keepcasn_mv
end
if b3_switchp_mv < margin_mv
  let margin_mv = b3_switchp_mv
end
if b3_cascodep_mv < margin_mv
  let margin_mv = b3_cascodep_mv
end
if b3_cascoden_mv < margin_mv
  let margin_mv = b3_cascoden_mv
end
if b3_keepp_mv < margin_mv
  let margin_mv = b3_keepp_mv
end
if b3_keepn_mv < margin_mv
  let margin_mv = b3_keepn_mv
end
if b3_keepcasp_mv < margin_mv
  let margin_mv = b3_keepcasp_mv
end
if b3_keepcasn_mv < margin_mv
  let margin_mv = b3_keepcasn_mv
end
if b2_switchp_mv < margin_mv
  let margin_mv = b2_switchp_mv
end
if b2_cascodep_mv < margin_mv
  let margin_mv = b2_cascodep_mv
end
if b2_cascoden_mv < margin_mv
  let margin_mv = b2_cascoden_mv
end
if b2_keepp_mv < margin_mv
  let margin_mv = b2_keepp_mv
end
if b2_keepn_mv < margin_mv
  let margin_mv = b2_keepn_mv
end
if b2_keepcasp_mv < margin_mv
  let margin_mv = b2_keepcasp_mv
end
if b2_keepcasn_mv < margin_mv
  let margin_mv = b2_keepcasn_mv
end
if b1_switchp_mv < margin_mv
  let margin_mv = b1_switchp_mv
end
if b1_cascodep_mv < margin_mv
  let margin_mv = b1_cascodep_mv
end
if b1_cascoden_mv < margin_mv
  let margin_mv = b1_cascoden_mv
end
if b1_keepp_mv < margin_mv
  let margin_mv = b1_keepp_mv
end
if b1_keepn_mv < margin_mv
  let margin_mv = b1_keepn_mv
end
if b1_keepcasp_mv < margin_mv
  let margin_mv = b1_keepcasp_mv
end
if b1_keepcasn_mv < margin_mv
  let margin_mv = b1_keepcasn_mv
end
if b0_switchp_mv < margin_mv
  let margin_mv = b0_switchp_mv
end
if b0_cascodep_mv < margin_mv
  let margin_mv = b0_cascodep_mv
end
if b0_cascoden_mv < margin_mv
  let margin_mv = b0_cascoden_mv
end
if b0_keepp_mv < margin_mv
  let margin_mv = b0_keepp_mv
end
if b0_keepn_mv < margin_mv
  let margin_mv = b0_keepn_mv
end
if b0_keepcasp_mv < margin_mv
  let margin_mv = b0_keepcasp_mv
end
if b0_keepcasn_mv < margin_mv
  let margin_mv = b0_keepcasn_mv
end
if replica_ioref_mv < margin_mv
  let margin_mv = replica_ioref_mv
end
if replica_ioshield_mv < margin_mv
  let margin_mv = replica_ioshield_mv
end
if replica_clampsink_mv < margin_mv
  let margin_mv = replica_clampsink_mv
end
if replica_follower0_mv < margin_mv
  let margin_mv = replica_follower0_mv
end
if replica_sink0_mv < margin_mv
  let margin_mv = replica_sink0_mv
end
let mirror_margin_mv = mirror_iocasn_mv
if mirror_iocasout_mv < mirror_margin_mv
  let mirror_margin_mv = mirror_iocasout_mv
end
if mirror_iohigh_mv < mirror_margin_mv
  let mirror_margin_mv = mirror_iohigh_mv
end
if mirror_iolow_mv < mirror_margin_mv
  let mirror_margin_mv = mirror_iolow_mv
end
let bias_margin_mv = bias_turn0_mv
if bias_masterfeed_mv < bias_margin_mv
  let bias_margin_mv = bias_masterfeed_mv
end
if bias_masterfeedcas_mv < bias_margin_mv
  let bias_margin_mv = bias_masterfeedcas_mv
end
if bias_rep1_mv < bias_margin_mv
  let bias_margin_mv = bias_rep1_mv
end
if bias_rep1cas_mv < bias_margin_mv
  let bias_margin_mv = bias_rep1cas_mv
end
if bias_rep2_mv < bias_margin_mv
  let bias_margin_mv = bias_rep2_mv
end
if bias_rep2cas_mv < bias_margin_mv
  let bias_margin_mv = bias_rep2cas_mv
end
if bias_leg84_mv < bias_margin_mv
  let bias_margin_mv = bias_leg84_mv
end
if bias_legcas84a_mv < bias_margin_mv
  let bias_margin_mv = bias_legcas84a_mv
end
if bias_bias0_mv < bias_margin_mv
  let bias_margin_mv = bias_bias0_mv
end
if bias_mastersource_mv < bias_margin_mv
  let bias_margin_mv = bias_mastersource_mv
end
if bias_mastercas_mv < bias_margin_mv
  let bias_margin_mv = bias_mastercas_mv
end

print source_t1_c4r1_mv
print cascode_t1_c4r1_mv
print source_t1_c11r2_mv
print cascode_t1_c11r2_mv
print source_t1_c4r3_mv
print cascode_t1_c4r3_mv
print source_t1_c11r0_mv
print cascode_t1_c11r0_mv
print source_b3_c7r3_mv
print cascode_b3_c7r3_mv
print source_b3_c8r0_mv
print cascode_b3_c8r0_mv
print source_b2_c7r1_mv
print cascode_b2_c7r1_mv
print source_b1_c8r2_mv
print cascode_b1_c8r2_mv
print source_b0_c8r2_mv
print cascode_b0_c8r2_mv
print t1_switchp_mv
print t1_cascodep_mv
print t1_cascoden_mv
print t1_keepp_mv
print t1_keepn_mv
print t1_keepcasp_mv
print t1_keepcasn_mv
print b3_switchp_mv
print b3_cascodep_mv
print b3_cascoden_mv
print b3_keepp_mv
print b3_keepn_mv
print b3_keepcasp_mv
print b3_keepcasn_mv
print b2_switchp_mv
print b2_cascodep_mv
print b2_cascoden_mv
print b2_keepp_mv
print b2_keepn_mv
print b2_keepcasp_mv
print b2_keepcasn_mv
print b1_switchp_mv
print b1_cascodep_mv
print b1_cascoden_mv
print b1_keepp_mv
print b1_keepn_mv
print b1_keepcasp_mv
print b1_keepcasn_mv
print b0_switchp_mv
print b0_cascodep_mv
print b0_cascoden_mv
print b0_keepp_mv
print b0_keepn_mv
print b0_keepcasp_mv
print b0_keepcasn_mv
print replica_ioref_mv
print replica_ioshield_mv
print replica_clampsink_mv
print replica_follower0_mv
print replica_sink0_mv
print mirror_iocasn_mv
print mirror_iocasout_mv
print mirror_iohigh_mv
print mirror_iolow_mv
print bias_turn0_mv
print bias_masterfeed_mv
print bias_masterfeedcas_mv
print bias_rep1_mv
print bias_rep1cas_mv
print bias_rep2_mv
print bias_rep2cas_mv
print bias_leg84_mv
print bias_legcas84a_mv
print bias_bias0_mv
print bias_mastersource_mv
print bias_mastercas_mv
print margin_mv
print mirror_margin_mv
print bias_margin_mv
.endc
