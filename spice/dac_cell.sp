.subckt dac_cell d clk tail outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss weight=16

* narrow switches run at a lower current density, because the narrow-width effect raises their threshold
.param width={weight == 16 ? 23 : weight == 8 ? 11.6 : weight == 4 ? 6 : weight == 2 ? 3.6 : 2.2}

Xlatch d clk q qb vdd vss retime_latch
Xdriver q qb gp gn vhi vclamp_lo vdd vss limit_driver
Xswitch tail gp gn outp outn vcasout vbn vcasn vss switch_cell weight={weight} width={width}

* dummy gate load
Xdummyp vss gp vss vss sky130_fd_pr__nfet_01v8 w={18.82-0.8*width} l=0.15 nf=1 ad={(18.82-0.8*width)*0.29} as={(18.82-0.8*width)*0.29} pd={2*(19.11-0.8*width)} ps={2*(19.11-0.8*width)} $ 0.8 of the missing switch width matches its gate charge, plus a minimum dummy in every cell
Xdummyn vss gn vss vss sky130_fd_pr__nfet_01v8 w={18.82-0.8*width} l=0.15 nf=1 ad={(18.82-0.8*width)*0.29} as={(18.82-0.8*width)*0.29} pd={2*(19.11-0.8*width)} ps={2*(19.11-0.8*width)} $ matches dummyp

.ends dac_cell
