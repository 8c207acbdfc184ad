.subckt switch_cell tail gp gn dp_out dn_out vcasout vbn vcasn vss weight=16 width=23

* switch pair
Xswitchp drain_p gp tail vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf=1 ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)} $ width set per weight for one switch vgs at every weight, short for speed
Xswitchn drain_n gn tail vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf=1 ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)} $ matches switchp

* output cascodes
Xcascodep dp_out vcasout drain_p vss sky130_fd_pr__nfet_g5v0d10v5 w={20*weight/16} l=0.5 nf=1 ad={20*weight/16*0.29} as={20*weight/16*0.29} pd={2*(20*weight/16+0.29)} ps={2*(20*weight/16+0.29)} $ thick oxide takes the output swing, minimum l for a small source node
Xcascoden dn_out vcasout drain_n vss sky130_fd_pr__nfet_g5v0d10v5 w={20*weight/16} l=0.5 nf=1 ad={20*weight/16*0.29} as={20*weight/16*0.29} pd={2*(20*weight/16+0.29)} ps={2*(20*weight/16+0.29)} $ matches cascodep

* keep-alive sinks
Xkeepp keep_p vbn vss vss sky130_fd_pr__nfet_01v8 w={9*weight/16} l=2.2 nf=1 ad={9*weight/16*0.29} as={9*weight/16*0.29} pd={2*(9*weight/16+0.29)} ps={2*(9*weight/16+0.29)} $ half a quarter unit gives 1/8 of the cell current
Xkeepn keep_n vbn vss vss sky130_fd_pr__nfet_01v8 w={9*weight/16} l=2.2 nf=1 ad={9*weight/16*0.29} as={9*weight/16*0.29} pd={2*(9*weight/16+0.29)} ps={2*(9*weight/16+0.29)} $ matches keepp
Xkeepcasp drain_p vcasn keep_p vss sky130_fd_pr__nfet_01v8 w={9*weight/16} l=0.5 nf=1 ad={9*weight/16*0.29} as={9*weight/16*0.29} pd={2*(9*weight/16+0.29)} ps={2*(9*weight/16+0.29)} $ array cascode scaled, shields vbn from the switch drain
Xkeepcasn drain_n vcasn keep_n vss sky130_fd_pr__nfet_01v8 w={9*weight/16} l=0.5 nf=1 ad={9*weight/16*0.29} as={9*weight/16*0.29} pd={2*(9*weight/16+0.29)} ps={2*(9*weight/16+0.29)} $ matches keepcasp

.ends switch_cell
