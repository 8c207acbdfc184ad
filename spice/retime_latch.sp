.subckt retime_latch d clk q qb vdd vss

* clock inverter
Xclockp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clkb rise opens the latch, sized for a fast edge
Xclockn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ light load on the clock tree

* data inverters
* both write gates come from equal inverters with equal loads, so the two write devices see the same source impedance when the tail turns on.
Xdatap db d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.3 ps=4.3 $ holds db against the tail kick
Xdatan db d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds db against the tail kick
Xtruep dd db vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.3 ps=4.3 $ matches datap
Xtruen dd db vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches datan
Xloadp vdd dd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.3 ps=4.3 $ dummy gate, matches the load of truep on db
Xloadn vss dd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy gate, matches the load of truen on db

* write pair on a clocked tail
Xwritep qb dd common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the regenerative pfet at ss
Xwriten q db common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches writep
Xtail common clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by both sides, wider to keep the stack fast

* regenerative pair
Xregenpp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak enough to be overwritten, strong enough to pull the driver input up
Xregenpn qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches regenpp
Xregennp q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the low side while clk is high
Xregennn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches regennp

.ends retime_latch
