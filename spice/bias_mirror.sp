.subckt bias_mirror iref trim4 trim3 trim2 trim1 trim0 vbn vcasn irep1 irep2 vdd vss

* reference input
Xrefcas iref iref ref_bottom vss sky130_fd_pr__nfet_05v0_nvt w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ native cascode biased by iref itself, so the pin needs no vdd
Xref ref_bottom iref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=20 ad=8.7 as=8.7 pd=71.6 ps=71.6 $ 20 trim units of 1.5 x 4 as fingers, 2.5 ua each at 50 ua

* leg 84
Xleg84 leg84_drain iref vss vss sky130_fd_pr__nfet_01v8 w=126 l=4 nf=84 ad=36.54 as=36.54 pd=300.72 ps=300.72 $ 84 trim units of 1.5 x 4, one finger each; the leg's mismatch is that of its whole area
Xlegswitch84 leg84_drain vdd leg84_source vss sky130_fd_pr__nfet_01v8 w=35.28 l=0.15 nf=1 ad=10.2312 as=10.2312 pd=71.14 ps=71.14 $ always on, gives the fixed leg the drop of the trim legs
Xlegcas84a turn iref leg84_source vss sky130_fd_pr__nfet_05v0_nvt w=63 l=2 nf=1 ad=18.27 as=18.27 pd=126.6 ps=126.6 $ input cascode scaled by 84, in two halves within the model's width range
Xlegcas84b turn iref leg84_source vss sky130_fd_pr__nfet_05v0_nvt w=63 l=2 nf=1 ad=18.27 as=18.27 pd=126.6 ps=126.6 $ matches legcas84a

* leg 16
Xleg16 leg16_drain iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=16 ad=6.96 as=6.96 pd=57.28 ps=57.28 $ 16 trim units of 1.5 x 4, one finger each; the leg's mismatch is that of its whole area
Xlegswitch16 leg16_drain trim4 leg16_source vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 switch units, same drop in every leg
Xlegcas16 turn iref leg16_source vss sky130_fd_pr__nfet_05v0_nvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ input cascode scaled by 16

* leg 8
Xleg8 leg8_drain iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64 $ 8 trim units of 1.5 x 4, one finger each; the leg's mismatch is that of its whole area
Xlegswitch8 leg8_drain trim3 leg8_source vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 switch units, same drop in every leg
Xlegcas8 turn iref leg8_source vss sky130_fd_pr__nfet_05v0_nvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ input cascode scaled by 8

* leg 4
Xleg4 leg4_drain iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=4 ad=1.74 as=1.74 pd=14.32 ps=14.32 $ 4 trim units of 1.5 x 4, one finger each; the leg's mismatch is that of its whole area
Xlegswitch4 leg4_drain trim2 leg4_source vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 switch units, same drop in every leg
Xlegcas4 turn iref leg4_source vss sky130_fd_pr__nfet_05v0_nvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input cascode scaled by 4

* leg 2
Xleg2 leg2_drain iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ 2 trim units of 1.5 x 4, one finger each; the leg's mismatch is that of its whole area
Xlegswitch2 leg2_drain trim1 leg2_source vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 switch units, same drop in every leg
Xlegcas2 turn iref leg2_source vss sky130_fd_pr__nfet_05v0_nvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input cascode scaled by 2

* leg 1
Xleg1 leg1_drain iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one trim unit, the least significant leg
Xlegswitch1 leg1_drain trim0 leg1_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch unit, same drop in every leg
Xlegcas1 turn iref leg1_source vss sky130_fd_pr__nfet_05v0_nvt w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input cascode scaled by 1

* cascode bias for the turn-around
Xbias0 vcasp iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit, no cascode needed
Xbias1 vcasp iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit, no cascode needed
Xbias2 vcasp iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim unit, no cascode needed
Xbiastop bias_upper vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.55 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode with full gate drive, drop falls at the fast corner
Xbiasmid bias_mid vcasp bias_upper vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=2 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ triode, drop rises at the fast corner
Xbiasdiode vcasp vcasp bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=0.5 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 $ same current density as the turn-around cascodes

* turn-around input
* plain diodes: a cascode here needs a threshold of its own vdsat plus both margins, which the lvt
* device lacks at fast and hot corners. the outputs' cascodes hold them 0.2 to 0.4 v below the
* diode's vsd, which costs 2 % at this long channel, so the output units are 2 % wider.
Xturn0 turn turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=4 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ turn-around unit
Xturn1 turn turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=4 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ turn-around unit
Xturn2 turn turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=4 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ turn-around unit
Xturn3 turn turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=4 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ turn-around unit

* turn-around outputs
Xmasterfeed master_mid turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=244.8 l=4 nf=1 ad=70.99 as=70.99 pd=490.18 ps=490.18 $ turn-around unit, 2 % wider for its lower vsd
Xmasterfeedcas vbn vcasp master_mid vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ turn-around cascode unit
Xrep1 rep1_mid turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=244.8 l=4 nf=1 ad=70.99 as=70.99 pd=490.18 ps=490.18 $ turn-around unit, 2 % wider for its lower vsd
Xrep1cas irep1 vcasp rep1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ turn-around cascode unit
Xrep2 rep2_mid turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=244.8 l=4 nf=1 ad=70.99 as=70.99 pd=490.18 ps=490.18 $ turn-around unit, 2 % wider for its lower vsd
Xrep2cas irep2 vcasp rep2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ turn-around cascode unit

* master diode
Xmastercas vbn vcasn master_bottom vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ array cascode of one quarter
Xmastersource master_bottom vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ array quarter unit

.ends bias_mirror
