.subckt dac_cell d clk tail outp outn vhi vclamp_lo vcasout vbn vcasn vcommon vdd vss weight=16

* narrow switches run at a lower current density, because the narrow-width effect raises their threshold
.param width={weight == 16 ? 23 : weight == 8 ? 11.6 : weight == 4 ? 6 : weight == 2 ? 3.6 : 2.2}

Xlatch d clk q qb vdd vss retime_latch
Xdriver q qb gp gn vhi vclamp_lo vdd vss limit_driver
Xswitch tail gp gn outp outn vcasout vbn vcasn vss switch_cell weight={weight} width={width}

* dummy gate load
* the dummies sit on vcommon, a low-impedance node at the common node's level, not on the cell's own tail,
* whose current in the 1 lsb cell is 1/16 of a thermometer cell's and whose level their charge would move
Xdummyp vcommon gp vcommon vss sky130_fd_pr__nfet_01v8 w={23.42-width} l=0.15 nf=1 ad={(23.42-width)*0.29} as={(23.42-width)*0.29} pd={2*(23.71-width)} ps={2*(23.71-width)} $ the width missing to the 16 lsb switch plus 0.42 um in every cell, at the switch's own source level, so its gate charge follows the switch at every corner
Xdummyn vcommon gn vcommon vss sky130_fd_pr__nfet_01v8 w={23.42-width} l=0.15 nf=1 ad={(23.42-width)*0.29} as={(23.42-width)*0.29} pd={2*(23.71-width)} ps={2*(23.71-width)} $ matches dummyp

.ends dac_cell
