Design notes
============

Each design failure met so far, with its cause and the fix. Figures come
from schematic simulations at the corner named.

Cell
----

Switch gate level
   With vhi at 1.38 V the switch common node sat at 0.53 V (tt) and
   0.45 V (ss_cold) during switching. The 20 x 0.15 um switch needs
   Vgs = 0.86 V (tt) and 0.93 V (ss_cold) at 251 uA, because the short
   channel and the body effect at 0.6 V of source bias raise its
   threshold. vhi now comes from a replica of the switch at the same
   density and sits at 1.47 V (tt). At ss_cold it was 1.489 V, above the
   1.47 V budget, until the replica was retuned (vhi above 1.47 V at
   ss_cold, below).

Off-side switch drain
   With vcasout at 2.4 V the off-side drain rose to 1.33 to 1.38 V, because
   the output cascode carries only the keep-alive current there and its Vgs
   falls to 1.05 V. vcasout was lowered to 2.26 V (tt), which centres the on
   and off drains around 1.1 V (1.03 and 1.20 V at tt).

Switch gate creeping below vlo
   The pfet clamp turns off in subthreshold, so after a fall the gate kept
   drifting from 0.90 to 0.76 V over 3 ns and every edge started from a
   data-dependent level. A 0.42 x 0.5 um lvt bleed from vhi, with its gate
   at vclamp_lo, now holds the gate within 1 mV of vlo after 1 ns.

Low crossing
   The gate crossing sat at 1.32 V and the common node dipped 55 mV. The
   pull-down was narrowed from 2 to 0.6 um, which lifted the crossing to
   1.36 V and cut the dip to 33 mV for 17 ps of extra delay.

Binary cells late
   A dummy gate load of the whole missing switch width made the 1 LSB cell
   7.6 ps late, because a dummy gate held at vss is always inverted and
   carries more charge than a switching gate. The dummy is now 0.8 of the
   width missing to the 16 LSB switch plus 0.42 um in every cell, and the
   skew is below 0.5 ps.

The figures below come from the timing bench (bench/timing.sp), schematic,
at the corner named. "First cut" is the circuit of commit 6865de4 run with
the same deck.

vhi droop at a full-scale step
   In the first cut vhi dipped 11.7 to 14.0 mV at a full-scale step and 1.2
   to 2.2 mV was left at the next latch opening. The step drew about 0.55
   pC (tt), and the 800 um follower at 1.2 mA has about 23 mS (tt), so its
   43 pF recovered with a time constant near 2 ns. Of the 37 fC a rising
   gate drew from vhi (tt), 15 fC went on through the 8 um clamp, which
   charged its own drain up to vhi and conducted to vss while the pull-down
   was still on. The clamps are 4 um wide now, vhi has 60 pF, and the
   follower is 1600 um at 2.4 mA, which raises the power at tt from 22.5 to
   26.1 mW (sfdr bench). The droop is 6.3 to 7.9 mV and 0.36 to 0.79 mV is
   left at the next opening. Half a period after the step, at the clock
   rise, 2.1 to 3.0 mV is still there. A larger capacitor alone lowers the
   droop but slows the recovery, because the residual grows with C until C
   reaches the follower's gm times the time to the next opening (about 140
   pF at ff_hot). A 1.8 mA follower left 1.28 mV at ff_hot.

vhi above 1.47 V at ss_cold
   vhi was 1.481 V at ss_cold in the timing bench. The common-node
   replica's native diode is now 46 um wide (16 um before) and its triode
   2.6 um long (1.7 um), which shifts the replica's drop from the diode,
   whose drop grows at the slow corner, to the triode, whose drop grows at
   the fast corner. In the timing bench vhi is now 1.465 V (tt), 1.468 V
   (ss_cold) and 1.479 V (ff_hot).

vclamp_lo spike
   vclamp_lo rose 32 to 43 mV at a full-scale step. The clamps' gate
   capacitance couples the fast rising gate into vclamp_lo, and the
   trailing falling gate takes most of that charge back, so the spike was
   a transient of little net charge on 2 pF. With the clamps halved and
   14 pF the spike is 3.5 to 5.0 mV and about 0.01 mV is left at the next
   opening. The replica's four clamps are halved with the driver's, so
   vclamp_lo falls by about 40 mV and vlo stays within 10 mV of its old
   level (0.945 V at ss_cold).

Wrong-way kick
   A gate that is about to fall first rose 67 mV above vhi (tt), and the
   output moved 9.1 to 10.1 LSB the wrong way before a full-scale step.
   The pull-up's gate-drain capacitance couples the part of the drive edge
   that comes after the pull-up has turned off into a gate that nothing
   holds, because the narrow pull-down starts late. Narrowing the pull-up
   from 6 to 4 um cut the kick to 43 mV (tt) but raised the skew to 7.8 ps.
   Each gate now carries a 3 um pfet with source and drain on the gate and
   its gate on the opposite drive node, which couples the opposite edge at
   the same time. The output moves 0.85 LSB (tt), 2.3 LSB (ss_cold) and
   0 LSB (ff_hot) the wrong way. In probe runs at tt with 1, 1.5 and 2 um
   pfets it moved 5.4, 4.1 and 2.9 LSB.

Turn-on before turn-off
   The switch-gate crossings of the cells switching at one edge spread
   3.7 ps (ff_hot) to 7.4 ps (ss_cold), cells turning on crossing first.
   The latch's writep gate was the line itself, driven by the decoder's
   buffer, while writen's gate came from a minimum inverter, so the two
   write devices were driven from unequal impedances when the tail turned
   on. Both write gates now come from equal inverters of twice the old
   width (db from d, a true copy from db) with equal loads, and the spread
   is 0.11 ps (tt), 1.99 ps (ss_cold) and 0.17 ps (ff_hot).

Narrow switches
   With the 16 LSB current density at every weight, the common node of the
   1 LSB cell sat at 0.519 V at ss_cold (2 LSB 0.538 V, 4 LSB 0.552 V,
   16 LSB 0.558 V with vhi at 1.482 V), because the narrow-width effect
   raises the threshold of a 1.25 um switch. With vhi under 1.47 V even
   the 20 um switch would fall to 0.549 V. The switches are now 23, 11.6,
   6, 3.6 and 2.2 um wide for 16, 8, 4, 2 and 1 LSB, chosen from DC runs
   of one switch at ss_cold, and the common nodes of all weights sit at
   0.554 to 0.557 V at ss_cold with vhi at 1.468 V (a static deck of the
   whole DAC at code 255).

The notes below come from the second round of cell work, on the review of
the signed-off design (doc/design_review.rst, E1 to E14). Unless a note
says otherwise, a figure comes from the schematic with the extracted
cs_array, from the bench and corner named, on the circuits of commit
f593549.

Thin-oxide transients
   The kit gives the range in which the models of its 1.8 V devices hold as
   VDS and VGS of 0 to 1.95 V, magnitudes for the pfet (SKY130 PDK
   documentation, Device Details, sections 1.8V NMOS FET and 1.8V PMOS FET,
   Operating Voltages where SPICE models are valid), and gives no transient
   allowance beyond it. At ff_hot the core supply is 1.98 V, already 30 mV
   beyond that range, and the thin_oxide row holds the supply states there.
   A switching node must stay within 5 % of the documented 1.95 V, that is
   no node may put more than 2.05 V across a device whose other terminal
   sits on the opposite rail (70 mV over vdd or below vss at ff_hot), and
   no single excursion may stay more than 20 mV beyond a rail for longer
   than 100 ps, 2.5 % of the clock period. The timing bench writes every
   clock-buffer, spine, line-buffer, line, latch and driver node to
   oxide.dat and tools/oxide.py prints the peak (oxide_peak_v) and the
   longest excursion (oxide_time_ps). The project rows oxide_peak and
   oxide_time hold them at ff_hot, where the bench reads 2.049 V (on q and
   qb) and 93 ps (on a pass-gate node) on commit d3fcc5c.

   On the circuits of commit 74ca7f3 the bench reads 2.142 V: the latch's
   common node fell 162 mV below vss for about 115 ps at every latch close, q
   122 mV and the drive nodes 121 mV, while dd rose 75 mV and clk_drive
   56 mV over vdd. An overshoot grows with the slope of the edge at the
   input of the stage that makes it and shrinks with the load that the
   stage carries, so a lightly loaded node behind a fast edge is the worst
   case. The kit's own buf_2 puts 79 mV over vdd into 5 fF at ff_hot with
   an 80 ps input edge (probe deck, not committed).

Clock
   The clk pin drives two inverters (2/1 um, then 5/2.5 um), then a 14/7 um
   feed inverter and 250 um of 1.2 um met3 to the middle of the row, where a
   26/13 um inverter drives the spine both ways. Every latch is at most
   half a row from the spine driver and has its own clock inverter for
   clkb. No series resistor is left in the path. The spine carries an
   estimated 1.0 ohm and 5 fF for each 26 um cell pitch. The insertion
   places the latch window on the decoder's lines at 45 and 55 % duty cycle
   (doc/decoder.rst, Line window). Four more delay stages, with gate loads
   that slowed their edges, stood ahead of the feed until commit 0d39ff1;
   they put the latch close within 6 ps of the earliest line at ff_hot
   (Latch close at the earliest line, under Decoder).

   Attempts that did not keep the overshoot within the rule: a 32/16 um
   spine inverter (39 mV over vdd on the spine and 52 mV at ss_cold), a
   complementary pair of spines with a pass-gate splitter at the middle
   (clk and clkb 25 to 70 ps apart at ss_cold, worse with cross-coupled
   alignment inverters), and delay stages with 0.3 um channels (167 mV
   over vdd on their own outputs).

Row order
   The cells sit along the row, left to right from the decoder's side, in
   the order t5 t14 t9 b1 b3 t1 t12 t3 t6 t10 t8 t13 t4 t15 b2 b0 t7 t2
   t11. The thermometer cells turn on alternately on both sides of the
   middle, so the running sum of their positions stays within 5 pitches and
   that of the squared positions, less its mean, within 27 pitches squared
   over the whole code, and a linear or bowl-shaped gradient of clock or
   supply does not follow the code. The binary cells sit at 5 and 6
   pitches from the middle, where the squared position is near the row's
   mean. The order was chosen by a search over the thermometer positions
   that minimised both running sums. The lines, the spine and the output
   buses carry their wire by this order: a line is 43 um plus 26 um for
   each position to the right (4.3 to 51 fF and 18 to 213 ohm of 0.3 um
   met2), and each output bus is 4 um met3 tapped at the middle.

Latch while closed
   The first cut's latch wrote through two nfets on one clocked tail, so a
   line change while it was closed opened a path from the held-high node
   through both write devices to the held-low node, and the held-high
   node fell to 0.886 V at ss_cold. The latch is now a static pass-gate
   latch in two equal halves: each half samples db or dd through an input
   pass gate that is open while clk is low and holds through a pass gate
   from the other half's output while clk is high, so every node is driven
   in both phases and a line change meets only an open gate. bench/
   latch_margin.sp closes the latches, changes every line twice and prints
   the smallest difference between the held-high and held-low node of
   either node pair of any latch (latch_margin_mv), held by the
   latch_margin row at ss_cold over ten samples: 1608.0 to 1608.8 mV of
   the 1.62 V supply (commit d3fcc5c). The latch kickback left open under
   Decoder is gone with it, and the setup the latch needs is that of its
   data inverters (Duty cycle and the line window).

Far lines at ss_cold
   A far line reaches its latch with an edge of about 600 ps at ss_cold,
   because the decoder's buf_2 drives 51 fF of line. Driven straight from
   the line, db and dd settled only 170 ps after the line's 50 % point, and
   the far cells crossed 12 to 20 ps late with the lines 267 to 352 ps
   ahead of the opening (timing bench, ss_cold). Two small inverters now
   square the line up ahead of the db and dd inverters.

Drive nodes below vss
   In the driver's cross-coupled pair, a drive node whose input nfet has
   just turned off floats until its cross-coupled pfet takes it, and the
   other node's fall kicked it 0.12 V below vss at ff_hot. A small pfet on
   the same input as each input nfet now holds it, and the drive nodes stay
   within the rule.

Dummy gate loads
   The dummy gate loads sat on each cell's own tail, whose current in the
   1 LSB cell is 1/16 of a thermometer cell's, so their charge moved the
   tail and the cell current after every step. They now sit on vcommon, a
   node held at the switch common node's level by a copy of the 16 LSB
   switch at its current density (2.9 um at 31 uA from a keep-alive sink)
   with 0.8 pF of MOS capacitance. With the whole missing width plus
   0.42 um the binary cells cross within 1 ps of the thermometer cells at
   ss_cold and ff_hot (timing bench, nominal). The array_tail bench now prints the tail time
   constant of every cell, each over the conductance of the on switch of
   its weight: 22.6 to 34.4 ps at ff_hot (b0 the largest, extracted
   cs_array), against the 150 ps of the tail_tau row.

Crossing spread over mismatch
   On the first pass-gate latch (commit f809053) the switch-gate crossings
   spread 13.4 to 21.7 ps over ten fixed-seed samples at ss_cold, against a
   latch clock spread of 0.53 ps. Node by node, the pass-gate node's own
   edge (a sigma of 2 to 5 ps from the clock) and the driver's trailing rise
   were the largest parts. Attempts, each three samples at ss_cold and the
   thin-oxide peak at ff_hot (timing bench, probe configurations with the
   changed leaf files):

   =======================================================  ===============  ============
   Change, cumulative                                       Spread (ps)      Peak (V)
   =======================================================  ===============  ============
   pass gates 1.5 um, hold gates 0.84 um, output and data   8.8 to 17.5      2.059
   inverters 3/1.5 um, clock inverter 4/2 um; driver input
   pair 3 um, loads 2.25 um, pull-downs 1.2/0.3 um
   pass gates 2 um, output inverters 4/2 um; input pair     7.9 to 15.1      2.050
   4 um, loads 3 um, keepers 0.84 um, pull-downs 1.7/0.42
   hold gates 0.42 um, clock inverter 6/3 um                7.3 to 12.1      2.079
   hold gates 0.84 um                                       6.8 to 10.3      2.053
   output inverters 5/2.5 um (kept, commit f593549)         6.8 to 10.0      2.049
   =======================================================  ===============  ============

   On the final circuits (commit d3fcc5c) ten samples spread 6.54 to
   9.20 ps at ss_cold, within the 9.5 ps of the skew_mismatch row (Timing
   budget), and the nominal spread is 1.38 ps. The 6 ps aim was not
   reached: it asks for a sigma near 1.15 ps, and every step above that
   buys its spread with larger, faster devices whose edges kick the
   pass-gate node and q closer to the thin-oxide rule.

Timing budget
   The circuit-only spur at 95.70 MHz must stay at -65 dBc or better at
   every corner. tools/timing_budget.py runs the real-number model
   (model/dac_model.sv through tools/model_tone.py) with ideal cells whose
   delays up and down are drawn from a normal distribution with a fixed
   seed, 100 draws for each sigma, and prints the spur that 99 of the draws
   stay below (model, commit d3fcc5c):

   ========  =========  ============================  ============================
   Sigma     No skew    3 ps skew, binary cells late  3 ps skew, every turn-on late
   ========  =========  ============================  ============================
   1.0 ps    -76.11     -76.08
   1.6 ps    -72.10     -72.07                        -66.62
   2.0 ps    -70.21     -70.19                        -65.43
   2.5 ps    -68.33
   ========  =========  ============================  ============================

   A turn-on that lags the turn-off is the costly pattern. With the nominal
   skew at the 3 ps of its row in that pattern, a sigma of 1.6 ps keeps the
   spur 1.6 dB under the goal, and that is the budget for latch, driver and
   switch together. At 1.6 ps the worst edge of one sample spreads 6.5 ps
   in the median over the cells switching at it; the skew_mismatch row
   takes the worst edge of each of ten samples, which at the same sigma
   spreads 8.2 ps in the median and 9.4 ps at the 90th percentile (2000
   trials of the timing bench's six edges with independent cell delays,
   probe script not committed), so the row holds 9.5 ps. The nominal
   design's own turn-on to turn-off difference is under 0.5 ps at tt,
   ss_cold and ff_hot.

95.70 MHz tone on transistors
   bench/sfdr49.sp takes each line's own decoder delay, as the timing bench
   does. On the circuits of commit f593549, with internal nodes saved
   (probe deck), it reads a circuit-only spur of -73.70 dBc at tt,
   -71.23 dBc at ss_cold and -74.19 dBc at ff_hot, all in bin 19, with an
   SFDR of 56.70, 56.56 and 56.69 dBc; on commit d3fcc5c the bench itself
   reads -71.96 dBc (bin 19) and 56.57 dBc at ss_cold. The cause of the
   review's -52.31 dBc is under Benches (Circuit-only spur at 95.70 MHz).

Duty cycle and the line window
   The macro accepts a clock high 45 to 55 % of the period. The timing and
   line_setup benches run it high 45 % below 1.7 V, 55 % above 1.9 V and
   50 % between. The window's bounds, the rows tied to them and the runs
   behind each figure are in doc/decoder.rst (Line window). On the circuits
   of commit d3fcc5c the latch closed 392 ps after the clk rise at ff_hot,
   only 6 ps before the earliest line changed (line_hold 5.6 ps against
   150 ps, and 4.3 ps at the fs, 85 C, 1.98 V crossing), while it opened 943 ps after the
   latest line at ss_cold, where the latch needs about 325 ps. The clock
   tree was cut to put that spare time on the hold side (Clock).

Line loads
   Into the 4.3 fF of the nearest line (t5) the decoder's buf_6 output cell
   put 2.059 V on the line at ff_hot and 2.089 V at the fs, 85 C, 1.98 V
   crossing, and the latch's dd node behind it reached 2.057 V at ff_hot
   (timing bench, commit dacd4ae). The cell's fast internal edge couples
   through its output stage into a line too light to hold it. A probe deck
   of one buf_6, line and latch at that crossing read 2.096 V on 4.3 fF of
   line, 2.079 V on 12 fF, 2.057 V on 25 fF, 2.035 V on 51 fF and 2.026 V
   on 4.3 fF with a further 54 fF of MIM capacitor at the cell. The kit's
   smaller buffers were no better on a short line (buf_1 read 2.058 V on
   4.3 fF). Every line shorter than 480 um now carries a MIM capacitor at
   its decoder end that brings it to 50 fF, the load of the farthest line.
   The latest line is a far one, so the setup end does not move, and the
   near lines now change later at the fast corner, which helps the hold
   end.

Thin-oxide rule at the crossings
   At the fs, 85 C, 1.98 V crossing the timing bench read 2.057 V and 102 ps
   on commit d3fcc5c. With the line loads the peak there moved to the
   latch's pass-gate nodes, which the clock kicks at every close: the clk
   rise couples into the held-high node through the input pfet's gate, and
   the hold pfet pulls it back only once the latch's own clkb has fallen,
   so the excursion lasts about as long as the clock edge at the latch
   plus the clock inverter's delay. Attempts at that crossing (timing
   bench, each on the shortened clock tree and the line loads):

   ==========================================================  =========  =======  ===========
   Change                                                      Peak (V)   Time     Rise
                                                                          (ps)     insertion
   ==========================================================  =========  =======  ===========
   none (two inverters ahead of the 8/4 um feed, 24/12 spine)  2.052      101.8    288.9 ps
   hold gates 0.84 to 1.2 um                                   2.045      103.7    291.3 ps
   latch clock inverter 6/3 to 8/4 um                          2.054      105.8    302.6 ps
   input stage's gate load removed                             2.052      101.9    276.1 ps
   and clk_delay 4/2, feed 12/6 um                             2.051      99.0     269.4 ps
   and hold gates 1.2 um                                       2.046      100.8    271.7 ps
   and clk_input 2/1, clk_delay 5/2.5, feed 14/7 um            2.046      100.0    235.7 ps
   and spine 28/14 um                                          2.050      92.9     228.1 ps
   spine 26/13 um (kept)                                       2.047      96.1     231.6 ps
   ==========================================================  =========  =======  ===========

   A sharper clock edge shortens the excursion and raises its peak, and the
   wider hold gates lower the peak. The kept circuit (commit 0d39ff1) meets
   the rule at ff_hot (2.044 V, 88.8 ps) and at the fs, 85 C, 1.98 V
   crossing of signoff/crossed.toml (2.047 V, 96.1 ps), and its peak at
   every crossing there (timing bench, commit 7dfdb96). The oxide rows
   hold these. With the new clock and hold gates, ten fixed-seed samples at
   ss_cold spread 5.30 to 8.32 ps (skew_mismatch row 9.5 ps, timing bench,
   commit 7dfdb96, 1 313 s of CPU time for the nominal run and the ten
   samples), against 6.54 to 9.20 ps before.

   The rule is not met everywhere (timing bench on commit 7dfdb96,
   signoff/crossed.toml and crossings/dynamic.toml):

   ==================================  ==========  =========  =================================
   Crossing                            Peak (V)    Time (ps)  Node
   ==================================  ==========  =========  =================================
   ss, -20 C, 1.98 V                   2.062       111.0      drive_n, drive_p; sample nodes
   ss, 85 C, 1.98 V                    2.059       109.2      drive_n, drive_p; sample nodes
   sf, -20 C, 1.98 V                   2.072       99.9       drive_n, drive_p
   sf, 85 C, 1.98 V                    2.064       98.5       drive_n, drive_p
   fs, -20 C, 1.98 V                   2.057       93.8       dd
   ff, -20 C, 1.98 V                   2.058       84.2       q, qb
   ss_cold, every 1.62 V crossing      1.69-1.71   115-171    sample nodes
   ==================================  ==========  =========  =================================

   Where the nfets are slow at 1.98 V the driver's drive nodes overshoot
   by 78 to 92 mV on each edge, even before the first clock edge of the
   bench, so the driver's cross-coupled pair, and not the clock, sets the
   peak there. The driver was not changed here: on commit dacd4ae the
   same bench put its drive nodes at 2.070 V (sf, -20 C, 1.98 V) and
   2.056 V (ss, 85 C, 1.98 V), under the nearest line's 2.086 and 2.088 V,
   and the line_hold there read -27.8 and -94.2 ps. At the cold, fast-pfet crossings the latch's own q,
   qb (ff) and dd (fs) nodes go 77 mV over, on their sharpest edges. At 1.62 V the same pass-gate kick at the close stays
   20 mV beyond the rail for 115 to 171 ps because the clock edge at the
   latch is slower, although the node never comes within 0.3 V of 2.05 V.
   The changes of the clock edge above moved it from 142 to 138 ps at
   fs, -20 C, 1.62 V, so a sharper edge alone will not reach 100 ps there.
   Cutting the kick itself needs clk and clkb to switch together at each
   latch, or a pass gate whose two halves kick equally at the close, and
   either change of the latch must be run against skew_mismatch again. The
   rule has rows at every corner and crossing all the same: oxide_time_slow
   at tt and ss_cold and at the five 1.62 V crossings of
   signoff/crossed.toml, and both rows at every crossing of
   crossings/dynamic.toml. Where the table shows it unmet, signoff/pending
   lists the row with its best figure (112.4 ps at tt, timing bench on
   commit 42e551e).

Wrong-way pre-shoot
   The output's wrong-way move before a full-scale step rose from 1.46 to
   2.68 LSB at ss_cold and from 0.31 to 1.23 LSB at tt with the pass-gate
   latch and its clock (timing bench, commit d3fcc5c). At ss_cold the
   driver's drive_n falls from 1.41 to 0.08 V within 50 ps of the latch's
   q, but drive_p, which only the cross-coupled pfet pulls up once
   drive_n is low, takes another 100 ps to rise from 0.15 to 1.50 V. The
   rising switch gate starts on drive_n while the falling one waits for drive_p, so for
   about 100 ps both switches conduct, and the falling gate is kicked
   28 mV above vhi through the pull-up that has just turned off. The
   neutralizing pfets cancel that kick only when the two drive nodes move
   together. The output first moves 6 mV the right way and then 3 mV the
   wrong way before it crosses (the timing bench's saved q, drive_p,
   drive_n and gates of t1 and b0 at ss_cold, commit dacd4ae). A mend would balance the driver's
   two drive edges, which moves the skew and the crossing spread, so it
   was not made here. The pre-shoot is 2.58 LSB at ss_cold, 1.32 LSB at tt
   and 0.69 LSB at ff_hot on commit 7dfdb96 (timing bench).

Bias
----

Turn-around headroom
   pfet_01v8 has a threshold near 1.0 V, which left the turn-around node at
   0.3 V at ss_cold. The turn-around uses pfet_01v8_lvt.

Trim unit headroom
   An lvt self-cascode left the trim units at 0.21 to 0.27 V. Native
   nfet_05v0_nvt cascodes give 0.36 to 0.38 V at every corner.

Trim switches
   Switches above the leg cascodes had 0.86 V of gate drive against a
   0.85 V threshold and dropped 165 mV. They sit below the cascodes now and
   drop 5 mV.

Input cascode at ff_hot
   The wide-swing input cascode collapsed at ff_hot and the full scale rose
   4.3 %. L = 1 um units, wider cascodes and a two-triode bias leave
   +0.55 %. The input cascode still has only 1 mV of margin at ff_hot.

Common-node replica
   A triode-only replica gave 0.51 V (ss) and 0.75 V (ff). A native diode
   over a triode gives 0.56 and 0.65 V.

Stacks with vdd absent
   The vdd-gated triodes left the replica stacks floating when vdd was
   absent (vcasout 0.93 V, vhi 0.46 V). Minimum-size bleeds bring them to
   0.44 and 0.26 V (powerup bench, tt).

Cascode bias and the core supply
   The lower triode of the vcasn stack had its gate on vdd, so vcasn
   followed the core supply. Across 1.62 to 1.98 V the array drains moved
   40 to 70 mV, and at the slow, hot, low-supply crossing the array
   cascode kept -4.6 mV above Vdsat (headroom bench on
   crossings/static.toml, commit 8c839ba). The triode's gate is on vcasn
   now, and nothing in the stack sees vdd. What is left is a temperature
   split: the stack's triodes raise the array drains by 20 to 35 mV from
   cold to hot, more than the quarter's Vdsat rises, while the switch
   common node falls. Attempts that did not help, each run on the worst
   crossings: a high-resistance poly resistor for part of the drop (its
   spread against the transistors moved the array drains 90 mV between
   the slow and fast crossings), a wider diode at the top of the stack
   (more triode drop, so a steeper rise with temperature), and a triode
   gated by vbn, which tracks the quarter's Vdsat but saturates near its
   own Vdsat and gave the same split.

Turn-around input cascode
   The turn-around input was a cascoded diode. Its cascode keeps Vgs - Vds
   of the input device across itself, which needs a threshold above the
   cascode's Vdsat plus both margins; the lvt pfet has 0.27 V at ff_hot,
   so the cascode sat 4 mV into triode there and 97 mV at the fast-nfet,
   slow-pfet, hot, low-supply crossing with the reference at 55 uA. The
   input is a plain diode now. Every turn-around unit is 240 x 4 um, so
   the 0.2 to 0.4 V between the diode's Vsd and the cascoded outputs' Vsd
   costs only 2 %, which the outputs take back by being 2 % wider. The
   untrimmed full scale is 4.006, 3.980 and 4.038 mA at tt, ss_cold and
   ff_hot (extracted array, commit 21a6e7e).

Full-scale drift with the long turn-around
   With the turn-around input as a plain diode, the full scale drifts
   -0.59 to +0.60 % over temperature and supplies at ss_cold (trim bench,
   commit 0629ba9), against -0.28 to +0.26 % with the cascoded input. The
   row allows 2 %, and the plan gave the mirror 0.5 % of it.

Clamp sink at the slow-nfet cold crossings
   With the replica clamps halved, vclamp_lo fell to 0.144 V at the sf,
   cold, low-supply crossing, and its sink kept 34 mV above Vdsat. The
   sink and the vhi sinks now run at a quarter of their density (the rep2
   diode and its copies at L = 0.5 um and twice the width), and the
   replica clamps are 2.6 um wide, 0.65 of a driver clamp, which lifts
   vclamp_lo about 15 mV. The sink keeps 105 mV there (headroom bench on
   crossings/static.toml, commit 92082f6).

Native leg cascodes
   With the long turn-around units the turn node sits lower at the slow
   nfet, cold, low-supply crossings, and the native leg cascodes kept
   53 mV above Vdsat with the reference at 55 uA. They and the reference
   cascode are 1.5 times wider, and the 84-unit cascode is two halves,
   because the kit's native device has no model above 100 um.

vhi recovery
   A 96 um follower took 10.7 ns to recover within 1 mV from 0.2 pC. At
   800 um it takes 2.9 ns.

Duplicate instance
   bias_mirror held two instances named Xmastercas, the pfet feeding the
   master diode and the master's nfet cascode. ngspice accepted both without
   a message. The feed devices are Xmasterfeed and Xmasterfeedcas.

Array
-----

Narrow-width loss
   At L = 2.2 um a 4.5 um device carries 5.6 % (tt) to 8 % (ss_cold) less
   current per width than the 18 um quarter, and a 9 um device 0.5 % less.
   The 1 LSB and 2 LSB sources are 4.74 and 9.05 um wide, which leaves
   0.02 LSB at ss_cold.

Equal rout figures
   At the fs corner (27 C, nominal supplies) the rout bench printed
   18 697.587412 kohm for both outputs, and signoff counted one value for
   the two. The two halves of the bench are mirror images: every cell
   steers to outp at code 255 in the first and to outn at code 0 in the
   second, with the other output on its termination. At fs both halves
   converged to the same held currents to 15 digits (4.52146342104243 and
   4.52146876932602 mA at the two output levels), and signoff keeps equal
   values printed under one name as one. At tt and at the three fs
   crossings of signoff/crossed.toml the halves differ by 2 to 4 kohm, the
   solver's residual (16 272 and 16 276 kohm at tt, 17 253 to 20 290 kohm at
   the crossings). These runs are `signoff sim` of the rout bench at commit
   74ca7f3, the fs corner in a scratch configuration. The bench now prints
   rout_outp_kohm and rout_outn_kohm, one for each output, and rout_kohm
   once, the lower of the two, which the row holds. At fs the three read
   18 698 kohm, at tt 16 276, 16 272 and 16 272 kohm (commit fd599b1, the
   first layout extracted).

Benches
-------

Decoder port order
   d_cosim maps its input vector onto the module's ports in declaration
   order, so a module declaring clk before rst_n ran with the two swapped.
   dac_decoder declares rst_n, clk and code in that order, as the benches'
   vector is written.

Top thermometer line in the linearity sweep
   The linearity deck decoded the code with a ternary B-source expression,
   which never raised line t15, and every sample showed 16 LSB of INL. The
   lines are decoded with the unit step u() now.

Decoder line delay
   d_cosim adds its own output delay of 1 ns when none is given, so the
   lines changed tclkq + 1 ns after the clock, 1.54 ns at tt. The
   d_cosim delay now carries tclkq, the input bridges sample with 1 ps,
   and line t1 crosses 0.535 ns after the clock at tt (probe run of the
   decoder front, commit 8c839ba).

Reset from time zero
   With rst_n low from the start of a run, the co-simulated decoder sees
   no falling edge, so its asynchronous reset never acts and the lines
   stay at 0 V until a code changes them (probe runs at tt and ff_hot).
   Every bench lowers rst_n after 0.3 ns, and the function bench holds it
   over the first two rising edges and checks code 128 in those periods.
   The bridge now shows an unknown line at mid-rail, where the cells
   cannot mistake it for a code. The run of the design review was not
   repeated, so its ff_hot case is not confirmed to be this one.

Clock overshoot and insertion
   The two-stage clock tree of the first cut took 384 to 433 ps from the
   clk pin to the latches at ss_cold, and the clkbuf_16's gate-drain
   feedthrough lifted the latch clock 45 mV above vdd at ff_hot. One
   clkbuf_16 and a 1 kohm poly resistor in series then took 262 and 288 ps
   (rising, falling) at ss_cold, but slowed the latch clock to a 432 ps
   10-90 % edge, which spread the latch clocks 13.5 to 15 ps over mismatch.
   The resistor is gone; the clock tree and the thin-oxide rule are under
   Cell (Clock, Thin-oxide transients).

Transient run time
   ngspice cuts trtol to 1 for XSPICE devices, so the function bench took
   8 minutes at tt. The transient benches set xtrtol=7 and KLU, and the trim
   legs are single devices with one finger for each unit. The sfdr bench
   still takes 8 to 11 CPU minutes against the 6 minutes planned.

Linearity sweep
   The first deck swept the code in one DC sweep, and every one of its 256
   points fell back to gmin stepping from zero volts, at 250 to 763 CPU
   seconds a sample. With gminfactor=100 and bypass=1 a slow-cold sample
   once ended on a false operating point (iref at 0.37 V, 4745 LSB of INL).
   The cause is the predictor of the ngspice DC sweep, which starts every
   point from the last two solutions extrapolated by one step. In a tt run
   started from .nodeset lines at the code-0 solution, Newton alone
   followed the sweep through the flip of the 1 LSB cell (its line at
   0.97 V) and failed at the next point, 18 mV further on, where the
   flipped nodes were started one more flip beyond the rails. 1000
   iterations did not recover it. ngspice then restarts the point by gmin
   stepping from zero volts, and a sweep whose first point needed gmin
   stepping needed it at every later point, even with no line moving.

   The deck now steps the codes in time. Every code is held for 20 ns after
   a 100 ps edge, and backward Euler steps that may double at every point
   (trtol=1e7) end each slot on the DC solution of its code. Slots of 5 and
   10 ns left 0.013 and 0.005 LSB of settling error over codes 0 to 15. The
   output is read where the next edge starts, which is always a time point.
   While the readings fell between time points, code 0 read 0.01 to
   0.11 LSB off, depending on the edge, because linearize had no saved
   point before the first reading.

   The two decks at tt, the DC sweep of commit 6865de4 and the time steps
   of commit 3b8ee47, with the same mismatch seeds (schematic):

   ==========  =======  =======  =======  =======  ===========  =========
   Run         INL old  INL new  DNL old  DNL new  Level diff.  Time old
   ==========  =======  =======  =======  =======  ===========  =========
   nominal     0.0017   0.0021   0.0018   0.0026   0.0019       290 s
   sample 1    0.1240   0.1244   0.1420   0.1427   0.0024       308 s
   ==========  =======  =======  =======  =======  ===========  =========

   Figures are in LSB. The level difference is the largest change of the
   differential output at any code, and the time of the old deck is the
   wall time of its one ngspice process on a loaded machine. The new deck
   took 63 s of ngspice CPU for the nominal run. In the runs of the
   mismatch record (doc/mismatch.rst) a sample took 60 and 88 s of
   ngspice CPU at tt, 57 and 79 s at ss_cold and 55 and 76 s at ff_hot (mean and
   largest, parsing included, with four runs at a time). The first ten
   samples read 0.1466 LSB of INL and 0.1427 LSB of DNL at worst at tt,
   0.1774 and 0.1937 LSB at ss_cold and 0.1461 and 0.1238 LSB at ff_hot,
   against 0.147, 0.142, 0.178, 0.193, 0.146 and 0.124 LSB with the DC
   sweep. The time-out of the linearity bench is 10 minutes (it was 45).

Operating points of the DC benches
   At a fast, cold, high-supply crossing (ff, -20 C, vdd 1.98 V, vddio
   3.63 V) both DC sweeps of the rout bench failed dynamic and true gmin
   stepping, and ngspice fell back to a transient operating point without
   an error, because ngspice 45 runs optran by default. The outputs then
   read 40.4 and 2887 kohm. The linearity, rout and trim benches now start
   every operating point from .nodeset lines that set each latch and driver
   to the state of the code, and optran with a zero step turns the
   transient fallback off. A point then converges by Newton or gmin
   stepping, or the run fails.

   At that crossing the three benches now fail after dynamic and true gmin
   stepping: rout in both halves, linearity at its first operating point
   and trim at the operating point of its run conditions. The trim bench
   had reached that point by source stepping, which fails once .nodeset
   lines hold the latch nodes at full supply. Without the .nodeset lines and
   with source stepping allowed, linearity converged there (nominal,
   0.0149 LSB of INL and 0.0167 LSB of DNL) and so did trim, but rout did
   not. The crossing is not a sign-off corner, and whether the circuit has
   a proper DC state there is still open. The transient operating point of
   the first rout deck read 40.4 kohm at outp, below the 100 kohm limit.
   On the circuits as mended since (commit 0629ba9), the rout bench
   converges there by Newton and gmin stepping and reads 2 841 kohm at
   each output, and the static crossing sweep reached every operating
   point. The linearity and trim benches were not run at that crossing on
   these circuits.

CI run of commit a83abf1
   The clean-clone CI of a83abf1 ended SIGNOFF FAIL after 6879 s, most
   likely because linearity samples of 25 minutes and more passed the
   30-minute time-out of a run; this was not confirmed. The linearity deck
   of that time is replaced (above), and its bench now has a time-out of
   10 minutes.

Noise analysis input
   The noise bench's .noise stopped with "Too many iterations without
   convergence" right after the operating point that the op before it had
   reached. The input source it named, the reference of bench/supplies.sp,
   has no AC value. The bench now names a source of its own (ac 1 on a
   resistor marked noisy=0), apart from the macro, because only the output
   noise is wanted (noise bench, tt).

Noise band
   A sweep of 20 points a decade from 1 kHz ended at 112 MHz, the last
   point below 125 MHz, so the integrated output noise left out a tenth of
   the white band (9.63 against 10.18 uV from each termination). The
   sweep now runs from 1.25 kHz, five decades, and ends at 125 MHz.

CI run time
   CI (.ci/run, which calls ``make check``) runs the tests and then every
   configuration in signoff/. signoff/dac.toml runs on 8 cores, and the
   other configurations run beside it on 2 cores at niceness 5, one after
   another, so they take the cores it leaves idle. Each configuration's
   output is kept in build/ci and printed whole when it ends (the
   Makefile's signoff target). Within signoff/dac.toml, signoff runs the
   spec rows' runs first come first served in row order, locked rows
   first, and the faults check after the spec check, so a long run late in
   the order sets the wall time. CI must stay within 60 minutes on a clean
   clone of 8 cores.

   CI on a clean clone of the merged circuits (commit e00540c) failed after
   4 963 s. The spec check of signoff/dac.toml took 3 594 s and its faults
   check 1 078 s, and the sfdr run at tt gave no value, because its one
   ngspice run had not finished in the bench's 40 minutes. The tone
   takes 1 933 s of CPU time and 2 218 s of wall time on a machine loaded
   with about nine runs (sfdr bench, tt, commit e00540c, schematic with
   the extracted cs_array), and the same tone ran a second time in the
   model bench, with the model_blocks bench's block decks a second time
   as well. The trim bench took about 77 s of CPU time for each of its 11
   at-points at a corner. Four cuts followed, each with the rows' figures
   unchanged:

   * Trim readings. Each reading is an operating point reached by dynamic
     gmin stepping from the latch and driver states of code 255, or the
     run fails. The direct Newton iteration that ngspice tried first
     failed from those states at every operating point of the runs at tt
     and ss_cold and took 7 of an operating point's 10 s, so optran skips
     it; source stepping and the
     transient fallback stay off. The trim sources change in place
     (alter), so the circuit is read once for codes 0 and 31. Each deck
     writes its own temperature and supplies into its header, and every
     deck goes through tools/shared_run.py, so the 11 at-points of a
     corner read one set of nominal readings for each reference current
     and the three at nominal conditions read the nominal run of the
     chosen code: 14 ngspice runs a corner in place of 33.
   * One transistor run per tone and corner. The sfdr bench is a command
     bench (bench/sfdr.py) that runs bench/sfdr.sp through
     tools/shared_run.py and prints the figures the deck and its post step
     printed, under the same names. The model bench runs both tone decks
     and its three block decks through the same runner, and model_blocks
     its block decks, so at each corner the 21.48 MHz tone and the block
     decks run once for the three benches.
   * The function stimulus holds the full-scale steps, each thermometer
     line turned on alone, the carry both ways (127 to 128 and back), each
     binary line and the reset code, 30 codes in 126 ns in place of 50 in
     202 ns.
   * The configurations other than signoff/dac.toml run beside it, at a
     lower priority, in place of after it.

Shared runs
   tools/shared_run.py keys a run by a hash of what ngspice reads: the
   deck, every file it includes at any depth (the corner's header and the
   netlist among them), the decoder binary that d_cosim loads, the
   start-up file, the corner's SIGNOFF variables and the ngspice version.
   Paths and comment lines are left out, so the same deck written into two
   run folders is one key. The first bench to ask runs ngspice under an
   exclusive lock on the key and keeps the outputs in build/runs/KEY, the
   others wait on the lock and copy them. A run that fails or is killed
   leaves nothing under its key, and the next bench to ask runs it again.
   Under a fault the patched files differ, so the fault's runs simulate
   their own. A bench that reads a kept run spends no CPU time on it, so
   the model bench's cpu_s counts only the runs it made itself.

CI budget
   The CPU times below are of one run at one corner, measured with
   ``/usr/bin/time`` around ``signoff sim`` with at most three runs of
   this project at once, on a machine that other work kept at a load of
   7 to 11. They are schematic runs with the extracted cs_array. A run is
   1.4 to 2 times slower on a full machine than alone, and these figures
   lie in that range (the tone took 1 470 s alone in an earlier run).

   ============  ===============  ==================  =================  =========
   Bench         Before (s)       After (s)           Corner             CI runs
   ============  ===============  ==================  =================  =========
   function      628              388                 tt                 3
   trim          about 850        199, 175, 238,      tt, ss_cold,       3 + 2
                                  173, 155            ff_hot, sf, fs
   sfdr          1 933            1 831, shared       tt                 3
   model         about 4 300      2 433               tt                 3
   model_blocks  485              15                  tt                 3 + 3
   linearity     60 to 88         unchanged           tt, one sample     30
   settle        89               unchanged           tt                 3
   rout          39               unchanged           tt                 3 + 6
   headroom      15               unchanged           tt                 3 + 6
   powerup       49               unchanged           tt                 3 + 6
   timing        152              unchanged           tt                 3 + 10 + 6
   line_setup    311              unchanged           ss_cold            1
   ============  ===============  ==================  =================  =========

   The two function runs ran side by side (commit e00540c's stimulus in a
   scratch copy of the deck, and commit 30b788d), both with no wrongly
   converted code. The trim figures are for all 11 at-points of a corner.
   Before, each at-point took 77 s at tt, 64 s at ss_cold and 72 s at
   ff_hot (four at-points, code of commit e00540c); after, commit 76d3638.
   Every reading, chosen code and current of those four at-points at each
   of the three corners was the same before and after to the printed
   digits (the readings at tt to 11 digits), and the runs at sf and fs
   (signoff/trim_corners.toml) read fs_trim 3.9822 to 4.0061 and 3.9813
   to 4.0068 mA and fs_drift -0.61 to +0.62 and -0.55 to +0.75 %. The sfdr figures are the deck bench of commit e00540c
   and the shared run of commit a5829df. The model bench at tt of commit
   a5829df read the sfdr bench's tone
   and ran the 95.70 MHz tone and the block decks; before, it ran the
   21.48 MHz tone as well (about 1 850 s more). It read the sfdr bench's
   figures (transistor_sfdr_dbc 58.87 dBc, transistor_spur_dbc -90.21 dBc)
   and met its four rows at tt (sfdr_gap_db 0, spur_gap_db 2.04,
   sfdr_hf_dbc 56.67 dBc, transistor_spur49_dbc -74.88 dBc). model_blocks
   at tt of commit a5829df then read all three block decks from the model
   bench's runs and printed every figure as at commit e00540c, with
   cpu_s 4 in place of 476 (15 s of CPU time for the bench, the model's
   Icarus runs included). The figures of settle, rout, headroom and
   powerup are from commit e00540c, those of timing (with --samples 0) and
   line_setup from commit fffc3e8, linearity from the mismatch record (Linearity sweep,
   above). "CI runs" counts the runs in signoff/dac.toml, then in
   signoff/trim_corners.toml, the samples of skew_mismatch at ss_cold and
   signoff/crossed.toml. latch_margin (ten samples at ss_cold), logic and
   flow were not measured here.

   CI on 8 cores, estimated phase by phase:

   ===========================  ===========  ======================================================
   Phase                        Minutes      From
   ===========================  ===========  ======================================================
   tests (``make test``)        2.5          591 tests in 144 s (commit a5829df)
   signoff/dac.toml, spec       about 47     21 500 s of CPU time, and a tone chain of 41 to 45 min
   signoff/dac.toml, faults     18           1 078 s in the CI of commit e00540c
   other configurations         0            beside signoff/dac.toml, on idle cores
   total                        about 67
   ===========================  ===========  ======================================================

   The spec check holds about 21 500 s of CPU time: the table's runs, with
   latch_margin, logic and flow taken as about 1 600 s, which is 45
   minutes on 8 cores. Before these cuts it held about 31 000 s. Its
   longest chain is a tone. The sfdr and model rows come after the
   function, trim and linearity rows, whose runs take about 8 minutes on 8
   cores, and a tone then takes 33 to 37 minutes (1 971 and 2 218 s of
   wall time for the two sfdr runs above). The other configurations hold
   about 2 200 s of CPU time (crossed about 1 530 from the table,
   trim_corners 328, and crossed and cs_array took 291 s of wall time
   together in the failed CI), which the idle cores of the tone's tail and of the faults
   check can take. The estimate is therefore about 47 minutes for the spec
   check and about 67 minutes for CI. That is over the 60 minutes asked
   and inside the hard limit of 120, and the aim of 45 is not met. What
   remains is the tone's chain and the faults check, which these cuts do
   not shorten.

   The tone itself cannot be shortened without changing its record. The
   128 periods follow a 36 ns lead-in from the operating point in one
   transient, and ngspice runs one thread. A second process could start
   the second half only from the circuit's state at the seam, which exists
   once the first half has been simulated, and a second half with a
   lead-in of its own would join two records at a seam that the spectrum
   would show. The tone runs can only start earlier, and signoff starts
   runs in row order.

   The sfdr and model benches keep 60 minutes and model_blocks 20. A tone
   took 37 minutes of wall time beside about eight other runs, and a bench
   that waits for another bench's run waits at most for that run.

Device bypass in the tones
   ngspice's bypass option, which the linearity bench uses, cut the CPU
   time of the tone decks at tt by about a third (1 245 s for the
   21.48 MHz tone and 1 380 s for the 95.70 MHz tone, run by hand from the
   decks of the CI of commit 87fbd59), and left the SFDR at 58.87 and
   56.69 dBc. It raised the circuit-only spurs from -92.12 to -70.38 dBc
   (bin 10) and from -75.39 to -69.97 dBc (bin 48). A bypassed device
   keeps its last currents while its voltages move by less than the
   tolerances, which would fit, but the cause was not traced further. The
   tones keep the full device evaluation.

CI of commit 87fbd59
   A clean clone of commit 87fbd59 ran .ci/run in 4 096 s (68 minutes)
   with an empty HOME, while two more tone runs of the bypass check above
   took about 7 minutes of the machine's 8 cores. The tests took 125 s,
   signoff/dac.toml's spec check 3 069 s and its faults check 895 s, and
   signoff/crossed.toml 2 863 s beside them. The 21.48 MHz tones started
   10 minutes into the spec check, after the function, trim and linearity
   runs that the locked rows place ahead of them, and took 32 to 34
   minutes; the 95.70 MHz tones ended 48 minutes into it. The faults check
   is the model fault's model_blocks at three corners, which signoff runs
   two at a time because it shares the 8 cores among the five faults, and
   each takes about 6 minutes on the loaded machine.

   A clean clone of commit ef2afee, with the same circuits and benches,
   ran .ci/run in 3 893 s (65 minutes): tests 113 s, the spec check
   2 788 s and the faults check 985 s of signoff/dac.toml, and
   signoff/crossed.toml 2 512 s beside them. That is over the 60 minutes
   asked and inside the hard limit of 120.

Layout
------

Figures in this section come from the extracted cs_array (capacitance only)
at the typical corner unless a corner is named.

Devices drawn at the origin
   The first script called the kit's nfet generator at each slot, but the
   generator resets the box to the origin, so every device was painted on
   top of the first and Magic extracted a single transistor with several
   lengths. Each device variant is now drawn once in a cell of its own,
   placed with getcell at its slot and flattened into cs_array.

Split slot poly gap
   The poly that joins the gates of the 1 LSB stack and its dummy was
   painted 0.3 um below the gap between them. DRC found poly.2 spacing
   errors and LVS found one vbn gate and two vcasn gates on floating
   poly. The fill now covers the gap itself.

Tail capacitance
   With 1 um met4 buses over the whole array height, tail tracks 1.2 um
   apart and two vss straps in every row, a 16 LSB tail carried 127 to
   139 fF against 63 fF of junctions in the schematic. Buses of 0.5 um that
   span only the cell's own quarters, 0.5 um straps on tracks 1.75 um
   apart and one vss strap per row bring it to 93 to 108 fF. About 22 fF
   of that sits in the drain strips, contacts and via stacks of the four
   quarters, so the plan's 24 fF of wire per tail cannot be held with
   this slot. The tail time constant is 31 ps at worst (ff_hot) against
   its 150 ps budget, and settling moved from 0.544 to 0.561 ns at tt and
   from 0.553 to 0.569 ns at ff_hot.

Ports at the origin
   The bias and supply labels landed at the bottom of the ties and spines
   instead of the top, because the device loop reused the name of the
   array's top edge for a gate-contact flag. LVS still matched, since the
   labels sat on the right metal. The loop variables were renamed.

Source rail fed at two pins
   The first layout fed vss only at two 1.5 x 1 um met3 pins at the top of
   its side spines, and its drop figure held every strap end at 0 V, so it
   read 0.122 mV where an rc extraction put the sources 2.9 to 6.1 mV up.
   The vss metal now ends in a met3 frame that is a pin on all four sides,
   the row straps are 4.8 um wide instead of 3.3 um, and
   tools/drawn_array.py holds only the points inside a vss pin at 0 V. It
   reads 0.166 mV (`make layout`, commit 36a3cac).

Tall array
   8 x 8 slots at 5.2 x 20.6 um made the array 59.7 x 206.2 um, so a bowl
   of fixed curvature acted almost along y alone. The core is 16 x 4 slots
   now, 107.3 x 129.8 um with the ring, the guard ring and the frame. Each
   thermometer cell sits in one pair of mirrored columns, so one met3 join
   connects its quarters, and its round bowl INL is 0.048 LSB against
   0.097 LSB before.

Netlist written by the plan
   tools/array_plan.py wrote spice/cs_array.sp from the same slot map that
   placed the layout, so LVS compared the plan with itself. The netlist is
   hand-written now, a source and a cascode line for each quarter, and the
   plan only checks it against its map (`make test`, `make layout`).

Guard ring corners
   The first guard ring stopped its contact strips 0.3 um short of the
   corners, and the li of two sides met in a notch: KLayout and Magic
   found li.1 and li.c1 width errors at all four corners. The strips run
   from corner to corner of the ring's centre line now, and then li.5
   failed at the corner contacts, which the 0.17 um li did not enclose by
   0.08 um. The ring's li is 0.33 um wide (`signoff run
   signoff/cs_array.toml`, DRC clean at commit 45bbd4c).

GDS cut at a record boundary
   The test that cuts a GDS in half passed until its file grew, and then
   failed: the reader stopped quietly at a record header shorter than
   4 bytes and returned what it had read. It now requires the
   end-of-library record.

Split-slot terminals in the rc extraction (open)
   In the rc extraction of commit 36a3cac the sources of b1 and b0 sit 2.82
   and 1.51 mV above vss, against 0.47 mV for the quarters and 0.13 mV on
   the met2 rail beside them. Each device's source terminal hangs from its
   diffusion by one resistor, 0.97 ohm for a quarter and 70 ohm for b1,
   which at 120 ohm per square is the quarter's whole width but 0.25 um of
   b1's. Whether the split slot's sources really lie higher was not
   settled, and it sets the INL (0.055 LSB) and DNL (0.062 LSB) of the
   nominal cell currents in that extraction (doc/layout.rst).

Crossings
---------

The crossings of the operating ranges are simulated by crossings/static.toml
and crossings/dynamic.toml, which tools/crossings.py writes (``make
crossings``). The static configuration runs the headroom, rout and powerup
benches at every combination of process (ss, sf, fs, ff), temperature (-20
and 85 C), vdd (1.62 and 1.98 V), vddio (2.97 and 3.63 V) and reference (45
and 55 uA), with the passives at the end opposite the process, 64
crossings and tt. The headroom bench sets the trim code that a part takes
at its reference. The dynamic configuration runs the timing and settle
benches with both supplies low or both high, 16 crossings and tt, the
reference at 50 uA because the trim corrects it. The trim bench was not run
at the sf and fs crossings. The worst figure of each bench, schematic with
the extracted cs_array:

====================== ============ ================= ===============================
Figure                 Limit        Worst             Crossing
====================== ============ ================= ===============================
array and cell margin  >= 100 mV    101.5 mV          sf, cold, vdd 1.62, vddio 2.97, 45 uA
array cascode margin   >= 100 mV    104.1 mV          sf, hot, vdd 1.62, vddio 2.97, 45 uA
bias mirror margin     >= 100 mV    105.2 mV          sf, cold, vdd 1.62, vddio 2.97, 45 uA
vddio mirror margin    >= 300 mV    321.7 mV          fs, hot, vdd 1.98, vddio 2.97, 55 uA
rout                   >= 100 kohm  2 426 kohm        sf, cold, vdd 1.62, vddio 3.63, 45 uA
thin-oxide node        <= 1.98 V    1.979 V           fs, hot, vdd 1.98, vddio 2.97, 55 uA
vddio current, no vdd  <= 0.05 mA   0.0026 mA         ff, cold, vddio 3.63
line margin            >= 550 ps    653.9 ps          sf, cold, both supplies low
line hold              >= 150 ps    240.7 ps          fs, hot, both supplies high
rising-edge insertion  <= 210 ps    209.6 ps          fs, hot, both supplies high
falling-edge insertion >= 260 ps    260.7 ps          ss, hot, both supplies low
clock insertion        (300 ps)     268 ps            ss, cold, both supplies low
clock to crossing      (600 ps)     538 ps            ss, cold, both supplies low
skew                   <= 3 ps      2.19 ps           fs, cold, both supplies low
rail peak              <= 10 mV     7.98 mV           fs, hot, both supplies high
rail at next opening   <= 1 mV      0.87 mV           ss, hot, both supplies low
settling               <= 2 ns      0.574 ns          fs, hot, both supplies low
====================== ============ ================= ===============================

The static figures come from ``signoff sim crossings/static.toml headroom
rout powerup`` at commit 92082f6 (the rout bench of that commit), the
settling figure from ``signoff sim crossings/dynamic.toml timing settle``
at commit 2750af7, and the timing figures from ``signoff sim
crossings/dynamic.toml timing`` with the decoder of commit c8ce3bb, each
line with its own delay (16 min of CPU time for the 17 runs). The falling-edge insertion row runs at
the ss low-supply crossings only, line hold and rising-edge insertion at the
high-supply crossings and line margin at the low-supply ones. What failed at the crossings on the way there, each mended
and described above: the array cascode and source split across the core
supply, the turn-around input cascode at fast and hot crossings, the native
leg cascodes and the clamp sink at the slow-nfet cold crossings, the vddio
mirror's vcasout output (298 mV, mended by a 10 % wider vcasout triode), and
the skew of the binary cells (4.5 ps at the fs, hot, low-supply crossing
with dummy loads on vss). signoff/crossed.toml keeps the four worst static
crossings as corners of its own, so CI holds them.

Circuit-only spur at 95.70 MHz
   The circuit-only spur of the 95.70 MHz tone read -52.31 dBc in bin 19 at
   ss_cold in the review, 21 dB above tt. The cause is the fit in
   tools/sfdr.py, not the circuit. The fit searched the delay on a grid of
   quarter samples over the whole record and then refined the best grid
   point. At 49 cycles the cost around the true delay is a small fraction
   of a sample wide, since a tenth of a sample leaves the tone itself at
   -42 dBc in the residual, while a delay one period of the tone away
   (about 84 samples) fits the tone nearly as well and leaves only the
   quantization pattern misaligned, at about -52 dBc. The grid could land
   nearer to that false minimum. The ideal real-number model read
   -51.91 dBc in bin 19 with the same fit, and an exactly delayed ideal
   hold did too at most delays. The fit now takes the delay's candidates
   from the tone's phase, one for each half-period of the tone (the gain
   may take either sign), and refines each (tests/test_sfdr.py, both gain
   signs and four delays at 49 cycles).

   With the mended fit, sfdr49 with the per-line decoder timing reads
   -71.78 dBc (bin 47) at ss_cold on the circuits of commit 74ca7f3, and
   -82.14 dBc (bin 19) when only the dummy gate loads are moved onto an
   ideal 0.6 V node, so the dummies' charge on the binary tails was the
   largest circuit part of that spur. Before the fit was found, that probe
   read the same -52.19 dBc as the unchanged circuit (probe decks, not
   committed). The candidates named in the review (slow edges,
   the 1.46 LSB pre-shoot at ss_cold and the latch kickback) are each
   mended by the cell work above, but none of them set the -52 dBc.

Latch timing in the timing bench
   With a clock spine there is no single latch clock node. tools/timing.py
   takes each latch's own clock (clk_<cell>) and the line at that latch's
   input (d_<cell>), holds each line against its own latch, and prints the
   spread of the latch openings at one edge (clock_spread_ps). At ss_cold
   the decoder's reset reaches the far lines after the first clock rise, so
   a line change before its latch first closes is taken as the reset's and
   is launched by no clock edge. latch_hold.sp and line_setup.sp measure
   each line at its own latch, and their lumped 20 fF line capacitors are
   gone, because dac_core now carries the lines' wire.

Decoder
-------

The figures below come from flow/run.sh (routed layout, extracted
parasitics, 5 % derate) and from the logic bench in Icarus.

Slow set flops
   Synthesis mapped the eight reset-to-one registers (t1 to t8) to
   dfstp_2, whose clock-to-Q rise is 1.31 ns at ss_n40C_1v60 against
   0.69 ns for dfrtp_1, and the worst setup slack was -0.82 ns. With dfbbp
   the slack was -0.62 ns. Set and set-reset flops are now kept out of
   synthesis, so those bits are stored inverted in dfrtp_1 and leave
   through an inverter, and the slack is -0.37 ns.

Output cells resized
   The flow upsized the port buffers to buf_6, while the testbenches
   simulate a buf_2 behind the decoder's clock-to-output. After global
   placement the output cells are set back to buf_2 and marked dont_touch
   (flow/output_cells.tcl).

Reset removal
   With rst_n bounded like a data input (input delay down to 0.2 ns), hold
   repair put a 1.6 ns delay gate on the reset net, whose 1.0 ns slew then
   raised the flops' removal time to 1.17 ns. Reset is asserted without a
   clock, so its hold (removal) check is dropped and only its release is
   timed, by the recovery check.

Line window from the latches' own timing
   With the window of the plan's budgets, 0.45 ns to 1.5 ns after the clk
   rise, the setup slack at the slow corner was -0.374 ns while the hold
   slack at the fast corner was 0.041 ns (commit 3440632). The window has a
   ratio of 3.3, while clock tree, register and output cell take 1.87 ns
   at ss_n40C_1v60 and 0.48 ns at ff_n40C_1v95 (derates included), a ratio
   near 3.9 that no sizing of these cells changes much. A faster path is
   faster at the fast corner too, where hold repair then adds the delay
   back. A trial flow run with a synchronous reset (dfxtp registers, no
   inverters, RTL not committed) still gave -0.16 ns of setup slack with
   0.00 ns of hold slack.

   The two budgets were taken before the clock tree of the cells existed.
   The window is now taken from the latches' timing on transistors: the
   clock insertion to the latches from the timing bench (177 ps at ff_hot,
   287 ps at ss_cold), the latch hold from bench/latch_hold.sp (-7.9 ps at
   ff_hot, taken as 0) and the 200 ps line margin. A line may change
   0.33 ns after the rise and must be valid 2.08 ns after it. With the same
   RTL and flow settings the flow then gives 0.195 ns of setup slack at the
   slow corner and 0.157 ns of hold slack at the fast corner, with no hold
   repair and no routing violation (commit 799788a). On transistors the
   line_margin row holds the arrival at ss_cold and the line_hold row
   (>= 150 ps at ff_hot) the earliest change after the latch close.

Setup end inside the latch's kickback
   The 200 ps line margin let the switching time depend on the arrival:
   at ss_cold the crossings moved 8.7 ps (rising line) with the lines
   200 ps before the opening and 1.05 ps at 500 ps (bench/line_setup.sp,
   commit be3a576). A line that changes in the closed phase kicks the held
   node of the latch, which has not recovered when a late line meets the
   opening. The line margin is now 550 ps (0.92 ps), the setup end counts
   from the clk fall with a 2.0 ns minimum high time and the smallest
   falling-edge insertion at the slow low-supply crossings less 10 ps, and
   the hold end from the largest rising-edge insertion at the high-supply
   crossings plus 10 ps. The line_shift row holds the move under 1 ps at
   ss_cold.

Hold end from the cold fast crossing only
   Taken at fs, -20 C, 1.98 V with the resistor high, the rising-edge
   insertion was 193.4 ps and the hold end 0.355 ns. The 17 dynamic
   crossings (commit 650e2e4) gave 209.6 ps at fs, 85 C, 1.98 V and
   209.1 ps at ss, 85 C, 1.98 V, so the damped clock tree is slowest hot
   at the high supply too. The hold end is now 0.370 ns, and the
   clock_insertion_rise row holds 210 ps at every high-supply crossing.

Decoder too slow for the new window
   Against about 1.70 ns the routed decoder reached 1.885 ns. Its clock tree
   had two levels of clkbuf_8, because the tree builder splits more than
   15 sinks, and took 0.57 ns at the slow corner. A single buffer placed
   by flow/clock_tree.tcl with the tree builder told to skip clk takes
   0.39 ns as clkbuf_16 and 0.36 ns as buf_12. Reset flops with Q_N (dfrbp_1) in place of the inverter made
   the reset-to-one bits slower (1.09 ns from clk to Q_N against 0.96 ns
   for dfrtp_1 and inv_1), so they were not kept. The resizer did not
   touch the inverters, which flow/output_cells.tcl now sets to inv_2, and
   buf_12 in place of clkbuf_16 lowers the load on the clk pin. The setup
   slack is 0.012 ns and the hold slack 0.048 ns (commit c8ce3bb).

Latch kickback on every code change (open)
   Every line change falls in the closed phase, so the latch is kicked on
   every code change. The held-high node dips to about half the supply:
   0.864 of 1.62 V at ss_cold, 0.951 V at tt, 1.055 of 1.98 V at ff_hot
   and 0.992 of 1.98 V at ff, -20 C, res high (runs of the review of the
   line window, W1 to W5, not repeated here). bench/latch_hold.sp checks
   the state only 0.8 ns after the close and the switch gates to 10 mV, at
   three corners and without mismatch. Holding the latch's tail node
   would cut the kick and the sensitivity to late data. This is not
   mended here.

Duty cycle and the row's line load
   The macro takes 45 to 55 % duty cycle, and the far lines of a 500 um row
   carry 45 to 60 fF. With the clock high 1.8 ns and 60 fF on every line,
   the decoder of commit c8ce3bb read -0.438 ns of setup slack at the slow
   corner (-0.038 ns with the clock high 2.2 ns) and 0.103 ns of hold slack
   at the fast corner (flow/run.sh with the SDC of commit 0a8ea80 and buf_2
   output cells). Its buf_2 output cell took 0.62 ns into 63 fF. The window
   bounds were left as they are, and three attempts were made to recover the
   setup end within the decoder, each a whole flow run:

   1. Output cells of buf_4, buf_6 and buf_8 gave -0.239, -0.195 and
      -0.181 ns of setup slack and 0.079, 0.070 and 0.074 ns of hold slack.
      buf_6 is kept (commit 0a8ea80), because buf_8 gains only 14 ps for a
      third more input load and a harder edge on the line.
   2. The stock tree builder in place of the single buf_12
      (CTS_CLUSTER_SIZE 20 and CTS_CLUSTER_DIAMETER 100, with and without
      clkbuf_16 as its only buffer, buf_8 output cells) gave -0.371 ns: its
      clock took 0.19 ns longer.
   3. An inv_6 as the output cell of the reset-to-one lines, which drops
      their buffer stage. Removing the port buffers after global placement
      stopped the flow (EST-0104). Removed before the clock tree, the flow's
      repair put a buf_12 back on the port, and the slack was -0.202 ns.

   Reset flops with more drive do not help. From an ideal clock at
   ss_n40C_1v60 into a buf_4 and 60 fF, dfrtp_1 takes 1.090 ns, dfrtp_2
   1.172 ns and dfrtp_4 1.386 ns, and even a flop without reset (dfxtp_2)
   1.046 ns (OpenSTA on the kit's Liberty). flow_setup stayed at
   -0.195 ns until the window's bounds were derived again from the new
   clock tree of the cells (Window derived again for 45 % duty cycle).

Latch close at the earliest line
   With the clock tree of commit d3fcc5c (six inverters ahead of the feed,
   each small stage loaded with as much gate again) the latch close came
   392 ps after the clk rise at ff_hot and 449 ps at the fs, 85 C, 1.98 V
   crossing, and the earliest line reached its latch only 5.6 ps after the
   close at ff_hot (timing bench, commit dacd4ae). Those stages had been
   added to give the far lines' slow edges 450 ps before the opening at
   ss_cold, and the buf_6 output cells then took that need away. With four stages
   removed and the feed and spine strengthened (Clock), the rising-edge
   insertion is 214.8 ps at ff_hot and at most 260.7 ps at the high-supply
   crossings (ss, 85 C, 1.98 V), and line_hold reads 210.1 ps at ff_hot and
   at least 186.2 ps at those crossings (timing bench, commit 7dfdb96).

Window derived again for 45 % duty cycle
   The bounds of doc/decoder.rst (Line window) replace those of commit
   0a8ea80, and flow_setup is met: 0.039 ns of setup slack at the slow
   corner with the clock high 1.8 ns and 0.006 ns of hold slack at the
   fast corner (flow/run.sh, commit 591a137). Four settings were run, each
   a whole flow run:

   ==========================================  ==============  =============
   Bounds (close, opening, line margin)         Setup slack     Hold slack
   ==========================================  ==============  =============
   300 ps, 350 ps, 400 ps (first estimate)      0.091 ns        -0.034 ns
   250 ps, 270 ps, 400 ps                       -0.004 ns       0.018 ns
   250 ps, 270 ps, 375 ps (commit 49729be)      0.028 ns        0.018 ns
   261 ps, 248 ps, 350 ps (commit 591a137)      0.039 ns        0.006 ns
   ==========================================  ==============  =============

   The stock flow's hold repair found 19 endpoints short in the first run
   and could not mend them, because each path ends in a fixed buf_6
   output cell, so the clock insertion was lowered instead (Clock). The
   second and third settings took the insertion from spot runs at fs,
   -20 C, 1.62 V and fs, 85 C, 1.98 V, where the earlier sweep had found
   the ends. The full sweep of crossings/dynamic.toml then found the
   opening earliest at ff, -20 C, 1.62 V (248.2 ps) and the close latest at
   ss, 85 C, 1.98 V (260.7 ps), so the bounds were widened to those, and
   the line margin was brought to the setup need (325 ps) and 25 ps.
   Both ends now keep less than 40 ps. The routed decoder's latest line at
   the slow corner and its earliest at the fast corner lie 1.22 ns apart,
   and the clock tree gives none of that back: its smallest falling-edge
   insertion at 1.62 V lies 12.5 ps below its largest rising-edge
   insertion at 1.98 V.

False spur at 95.70 MHz
   With buf_6 output cells into the 20 fF lines that the testbenches then
   carried, the transistors' circuit-only spur at 95.70 MHz read
   -51.86 dBc in bin 19 at tt, against -73.34 dBc in bin 47 with buf_2
   cells (model bench at tt, commit 561ef2a, and a rerun of its tone49 deck
   with buf_2 cells), and the model read -51.79 dBc in bin 19 at ff_hot.
   The model moved from -51.7 to -80.9 dBc when every cell's delay moved by
   6 ps, which no circuit does. tools/sfdr.py fitted the ideal hold's delay
   by the lowest point of a 0.25-sample grid and refined only that point.
   The grid point nearest the true delay can lie 0.125 sample off, which
   is 0.0094 rad of the tone's phase at bin 49, so a grid point a whole
   tone period (83.6 samples) away could fit the tone better, and that shift
   leaves the quantization pattern of the codes, about -52 dBc in bin 19,
   as the residual. A test tone with a -75 dBc spur in bin 33 read -51.9 to
   -54.7 dBc at 48 of 100 delays from 0 to 1 period. Every local minimum of the grid is now refined (commit 20fb8d0).
   On the same data the spur reads -74.03 dBc with buf_6 into 20 fF and
   -73.34 dBc with buf_2 at tt, -71.92 dBc at ss_cold (model bench,
   commit 4a0767f), and the model -74.01 dBc at ff_hot. The review's -52.31 dBc at ss_cold (bin 19) is
   likely the same false spur; its data was not at hand to recompute. The
   lines carry 60 fF in bench/decoder_front.sp and in the model's steps
   deck (commit 4a0767f), the load the SDC gives them, so the line's delay
   and edge in the testbenches match the flow's.

Unknown test in the logic bench
   In Icarus, $isunknown on a concatenation inside an automatic task
   returned 1 for the known vector 19'b0000000000000010000, so every check
   of a correct output failed under the off-by-one fault. The bench tests
   a vector with ``^bits === 1'bx`` and single bits against 0 and 1.

Model
-----

The attempts below compare the circuit-only spur of the model with that of
the transistors at tt, 21.48 MHz (-77.94 dBc, bin 33). Each comes from the
currents, admittance, steps and tone decks of the model bench, run once by
hand at tt with the corner's header (schematic blocks, extracted cs_array),
with the parameter extraction of that attempt applied to the same results. The model
cells of every attempt carry the measured cell currents, output admittance
and per-cell switch-gate delays, and a rail delay of 39 fs (up) and 48 fs
(down) per other cell switching.

Settling fitted by shape (attempt 1)
   The settling of each weight was fitted by least squares to its step
   (the 16 LSB cells to the step to code 128, each binary cell alone), and
   the rail modulation as two exponentials per switching cell fitted to the
   steps of 4 and 8 thermometer cells (gain 102 ppm, 9 ps and 1.43 ns). The
   model read -87.73 dBc at bin 63. Scaling the rail gain by 3, only as a
   check of the mechanism, moved the spur to bin 33 at -81.9 dBc, and no
   fitted rail of these steps came near the transistors.

Rail shape measured point by point (attempt 2)
   The rail modulation was solved on a 25 ps grid as the common step shape
   plus the output times the number of cells switching times a rail shape,
   from all 34 steps of thermometer cells alone, and the binary cells' start
   was taken per direction. The model read -88.10 dBc at bin 63. The rail
   shape dips to about -90 ppm per cell 0.2 ns before the crossing, peaks at
   46 ppm 0.7 ns after it and decays with about 1.5 ns. Zeroing the rail moved the model spur by 0.1 dB, so the rail
   is not what sets the transistors' spur.

Steps placed by area (attempt 3)
   Setting the binary cells' delays equal to the 16 LSB cells' moved the
   model spur by 12 dB, so the spur follows the timing of the binary cells
   against the thermometer cells. Their shape fit had put the small cells'
   current steps 40 to 80 ps after their gates cross with no settling, which
   matches the 50 % crossing (b0 is 26 to 50 ps late there) but not the
   area: by area the transistors' binary steps are 9 to 48 ps earlier than
   the fitted ones. Each step is now moved so that the model's step, rail
   included, has the area of the transistors' step over its window. The
   model reads -76.96 dBc at bin 33, and its residual spectrum follows the
   transistors' bin by bin (bins 33, 55, 51, 29, 21, 53, 41 and 23 within
   1.2 dB and 25 degrees). Zeroing the rail then moves the spur by 0.5 dB.
   The rail shape within 0.2 ns before the crossing (down to -580 ppm per
   cell at tt) is poorly conditioned, because the cells' own skew dominates
   there.

The transistors' spur therefore comes from the skew of the binary cells
against the thermometer cells at the output, measured by area, not from the
switch gates (whose crossings agree within 1.2 ps) nor mainly from the rail
disturbance. The odd harmonics follow because the binary code changes at
almost every sample while the thermometer cells carry the tone.

Settling fits that ran off
   The two-time-constant fit of each weight's settling returned a tail
   fraction of 0 at every weight, with time constants of 0.06 to 0.12 ps
   for the 4, 2 and 1 LSB cells and of 8 ns to 3 us for the unused slow
   terms (model_blocks bench at tt, commit 74ca7f3 circuits). The fit
   descended from one start point in the logarithm of each time constant,
   and once a time constant is much shorter than the 113 ps output pole the
   cost no longer changes, so the descent stalled there. A scan of one time
   constant per weight, with the starts fitted at each trial, showed clear
   minima at 42, 40, 45, 59 and 84 ps for 16 to 1 LSB. The slow term and the
   tail fraction left the model, the parameter file and the bench, and
   each weight is fitted with one time constant searched over 2 ps to 1 ns
   (doc/model.rst). The model's spur moved from -76.96 to -77.39 dBc at tt
   (model_blocks bench, decoder lines of buf_2 into 20 fF).

Model bench run time
   The block decks took 749 s of CPU time at tt, most of it in the steps
   deck of 64 periods. Only t1, t8, t15 and the binary cells now switch
   alone, and the steps are held two periods, 30 periods in all, which
   separates the cell delays from the rail delay as before. The fitted time
   constants agree within 0.01 ps and the model's spur within 0.02 dB at
   tt, and the short bench takes 416, 420 and 393 s of CPU time at tt,
   ss_cold and ff_hot (commit abef70b), on a machine shared with other runs.

Circuit fault through the model
   The fault dummy_load_on_one_gate_model failed to fail the model_spur
   row in CI at commit dacd4ae. With the dummies on vcommon, the thermometer
   cells' dummies are 0.42 um wide, so moving one of them from gn to gp
   barely moves those cells, and the binary cells it does move weigh 1 to
   8 LSB of 255. The model's 21.48 MHz spur moved only from -92.24 to
   -89.67 dBc, while the spread of its cell delays grew from 1.097 to
   8.145 ps (model_blocks bench at tt, commit dacd4ae circuits, the fault
   in a patched copy; 1.218 ps without the fault at ss_cold). The model's
   delays now have their own project row, model_delay_spread, at the skew
   row's 3 ps, and the fault is caught on it. The model_spur row stays at
   -70 dBc.

Trim
----

Trim ratio at the fs corner
   At the fs process corner, 27 C and nominal supplies, the ratio of the
   readings at trim codes 31 and 0 lay 0.67 to 0.75 steps below 115/84, and
   the trim script refused every fs part as swapped readings, because its
   tolerance was 0.4 step. The ratio's error was simulated over process,
   temperature, supplies and mismatch (doc/trim_procedure.rst, Ratio
   tolerance): -0.77 to +0.07 steps over the corners, with a mismatch sigma
   of 0.106 step. The tolerance is 1.3 steps now. The script also judged
   the ratio in the order the readings were given, so the same part could
   pass in one order and fail in the other (0.50 step low in code order is
   0.37 step high read backwards), and Python's int() and float() read 1_6
   as 16. The readings are put in code order first, and codes and currents
   must be written as plain decimal numbers.
