* headroom: margin above vdsat of the stacked devices, from a transient at the operating point

.param vdd=1.8 vddio=3.3 iref=50u

.include spice/dac_cell.sp
.include spice/dac_core.sp
.include bench/supplies.sp
.include bench/trim16.sp
.include bench/static_lines.sp

* the macro at code 255, cell t1 on
xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0
+ outp outn vdd vddio 0 dac_core

* terminations
rtermp vddio outp 50
rtermn vddio outn 50
cloadp outp 0 2p
cloadn outn 0 2p

.options reltol=1e-4 method=gear
.control
save @m.xdut.xarray.xcs_t1_c1r7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarray.xcs_t1_c1r7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xarray.xcas_t1_c1r7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarray.xcas_t1_c1r7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xcs_t1_c6r0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarray.xcs_t1_c6r0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xarray.xcas_t1_c6r0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarray.xcas_t1_c6r0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xcs_t1_c2r3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarray.xcs_t1_c2r3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xarray.xcas_t1_c2r3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarray.xcas_t1_c2r3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xarray.xcs_t1_c5r4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarray.xcs_t1_c5r4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xarray.xcas_t1_c5r4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xarray.xcas_t1_c5r4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_t1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_t1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_t1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcell_t1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcell_t1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcell_t1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_t1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell_t1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcell_t1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell_t1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xreplica.xioref.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreplica.xioref.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xreplica.xioshield.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xreplica.xioshield.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xreplica.xclampsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreplica.xclampsink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xreplica.xfollower0.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xdut.xreplica.xfollower0.msky130_fd_pr__nfet_05v0_nvt[vdsat] @m.xdut.xreplica.xsink0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreplica.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xreplica.xiocasn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xreplica.xiocasn.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xreplica.xiocasout.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xreplica.xiocasout.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xreplica.xiohigh.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xreplica.xiohigh.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xreplica.xiolow.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xreplica.xiolow.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xbias.xturn0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xturn0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xturncas0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xturncas0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xmasterfeed.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmasterfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xmasterfeedcas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmasterfeedcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xrep1cas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xrep1cas.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xrep2cas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xrep2cas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xleg84.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xleg84.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xlegcas84.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xdut.xbias.xlegcas84.msky130_fd_pr__nfet_05v0_nvt[vdsat]
save @m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 20n 0 100p

* vds and vdsat are both positive for pfets too; margins at the end of the run, in mV
let source_c1r7_mv = 1e3*(@m.xdut.xarray.xcs_t1_c1r7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xcs_t1_c1r7.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let cascode_c1r7_mv = 1e3*(@m.xdut.xarray.xcas_t1_c1r7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xcas_t1_c1r7.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let source_c6r0_mv = 1e3*(@m.xdut.xarray.xcs_t1_c6r0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xcs_t1_c6r0.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let cascode_c6r0_mv = 1e3*(@m.xdut.xarray.xcas_t1_c6r0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xcas_t1_c6r0.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let source_c2r3_mv = 1e3*(@m.xdut.xarray.xcs_t1_c2r3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xcs_t1_c2r3.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let cascode_c2r3_mv = 1e3*(@m.xdut.xarray.xcas_t1_c2r3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xcas_t1_c2r3.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let source_c5r4_mv = 1e3*(@m.xdut.xarray.xcs_t1_c5r4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xcs_t1_c5r4.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let cascode_c5r4_mv = 1e3*(@m.xdut.xarray.xcas_t1_c5r4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xarray.xcas_t1_c5r4.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let switchp_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xswitchp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let cascodep_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_t1.xswitch.xcascodep.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let cascoden_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcell_t1.xswitch.xcascoden.msky130_fd_pr__nfet_g5v0d10v5[vdsat])[length(time) - 1]
let keepp_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xkeepp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let keepn_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xkeepn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let keepcasp_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xkeepcasp.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let keepcasn_mv = 1e3*(@m.xdut.xcell_t1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell_t1.xswitch.xkeepcasn.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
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
let bias_turncas0_mv = 1e3*(@m.xdut.xbias.xturncas0.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xturncas0.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_masterfeed_mv = 1e3*(@m.xdut.xbias.xmasterfeed.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmasterfeed.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_masterfeedcas_mv = 1e3*(@m.xdut.xbias.xmasterfeedcas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xmasterfeedcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_rep1cas_mv = 1e3*(@m.xdut.xbias.xrep1cas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xrep1cas.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_rep2cas_mv = 1e3*(@m.xdut.xbias.xrep2cas.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xrep2cas.msky130_fd_pr__pfet_01v8_lvt[vdsat])[length(time) - 1]
let bias_leg84_mv = 1e3*(@m.xdut.xbias.xleg84.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xleg84.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let bias_legcas84_mv = 1e3*(@m.xdut.xbias.xlegcas84.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xdut.xbias.xlegcas84.msky130_fd_pr__nfet_05v0_nvt[vdsat])[length(time) - 1]
let bias_mastersource_mv = 1e3*(@m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmastersource.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]
let bias_mastercas_mv = 1e3*(@m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmastercas.msky130_fd_pr__nfet_01v8[vdsat])[length(time) - 1]

let margin_mv = source_c1r7_mv
if cascode_c1r7_mv < margin_mv
  let margin_mv = cascode_c1r7_mv
end
if source_c6r0_mv < margin_mv
  let margin_mv = source_c6r0_mv
end
if cascode_c6r0_mv < margin_mv
  let margin_mv = cascode_c6r0_mv
end
if source_c2r3_mv < margin_mv
  let margin_mv = source_c2r3_mv
end
if cascode_c2r3_mv < margin_mv
  let margin_mv = cascode_c2r3_mv
end
if source_c5r4_mv < margin_mv
  let margin_mv = source_c5r4_mv
end
if cascode_c5r4_mv < margin_mv
  let margin_mv = cascode_c5r4_mv
end
if switchp_mv < margin_mv
  let margin_mv = switchp_mv
end
if cascodep_mv < margin_mv
  let margin_mv = cascodep_mv
end
if cascoden_mv < margin_mv
  let margin_mv = cascoden_mv
end
if keepp_mv < margin_mv
  let margin_mv = keepp_mv
end
if keepn_mv < margin_mv
  let margin_mv = keepn_mv
end
if keepcasp_mv < margin_mv
  let margin_mv = keepcasp_mv
end
if keepcasn_mv < margin_mv
  let margin_mv = keepcasn_mv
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
if bias_turncas0_mv < bias_margin_mv
  let bias_margin_mv = bias_turncas0_mv
end
if bias_masterfeed_mv < bias_margin_mv
  let bias_margin_mv = bias_masterfeed_mv
end
if bias_masterfeedcas_mv < bias_margin_mv
  let bias_margin_mv = bias_masterfeedcas_mv
end
if bias_rep1cas_mv < bias_margin_mv
  let bias_margin_mv = bias_rep1cas_mv
end
if bias_rep2cas_mv < bias_margin_mv
  let bias_margin_mv = bias_rep2cas_mv
end
if bias_leg84_mv < bias_margin_mv
  let bias_margin_mv = bias_leg84_mv
end
if bias_legcas84_mv < bias_margin_mv
  let bias_margin_mv = bias_legcas84_mv
end
if bias_mastersource_mv < bias_margin_mv
  let bias_margin_mv = bias_mastersource_mv
end
if bias_mastercas_mv < bias_margin_mv
  let bias_margin_mv = bias_mastercas_mv
end

print source_c1r7_mv
print cascode_c1r7_mv
print source_c6r0_mv
print cascode_c6r0_mv
print source_c2r3_mv
print cascode_c2r3_mv
print source_c5r4_mv
print cascode_c5r4_mv
print switchp_mv
print cascodep_mv
print cascoden_mv
print keepp_mv
print keepn_mv
print keepcasp_mv
print keepcasn_mv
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
print bias_turncas0_mv
print bias_masterfeed_mv
print bias_masterfeedcas_mv
print bias_rep1cas_mv
print bias_rep2cas_mv
print bias_leg84_mv
print bias_legcas84_mv
print bias_mastersource_mv
print bias_mastercas_mv
print margin_mv
print mirror_margin_mv
print bias_margin_mv
.endc
