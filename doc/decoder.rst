Decoder
=======

dac_decoder (rtl/dac_decoder.sv) registers the code on the rising edge of
clk and drives the nineteen lines of the cells. The upper four code bits
become the fifteen thermometer lines and the lower four bits pass straight
through as the binary lines. The retiming latches of the cells take the
lines while clk is low, so a code sampled at one rising edge steers the
output from the following falling edge, one and a half periods later.

Ports
-----

========== ========= ======================================================
Port       Direction Function
========== ========= ======================================================
clk        in        250 MHz clock, rising edge
rst_n      in        asynchronous reset, active low
code[7:0]  in        offset binary code, 0 to 255
therm[k-1] out       line t_k, high when code[7:4] >= k (k = 1 to 15)
bin[3:0]   out       lines b3 to b0, code[3:0]
========== ========= ======================================================

Reset
-----

While rst_n is low the outputs hold code 128: therm is 15'h00ff (t1 to t8
high) and bin is 0. Reset is asserted without a clock. Its release is
timed against clk as a recovery check, so it must be synchronous to clk
outside the macro.

Line window
-----------

Each line must stay put until the latches have closed and must be valid
early enough before they open that the switching time no longer depends on
its arrival. The latches close at the clk rise and open at the clk fall,
each after the insertion of the analog clock tree (clk pin to the latch
clock at 50 %). Both bounds are written into flow/constraint.sdc as output
delays, the earliest change against the rising edge and the latest arrival
against the falling edge. The macro takes a 250 MHz clock with a duty cycle
of 45 to 55 %, so the clock is declared with a high time of 1.8 ns, where
the latest arrival binds, and flow/run.sh times the routed decoder at
2.2 ns as well (CLOCK_HIGH_NS). The timing and line_setup benches run the
clock high 45 % below a vdd of 1.7 V, 55 % above 1.9 V and 50 % between.

========================== ========= ==============================================
Bound                      Value     Basis
========================== ========= ==============================================
clk high time              1.8 to    45 to 55 % of 4.0 ns; the flow builds at
                           2.2 ns    1.8 ns and times both
earliest change            0.421 ns  after the rise: 261 ps of rising-edge
                                     insertion, latch hold taken as 0, 150 ps of
                                     margin and 10 ps of insertion spread
latest arrival             0.112 ns  before the fall: 350 ps of line margin less
                                     248 ps of falling-edge insertion, and 10 ps
                                     of spread
output load                48.5 to   each line's own: its wire (0.1 fF/um), the
                           51.1 fF,  load that brings every line shorter than
                           and 3 fF  480 um to 50 fF, and the latch input
code and rst_n input delay 0.5 to    launched on the same rising edge by registers
                           2.0 ns    behind their own clock tree
========================== ========= ==============================================

The figures behind the bounds come from the circuits of commit 7dfdb96
(schematic with the extracted cs_array), each from one run:

=================================== ========== ================================================
Figure                              Value      Run
=================================== ========== ================================================
largest rising-edge insertion       260.7 ps   timing at ss, 85 C, 1.98 V (crossings/
                                               dynamic.toml); 214.8 ps at ff_hot
smallest falling-edge insertion     248.2 ps   timing at ff, -20 C, 1.62 V (crossings/
                                               dynamic.toml); 331.4 ps at ss_cold
latch hold                          -120.8 ps  latch_hold at ff_hot; the edge of its search,
                                               taken as 0
setup need (line_setup_ps)          325 ps     line_setup at ss_cold (commit 591a137)
=================================== ========== ================================================

The insertion is taken where the supply is the decoder's own: the rising
edge at the high-supply crossings, where the decoder's fast Liberty corner
(1.95 V) times the hold end, and the falling edge at the low-supply
crossings, where its slow corner (1.60 V) times the setup end. Every
process corner is taken at each supply. The rows tie the bounds to the
circuits. clock_insertion_rise (<= 261 ps) holds the rising-edge insertion
at ff_hot and at every high-supply crossing, clock_insertion_fall
(>= 248 ps) the falling-edge insertion at ss_cold and at every low-supply
crossing, line_margin (>= 350 ps) the latest line at its latch at ss_cold
and the low-supply crossings, line_hold (>= 150 ps) the earliest line
change after the close at ff_hot and the high-supply crossings, and
line_shift (<= 1 ps at ss_cold) the setup need itself: the crossings must
move less than 1 ps with the lines 350 ps before the opening. The
crossings' rows are in crossings/dynamic.toml.

bench/line_setup.sp moves both line directions to a set time before the
latch opening and prints how far each switch-gate crossing moves against a
run with the lines just after the close. line_setup_ps is the earliest
arrival at which the move, and that of every earlier arrival, stays under
1 ps. The latch needs its line that far ahead because the line passes four
inverters (two that square the far lines' edges, then the data inverters)
before it reaches the pass gates. At ss_cold (schematic, commit 591a137,
265 s of CPU time for the ten runs) the crossings moved:

============================ ================= ==================
Line before the opening      Rising line (ps)  Falling line (ps)
============================ ================= ==================
1000 ps                      0.000             0.000
500 ps                       0.023             0.025
400 ps                       0.075             0.016
375 ps                       0.186             0.068
350 ps                       0.404             0.099
325 ps                       0.971             0.054
300 ps                       1.963             0.138
275 ps                       3.762             0.277
250 ps                       11.292            0.226
============================ ================= ==================

The setup need is 325 ps, and the line margin adds 25 ps to it. The cells
whose line rises move more than those whose line falls.

The insertion comes from the clock tree of dac_core (doc/design_notes.rst,
Clock), whose stages were sized so that the routed decoder meets both
bounds (Flow). Every timing figure of the flow carries a 5 % derate, early
and late.

Latch hold
----------

bench/latch_hold.sp drives the nineteen lines of dac_core from buf_6 cells,
each into its own wire and load in dac_core, with the clock through the
macro's own clock tree. The lines are set while the latches are open, the
clock rises once, and every other line then rises while the rest fall. A
run passes when every switch gate stays within 10 mV of its level at its
latch's close (the latch clock at 50 % rising) until 0.8 ns after it, and
every latch ends that time holding its state with at least 90 % of vdd
between q and qb. The first run, with the lines well after the close, must
pass. Five halvings of -128 to 128 ps follow, and the bench prints the time
from the close to the earliest line at 50 % in the last run that passed
(latch_hold_ps). The true hold lies up to 8 ps below the printed value.

At ff_hot the pass-gate latch of commit 7dfdb96 reads -120.8 ps (schematic,
106 s of CPU time), the lower end of the search, so its hold lies at or
below that. The window takes it as 0. A line reaches the pass gates only
after four inverters, and the pass gates are closed by then.

Flow
----

flow/run.sh runs the kit's OpenROAD flow for sky130hd in build/flow with
flow/config.mk, then times the routed result with flow/report.tcl in one
OpenROAD session for each Liberty corner and clk high time (1.8 and 2.2 ns)
and reads the detailed router's count of violations. The slow corner is ss
at -40 C and 1.60 V, the fast corner ff at -40 C and 1.95 V. The printed
setup_slack_ns and hold_slack_ns are the worst of the slow and fast corners
at both high times.

The clock is a single buf_12 at the centre of the flops
(flow/clock_tree.tcl), the inverters of the reset-to-one bits are set to
inv_2 and the output cells to buf_6 (flow/output_cells.tcl). Each line
drives its own load (Line window). flow/run.sh at commit 591a137 (routed
layout with extracted parasitics, about 2 minutes of wall time) gave:

======================== ========== ========== ========== ========== ======
Figure                   slow,      slow,      fast,      fast,      Limit
                         1.8 ns     2.2 ns     1.8 ns     2.2 ns
======================== ========== ========== ========== ========== ======
setup slack              0.039 ns   0.439 ns   1.154 ns   1.554 ns   >= 0
hold slack               0.380 ns   0.380 ns   0.006 ns   0.006 ns   >= 0
route violations         0                                           0
======================== ========== ========== ========== ========== ======

The latest line is t2 at the slow corner, 1.329 ns from the clk pin to its
output cell and 1.649 ns at the port against 1.688 ns (1.8 ns less
0.112 ns). The earliest line is t15 at the fast corner, 0.321 ns to its
output cell and 0.427 ns at the port against 0.421 ns. The clk high time
moves only the setup end, because the earliest change counts from the
rise, so 2.2 ns is never the worse of the two. The stock flow's hold repair
cannot lengthen a path ending in a fixed output cell, so the hold end is
met by the clock insertion, not by the flow.

Clock-to-output in the testbenches
----------------------------------

flow/run.sh also writes bench/decoder_timing.sp, the time from the clk pin
to the inputs of the output cells, and fails when the committed file
differs from the run by more than its rounding (``flow/run.sh --write``
rewrites it). The output cells themselves are left out, because
bench/decoder_front.sp simulates them (buf_6, listed as a cell in
spice/cells.toml), each into its line's estimated wire in dac_core and the
latch input at its end. The decks take the slow value below
a vdd of 1.7 V, the fast value above 1.9 V and the typical value between.
The file gives each line's own rise and fall (latest at slow and typical,
earliest at fast) and, for decks that take one value, the worst over all
lines. The timing and function benches give each line its own: d_cosim
switches after 10 ps and a d_buffer per line adds the rest of that line's
delay for each edge. The other benches take the single value. The line
arrivals count from the clk rise, so they are the same at both high times.

========= ========= =============== ==========================================
Corner    tclkq     Lines           Taken as
========= ========= =============== ==========================================
slow      1.329 ns  1.117-1.329 ns  latest over all lines, ss_n40C_1v60
fast      0.321 ns  0.321-0.383 ns  earliest over all lines, ff_n40C_1v95
typical   0.644 ns  0.543-0.644 ns  latest over all lines, tt_025C_1v80
========= ========= =============== ==========================================

These are the values of commit 591a137. The timing bench with them
(schematic, commit 591a137 at ss_cold and ff_hot, and commit 7dfdb96 with
the decoder timing of 49729be at tt) gave:

=============================== ======== ======== ======== ==================
Figure                          tt       ss_cold  ff_hot   Row
=============================== ======== ======== ======== ==================
line_margin_ps                  1471.3   600.2    1923.6   >= 350, ss_cold
line_hold_ps                    414.4    969.9    209.1    >= 150, ff_hot
clock_insertion_rise_ps         259.2    354.6    214.8    <= 261, ff_hot
clock_insertion_fall_ps         248.7    331.4    212.4    >= 248, ss_cold
skew_ps                         1.05     1.38     1.13     <= 3
oxide_peak_v                    1.872    1.713    2.044    <= 2.05, ff_hot
oxide_time_ps                   112.4    170.7    88.8     <= 100, ff_hot
CPU time of the run             135 s    110 s    118 s
=============================== ======== ======== ======== ==================

line_hold_ps is the smallest time from the latch clock at 50 % rising to
the first line change at a latch input after it, each line taken against
the close of its own clk rise. The function bench on commit 7dfdb96
gave 0 wrong codes at ss_cold (worst code error 0.021 LSB, 600 s of CPU
time) and at ff_hot (0.047 LSB, 627 s).

Logic bench
-----------

bench/logic.py compiles bench/logic/dac_tb.sv with the decoder and the
real-number model (model/dac_model.sv) in Icarus and runs it. The bench
steps through every code up and down, each 16 LSB boundary and the
mid-scale carry in both directions, full-scale steps and 200 codes from a
fixed seed. 20 ps before each falling edge it makes two checks. Each of the
nineteen lines (t1 to t15, b3 to b0) is compared bit by bit with the
encoding of the code registered at the last rising edge, and a wrong line
counts one failure for each line and check. v(outp) - v(outn) is compared
with the ideal value of the code steered since the previous falling edge,
within a quarter of one code step. Both checks also fail on an unknown
decoder output. Reset is asserted at power-up and once in the middle of the
sequence, and the decoder's outputs are counted for unknown bits and checked
for code 128 each time. The bench prints failures and reset_unknowns, and
fails without both.

The output check alone cannot see lines in the wrong order, because the
model's thermometer cells carry equal currents, so the line check is the one
that catches a rearranged decoder. tests/test_logic.py runs the bench on
copies of the decoder with the thermometer lines reversed and with t1 and t2
swapped, and both fail. The model runs with a 500 ps step in this bench
(``+model_step_ps=500``), since its outputs are exact at each of its own steps
and a check needs only the level settled 2 ns after the cells switch.

=================================================  ========  ==========
Run (bench/logic.py, commit 27ad604)               failures  line checks
=================================================  ========  ==========
decoder as committed                               0         778
tests/faults/thermometer_compare_off_by_one.patch  1451      778
tests/faults/thermometer_lines_swapped.patch       98        778
=================================================  ========  ==========

Each run also makes 777 output checks and reads reset_unknowns = 0. With the
off-by-one fault 726 of the failures are output checks and 725 are lines. The
swapped lines (t7 and t8) fail only the line check.
