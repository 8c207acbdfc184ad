.subckt limit_driver in inb gp gn vhi vclamp_lo vdd vss

* full-swing cross-coupled pair
Xinputp drive_p in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wins against the load pfet, sets the leading fall, wide for matching
Xinputn drive_n inb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches inputp
Xloadp drive_p drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trailing rise, slower than the nfet fall
Xloadn drive_n drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches loadp

* input-side pull-ups
* a drive node whose input device has just turned off floats until the cross-coupled pfet takes it, and the
* other node's fall kicked it 0.12 V below vss at ff_hot. a small pfet on the same input holds it.
Xkeepp drive_p in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, so the rise still trails the fall
Xkeepn drive_n inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches keepp

* gp output stage
* the pull-up's gate-drain capacitance kicks a released gate by the rest of the drive swing. a shorted pfet on each gate,
* driven from the opposite drive node, couples the opposite edge and cancels the kick.
* the pfets on vhi sit in an n-well tied to vhi, so no junction forward-biases while vdd is absent and vhi is alive.
Xpullupp gp drive_p vhi vhi sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise into a 16 lsb switch gate
Xclampp clamp_p vclamp_lo gp vhi sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum l of the lvt device, narrow so its drain draws little from vhi
Xpulldownp clamp_p drive_p vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ weak so the fall trails the rise and the crossing sits high, long for matching
Xneutralp gp drive_n gp vhi sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pull-up width, its gate and channel cancel the pull-up's coupling
Xbleedp gp vclamp_lo vhi vhi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few ua hold the clamp near threshold, so vlo settles within 1 ns instead of creeping down

* gn output stage
Xpullupn gn drive_n vhi vhi sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches pullupp
Xclampn clamp_n vclamp_lo gn vhi sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches clampp
Xpulldownn clamp_n drive_n vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches pulldownp
Xneutraln gn drive_p gn vhi sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches neutralp
Xbleedn gn vclamp_lo vhi vhi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches bleedp

.ends limit_driver
