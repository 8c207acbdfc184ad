* estimated wire of the row until it is drawn
* a decoder line, met2 0.3 um wide on a 1 um pitch: 0.42 ohm and 0.1 fF a um, in three sections
.subckt row_line near far vss length=100
rsection1 near section1 {0.417*length/3}
csection1 section1 vss {1e-16*length/3}
rsection2 section1 section2 {0.417*length/3}
csection2 section2 vss {1e-16*length/3}
rsection3 section2 far {0.417*length/3}
csection3 far vss {1e-16*length/3}
.ends row_line

* load at the decoder end of a line, a mim capacitor that brings the line to 50 fF with its wire
* the decoder's buf_6 output cell overshoots a rail by more than the thin-oxide rule allows into a lighter line
.subckt line_load near vss length=100
* a square plate of 2 fF/um2 and 0.19 fF/um of edge at the typical corner
.param side={(sqrt(0.5776 + 8*(50 - 0.1*length)) - 0.76)/4}
xmim near vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ square, sized so the line and the plate make 50 fF; 1.25 um on the 459 um line
.ends line_load

* one 26 um cell pitch of the clock spine, met3 1.2 um wide with vss on both sides: 1.0 ohm and 5 fF with the tap
.subckt spine_pitch left right vss
rpitch left right 1.0
cleft left vss 2.5f
cright right vss 2.5f
.ends spine_pitch

* one 26 um cell pitch of an output bus, met3 4 um wide: 0.31 ohm and 4 fF
.subckt bus_pitch left right vss
rpitch left right 0.31
cleft left vss 2f
cright right vss 2f
.ends bus_pitch

.subckt dac_core t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0 outp outn vdd vddio vss

* bias
xbias iref trim4 trim3 trim2 trim1 trim0 vbn vcasn irep1 irep2 vdd vss bias_mirror
xreplica irep1 irep2 vbn vcasn vcasout vhi vclamp_lo vdd vddio vss replica_bias

* current sources
xarray vbn vcasn vss i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_t8 i_t9 i_t10 i_t11 i_t12 i_t13 i_t14 i_t15 i_b3 i_b2 i_b1 i_b0 cs_array

* common-node level for the dummy gate loads
* a copy of the 16 lsb switch at the switch's current density, gate on vhi, holds vcommon at the level of the
* switch common node, and a mos capacitor keeps the dummies' charge from moving it
Xcommonfollower vdd vhi vcommon vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ 31 ua at the 16 lsb switch's 10.9 ua/um
Xcommoncascode vcommon vcasn common_sink vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as the keep-alive cascode
Xcommonsink common_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=2.2 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ half a quarter unit, 31 ua
Xcommondecap vdd vcommon vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.8 pf, inverted at every corner

* row order, left to right from the decoder's side
* t5 t14 t9 b1 b3 t1 t12 t3 t6 t10 t8 t13 t4 t15 b2 b0 t7 t2 t11
* the cells turn on alternately on both sides of the middle, so the running sums of position and of its
* square stay within 5 and 27 pitches (pitches squared) over the thermometer code. the binary cells sit
* at 5 and 6 pitches from the middle, where the square of the position is near the row's mean.

* clock
* the feed inverter drives 250 um of met3 to the middle of the row, where the spine inverter drives the
* spine both ways, so every latch is at most half a row from the driver.
* two inverters ahead of the feed keep the clk pin's load small and leave the insertion that places the latch
* close 160 ps ahead of the earliest line at the fast crossings and the opening 400 ps behind the latest line
* at the slow ones (doc/decoder.rst, Line window). a slower clock edge at the latches lets the pass gates
* kick their nodes beyond the rails for longer than the thin-oxide rule allows.
Xclockinputp clk_input clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the clk pin
Xclockinputn clk_input clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
Xclockdelayp clk_delay clk_input vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the feed inverter
Xclockdelayn clk_delay clk_input vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the pfet
Xclockfeedp clk_feed clk_delay vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ drives the feed and the spine inverter's gate with a sharp edge
Xclockfeedn clk_feed clk_delay vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the pfet for equal edges
xfeed1 clk_feed clk_feed1 vss spine_pitch
xfeed2 clk_feed1 clk_feed2 vss spine_pitch
xfeed3 clk_feed2 clk_feed3 vss spine_pitch
xfeed4 clk_feed3 clk_feed4 vss spine_pitch
xfeed5 clk_feed4 clk_feed5 vss spine_pitch
xfeed6 clk_feed5 clk_feed6 vss spine_pitch
xfeed7 clk_feed6 clk_feed7 vss spine_pitch
xfeed8 clk_feed7 clk_feed8 vss spine_pitch
xfeed9 clk_feed8 clk_middle vss spine_pitch
Xclockspinep clk_t10 clk_middle vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ about 75 ps 10-90 at the latches at ff_hot, wider kicks the pass-gate nodes beyond 2.05 v
Xclockspinen clk_t10 clk_middle vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ half the pfet for equal edges
xspine1 clk_t5 clk_t14 vss spine_pitch
xspine2 clk_t14 clk_t9 vss spine_pitch
xspine3 clk_t9 clk_b1 vss spine_pitch
xspine4 clk_b1 clk_b3 vss spine_pitch
xspine5 clk_b3 clk_t1 vss spine_pitch
xspine6 clk_t1 clk_t12 vss spine_pitch
xspine7 clk_t12 clk_t3 vss spine_pitch
xspine8 clk_t3 clk_t6 vss spine_pitch
xspine9 clk_t6 clk_t10 vss spine_pitch
xspine10 clk_t10 clk_t8 vss spine_pitch
xspine11 clk_t8 clk_t13 vss spine_pitch
xspine12 clk_t13 clk_t4 vss spine_pitch
xspine13 clk_t4 clk_t15 vss spine_pitch
xspine14 clk_t15 clk_b2 vss spine_pitch
xspine15 clk_b2 clk_b0 vss spine_pitch
xspine16 clk_b0 clk_t7 vss spine_pitch
xspine17 clk_t7 clk_t2 vss spine_pitch
xspine18 clk_t2 clk_t11 vss spine_pitch

* lines, from the decoder at the left end, 43 um to the first position and 26 um more to each next one
* every line shorter than 480 um carries a load that brings it to 50 fF
xline_t5 t5 d_t5 vss row_line length=43
xload_t5 t5 vss line_load length=43
xline_t14 t14 d_t14 vss row_line length=69
xload_t14 t14 vss line_load length=69
xline_t9 t9 d_t9 vss row_line length=95
xload_t9 t9 vss line_load length=95
xline_b1 b1 d_b1 vss row_line length=121
xload_b1 b1 vss line_load length=121
xline_b3 b3 d_b3 vss row_line length=147
xload_b3 b3 vss line_load length=147
xline_t1 t1 d_t1 vss row_line length=173
xload_t1 t1 vss line_load length=173
xline_t12 t12 d_t12 vss row_line length=199
xload_t12 t12 vss line_load length=199
xline_t3 t3 d_t3 vss row_line length=225
xload_t3 t3 vss line_load length=225
xline_t6 t6 d_t6 vss row_line length=251
xload_t6 t6 vss line_load length=251
xline_t10 t10 d_t10 vss row_line length=277
xload_t10 t10 vss line_load length=277
xline_t8 t8 d_t8 vss row_line length=303
xload_t8 t8 vss line_load length=303
xline_t13 t13 d_t13 vss row_line length=329
xload_t13 t13 vss line_load length=329
xline_t4 t4 d_t4 vss row_line length=355
xload_t4 t4 vss line_load length=355
xline_t15 t15 d_t15 vss row_line length=381
xload_t15 t15 vss line_load length=381
xline_b2 b2 d_b2 vss row_line length=407
xload_b2 b2 vss line_load length=407
xline_b0 b0 d_b0 vss row_line length=433
xload_b0 b0 vss line_load length=433
xline_t7 t7 d_t7 vss row_line length=459
xload_t7 t7 vss line_load length=459
xline_t2 t2 d_t2 vss row_line length=485
xline_t11 t11 d_t11 vss row_line length=511

* output buses, tapped at the middle of the row
xoutp1 outp_t5 outp_t14 vss bus_pitch
xoutp2 outp_t14 outp_t9 vss bus_pitch
xoutp3 outp_t9 outp_b1 vss bus_pitch
xoutp4 outp_b1 outp_b3 vss bus_pitch
xoutp5 outp_b3 outp_t1 vss bus_pitch
xoutp6 outp_t1 outp_t12 vss bus_pitch
xoutp7 outp_t12 outp_t3 vss bus_pitch
xoutp8 outp_t3 outp_t6 vss bus_pitch
xoutp9 outp_t6 outp vss bus_pitch
xoutp10 outp outp_t8 vss bus_pitch
xoutp11 outp_t8 outp_t13 vss bus_pitch
xoutp12 outp_t13 outp_t4 vss bus_pitch
xoutp13 outp_t4 outp_t15 vss bus_pitch
xoutp14 outp_t15 outp_b2 vss bus_pitch
xoutp15 outp_b2 outp_b0 vss bus_pitch
xoutp16 outp_b0 outp_t7 vss bus_pitch
xoutp17 outp_t7 outp_t2 vss bus_pitch
xoutp18 outp_t2 outp_t11 vss bus_pitch
xoutn1 outn_t5 outn_t14 vss bus_pitch
xoutn2 outn_t14 outn_t9 vss bus_pitch
xoutn3 outn_t9 outn_b1 vss bus_pitch
xoutn4 outn_b1 outn_b3 vss bus_pitch
xoutn5 outn_b3 outn_t1 vss bus_pitch
xoutn6 outn_t1 outn_t12 vss bus_pitch
xoutn7 outn_t12 outn_t3 vss bus_pitch
xoutn8 outn_t3 outn_t6 vss bus_pitch
xoutn9 outn_t6 outn vss bus_pitch
xoutn10 outn outn_t8 vss bus_pitch
xoutn11 outn_t8 outn_t13 vss bus_pitch
xoutn12 outn_t13 outn_t4 vss bus_pitch
xoutn13 outn_t4 outn_t15 vss bus_pitch
xoutn14 outn_t15 outn_b2 vss bus_pitch
xoutn15 outn_b2 outn_b0 vss bus_pitch
xoutn16 outn_b0 outn_t7 vss bus_pitch
xoutn17 outn_t7 outn_t2 vss bus_pitch
xoutn18 outn_t2 outn_t11 vss bus_pitch

* cells
xcell_t5 d_t5 clk_t5 i_t5 outp_t5 outn_t5 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t14 d_t14 clk_t14 i_t14 outp_t14 outn_t14 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t9 d_t9 clk_t9 i_t9 outp_t9 outn_t9 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_b1 d_b1 clk_b1 i_b1 outp_b1 outn_b1 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=2
xcell_b3 d_b3 clk_b3 i_b3 outp_b3 outn_b3 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=8
xcell_t1 d_t1 clk_t1 i_t1 outp_t1 outn_t1 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t12 d_t12 clk_t12 i_t12 outp_t12 outn_t12 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t3 d_t3 clk_t3 i_t3 outp_t3 outn_t3 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t6 d_t6 clk_t6 i_t6 outp_t6 outn_t6 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t10 d_t10 clk_t10 i_t10 outp outn vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t8 d_t8 clk_t8 i_t8 outp_t8 outn_t8 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t13 d_t13 clk_t13 i_t13 outp_t13 outn_t13 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t4 d_t4 clk_t4 i_t4 outp_t4 outn_t4 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t15 d_t15 clk_t15 i_t15 outp_t15 outn_t15 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_b2 d_b2 clk_b2 i_b2 outp_b2 outn_b2 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=4
xcell_b0 d_b0 clk_b0 i_b0 outp_b0 outn_b0 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=1
xcell_t7 d_t7 clk_t7 i_t7 outp_t7 outn_t7 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t2 d_t2 clk_t2 i_t2 outp_t2 outn_t2 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16
xcell_t11 d_t11 clk_t11 i_t11 outp_t11 outn_t11 vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss dac_cell weight=16

* bias rails along the row at 0.1 fF/um
cwire_vhi vhi vss 50f
cwire_vclamp_lo vclamp_lo vss 50f
cwire_vcasout vcasout vss 50f
cwire_vbn vbn vss 20f
cwire_vcasn vcasn vss 20f
.ends dac_core
