.subckt replica_bias irep1 irep2 vbn vcasn vcasout vhi vclamp_lo vdd vddio vss

* input diodes
Xrep1 irep1 irep1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ array quarter geometry
Xrep2 irep2 irep2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ unit of the vhi sink, low density so the clamp sink keeps its margin at 0.15 v

* vddio mirror reference
Xioref io_cas irep1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matches rep1
Xioshield vio vdd io_cas vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate on vdd keeps the thin-oxide drain below vdd and cuts the mirror without vdd
Xiodiode vio vio vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low density for headroom at 2.97 v

* vcasn stack
Xiocasn vcasn vio vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of the reference
Xcasndiode vcasn vcasn casn_source vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ array cascode density
Xcasnupper casn_source vcasn casn_lower vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode, drop rises at the fast corner
Xcasnlower casn_lower vcasn vss vss sky130_fd_pr__nfet_01v8 w=1.85 l=2.5 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 $ triode on vcasn, drop rises at the slow corner; a gate on vdd moved the array drains 70 mv across the supply range
Xcasnbleed casn_lower casn_lower vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum diode, discharges the stack when vdd is absent

* vcasout stack
Xiocasout vcasout vio vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of the reference
Xcasoutdiode vcasout vcasout casout_base vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ density between the on and off output cascodes
Xcasoutmid casout_base casout_base casout_source vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ copy of the vcasn stack
Xcasoutupper casout_source casout_base casout_lower vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the vcasn stack
Xcasoutlower casout_lower casout_base vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=2.5 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ copy of the vcasn stack, a little wider for the vddio mirror at 2.97 v
Xcasoutbleed casout_lower casout_lower vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the vcasn stack

* vhi gate stack
Xiohigh high_gate vio vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the reference
Xhighnative high_gate high_gate high_replica vss sky130_fd_pr__nfet_05v0_nvt w=50 l=0.9 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ follower density
Xhighswitch high_replica high_replica tail_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ switch density
Xtailnative tail_replica tail_replica tail_lower vss sky130_fd_pr__nfet_05v0_nvt w=46 l=2 nf=1 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ wide diode, its drop rises least at the slow corner
Xtailtriode tail_lower high_replica vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=2.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ long triode, drop rises at the fast corner, keeps vhi below 1.47 v at ss_cold

* vhi follower
* a full-scale step draws about 0.4 pc from vhi, so the follower runs at 2.4 ma to recover within one period.
Xfollower0 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower1 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower2 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower3 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower4 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower5 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower6 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower7 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower8 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower9 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower10 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower11 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower12 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower13 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower14 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xfollower15 vddio high_gate vhi vss sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ one sixteenth of the follower, replica density at the sink current
Xsink0 vhi irep2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ four units of rep2
Xsink1 vhi irep2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ four units of rep2
Xsink2 vhi irep2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ four units of rep2
Xsink3 vhi irep2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ four units of rep2
Xsink4 vhi irep2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ four units of rep2
Xsink5 vhi irep2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ four units of rep2
Xsink6 vhi irep2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ four units of rep2
Xsink7 vhi irep2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ four units of rep2
Xhighbleed vhi vddio vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 200 kohm, holds vhi at ground when vdd is absent

* vclamp_lo stack
Xiolow low_ref vio vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half the reference
Xlowdiode low_ref low_ref low_source vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ switch length, wide for a low vgs
Xlowbottom low_source low_ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode, sets vlo
Xclamp0 vclamp_lo vclamp_lo low_ref vhi sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 0.65 of a driver clamp, lower density lifts vclamp_lo 15 mV for the sink at slow-nfet cold crossings
Xclamp1 vclamp_lo vclamp_lo low_ref vhi sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 0.65 of a driver clamp, lower density lifts vclamp_lo 15 mV for the sink at slow-nfet cold crossings
Xclamp2 vclamp_lo vclamp_lo low_ref vhi sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 0.65 of a driver clamp, lower density lifts vclamp_lo 15 mV for the sink at slow-nfet cold crossings
Xclamp3 vclamp_lo vclamp_lo low_ref vhi sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 0.65 of a driver clamp, lower density lifts vclamp_lo 15 mV for the sink at slow-nfet cold crossings
Xclampsink vclamp_lo irep2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a quarter of rep2, low vdsat with vclamp_lo near 0.15 v at slow-nfet cold crossings

* decoupling
Xdecaphigh0 vss vhi vss vss sky130_fd_pr__nfet_01v8 w=220 l=5 nf=10 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 8.6 pf, short fingers for low series resistance, seven keep the droop under 10 mv
Xdecaphigh1 vss vhi vss vss sky130_fd_pr__nfet_01v8 w=220 l=5 nf=10 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 8.6 pf, short fingers for low series resistance, seven keep the droop under 10 mv
Xdecaphigh2 vss vhi vss vss sky130_fd_pr__nfet_01v8 w=220 l=5 nf=10 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 8.6 pf, short fingers for low series resistance, seven keep the droop under 10 mv
Xdecaphigh3 vss vhi vss vss sky130_fd_pr__nfet_01v8 w=220 l=5 nf=10 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 8.6 pf, short fingers for low series resistance, seven keep the droop under 10 mv
Xdecaphigh4 vss vhi vss vss sky130_fd_pr__nfet_01v8 w=220 l=5 nf=10 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 8.6 pf, short fingers for low series resistance, seven keep the droop under 10 mv
Xdecaphigh5 vss vhi vss vss sky130_fd_pr__nfet_01v8 w=220 l=5 nf=10 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 8.6 pf, short fingers for low series resistance, seven keep the droop under 10 mv
Xdecaphigh6 vss vhi vss vss sky130_fd_pr__nfet_01v8 w=220 l=5 nf=10 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 8.6 pf, short fingers for low series resistance, seven keep the droop under 10 mv
Xdecapcasn0 vss vcasn vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 pf against coupling from the array cascodes
Xdecapgate0 vss high_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=5 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ thick oxide for 2 v
Xdecapgate1 vss high_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=5 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ thick oxide for 2 v
Xdecapgate2 vss high_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=5 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ thick oxide for 2 v
Xdecapcasout0 vss vcasout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=5 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ thick oxide for 2.5 v
Xdecaplow0 vdd vclamp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 pf, low threshold keeps it inverted at the slow corner, seven against the clamps' coupling
Xdecaplow1 vdd vclamp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 pf, low threshold keeps it inverted at the slow corner, seven against the clamps' coupling
Xdecaplow2 vdd vclamp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 pf, low threshold keeps it inverted at the slow corner, seven against the clamps' coupling
Xdecaplow3 vdd vclamp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 pf, low threshold keeps it inverted at the slow corner, seven against the clamps' coupling
Xdecaplow4 vdd vclamp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 pf, low threshold keeps it inverted at the slow corner, seven against the clamps' coupling
Xdecaplow5 vdd vclamp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 pf, low threshold keeps it inverted at the slow corner, seven against the clamps' coupling
Xdecaplow6 vdd vclamp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2 pf, low threshold keeps it inverted at the slow corner, seven against the clamps' coupling

.ends replica_bias
