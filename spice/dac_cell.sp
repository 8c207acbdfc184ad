.subckt dac_cell d clk tail outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss weight=16

* narrow switches run at a lower current density, because the narrow-width effect raises their threshold
.param width={weight == 16 ? 23 : weight == 8 ? 11.6 : weight == 4 ? 6 : weight == 2 ? 3.6 : 2.2}

Xlatch d clk q qb vdd vss retime_latch
Xdriver q qb gp gn vhi vclamp_lo vdd vss limit_driver
Xswitch tail gp gn outp outn vcasout vbn vcasn vss switch_cell weight={weight} width={width}

* dummy gate load
Xdummyp tail gp tail vss sky130_fd_pr__nfet_01v8 w={22.27-0.95*width} l=0.15 nf=1 ad={(22.27-0.95*width)*0.29} as={(22.27-0.95*width)*0.29} pd={2*(22.56-0.95*width)} ps={2*(22.56-0.95*width)} $ the missing switch width on the cell's own tail, so its gate charge follows the switch at every corner
Xdummyn tail gn tail vss sky130_fd_pr__nfet_01v8 w={22.27-0.95*width} l=0.15 nf=1 ad={(22.27-0.95*width)*0.29} as={(22.27-0.95*width)*0.29} pd={2*(22.56-0.95*width)} ps={2*(22.56-0.95*width)} $ matches dummyp

.ends dac_cell
