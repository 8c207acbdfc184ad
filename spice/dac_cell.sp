.subckt dac_cell d clk tail outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss weight=16

Xlatch d clk q qb vdd vss retime_latch
Xdriver q qb gp gn vhi vclamp_lo vdd vss limit_driver
Xswitch tail gp gn outp outn vcasout vbn vcasn vss switch_cell weight={weight}

* dummy gate load
Xdummyp vss gp vss vss sky130_fd_pr__nfet_01v8 w={16.42-weight} l=0.15 nf=1 ad={(16.42-weight)*0.29} as={(16.42-weight)*0.29} pd={2*(16.71-weight)} ps={2*(16.71-weight)} $ 0.8 of the missing switch width matches its gate charge, plus a minimum dummy in every cell
Xdummyn vss gn vss vss sky130_fd_pr__nfet_01v8 w={16.42-weight} l=0.15 nf=1 ad={(16.42-weight)*0.29} as={(16.42-weight)*0.29} pd={2*(16.71-weight)} ps={2*(16.71-weight)} $ matches dummyp

.ends dac_cell
