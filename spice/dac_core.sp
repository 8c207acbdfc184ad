.subckt dac_core t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref trim4 trim3 trim2 trim1 trim0 outp outn vdd vddio vss

* bias
xbias iref trim4 trim3 trim2 trim1 trim0 vbn vcasn irep1 irep2 vdd vss bias_mirror
xreplica irep1 irep2 vbn vcasn vcasout vhi vclamp_lo vdd vddio vss replica_bias

* current sources
xarray vbn vcasn vss i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_t8 i_t9 i_t10 i_t11 i_t12 i_t13 i_t14 i_t15 i_b3 i_b2 i_b1 i_b0 cs_array

* clock, one buffer and one net to all nineteen latches for equal insertion delay
* the series poly resistor damps the buffer's gate-drain feedthrough, which lifted clk_cells 45 mV above vdd
xclkbuf clk vss vss vdd vdd clk_drive sky130_fd_sc_hd__clkbuf_16
xclkdamp clk_drive clk_cells sky130_fd_pr__res_generic_po w=0.35 l=7.292

* cells
xcell_t1 t1 clk_cells i_t1 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t2 t2 clk_cells i_t2 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t3 t3 clk_cells i_t3 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t4 t4 clk_cells i_t4 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t5 t5 clk_cells i_t5 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t6 t6 clk_cells i_t6 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t7 t7 clk_cells i_t7 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t8 t8 clk_cells i_t8 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t9 t9 clk_cells i_t9 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t10 t10 clk_cells i_t10 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t11 t11 clk_cells i_t11 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t12 t12 clk_cells i_t12 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t13 t13 clk_cells i_t13 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t14 t14 clk_cells i_t14 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_t15 t15 clk_cells i_t15 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=16
xcell_b3 b3 clk_cells i_b3 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=8
xcell_b2 b2 clk_cells i_b2 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=4
xcell_b1 b1 clk_cells i_b1 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=2
xcell_b0 b0 clk_cells i_b0 outp outn vhi vclamp_lo vcasout vbn vcasn vdd vss dac_cell weight=1

* wire loads at 0.1 fF/um, nets along the 19-cell row of about 500 um
cwire_clk_cells clk_cells vss 50f
cwire_outp outp vss 50f
cwire_outn outn vss 50f
cwire_vhi vhi vss 50f
cwire_vclamp_lo vclamp_lo vss 50f
cwire_vcasout vcasout vss 50f
cwire_vbn vbn vss 20f
cwire_vcasn vcasn vss 20f
.ends
