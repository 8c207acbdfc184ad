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
each after the insertion of the analog clock tree (clk pin to clk_cells at
50 %). Both bounds are written into flow/constraint.sdc as output delays,
the earliest change against the rising edge and the latest arrival against
the falling edge. The macro takes a 250 MHz clock with a duty cycle of 45
to 55 %, so the clock is declared with a high time of 1.8 ns, where the
latest arrival binds, and flow/run.sh times the routed decoder at 2.2 ns as
well (CLOCK_HIGH_NS):

========================== ========= ==============================================
Bound                      Value     Basis
========================== ========= ==============================================
clk high time              1.8 to    45 to 55 % of 4.0 ns; the flow builds at
                           2.2 ns    1.8 ns and times both
earliest change            0.370 ns  after the rise: largest rising-edge insertion
                                     at the high-supply crossings (209.6 ps, fs,
                                     85 C, 1.98 V, res high), latch hold (0 ps),
                                     150 ps and 10 ps of insertion spread
latest arrival             0.300 ns  before the fall: 550 ps line margin less the
                                     smallest falling-edge insertion at the slow
                                     low-supply crossings (260.7 ps, ss, 85 C,
                                     1.62 V, res low, taken as 260 ps) and
                                     10 ps of spread
output load                60 fF     the far lines of a 500 um row carry 45 to
                                     60 fF; every line takes 60 fF until the row
                                     is placed
code and rst_n input delay 0.5 to    launched on the same rising edge by registers
                           2.0 ns    behind their own clock tree
========================== ========= ==============================================

The line margin comes from bench/line_setup.sp, which moves both line
directions to a set time before the latch opening and prints how far each
switch-gate crossing moves against a run with the lines just after the
close. A line that changes late in the closed phase leaves the latch still
recovering from its kickback when it opens. At ss_cold (schematic, commit
be3a576, 188 s of CPU time for the ten runs) the crossings moved:

============================ ================= ==================
Line before the opening      Rising line (ps)  Falling line (ps)
============================ ================= ==================
1000 ps                      0.30              0.29
800 ps                       0.50              0.48
700 ps                       0.64              0.60
600 ps                       0.81              0.76
550 ps                       0.92              0.85
500 ps                       1.05              0.96
400 ps                       1.40              1.25
300 ps                       2.21              1.76
200 ps                       8.71              3.39
============================ ================= ==================

550 ps is the shortest tested margin that keeps the move under 1 ps, and
the line_shift row holds it there (<= 1 ps at ss_cold). The rows
clock_insertion_rise (<= 210 ps) and clock_insertion_fall (>= 260 ps) tie
the SDC to the analog clock tree at ff_hot and ss_cold.
crossings/dynamic.toml holds clock_insertion_rise and line_hold at every
high-supply crossing, line_margin (>= 550 ps) at every low-supply crossing
and clock_insertion_fall at the ss low-supply crossings. Only the maximum
bound binds at the slow Liberty corner and only the minimum bound at the
fast one, although both are applied at both.

Every timing figure carries a 5 % derate, early and late. The outputs leave
the decoder through sky130_fd_sc_hd__buf_2 cells, which the flow keeps at
that size because the testbenches simulate the same cell at transistor
level (bench/decoder_front.sp).

Latch hold
----------

bench/latch_hold.sp drives the nineteen lines of dac_core from buf_2 cells
through 20 fF, with the clock through the macro's own clock buffer. The
lines are set while the latches are open, the clock rises once, and every
other line then rises while the rest fall. A run passes when every switch
gate stays within 10 mV of its level at the latch close (clk_cells at 50 %
rising) until 0.8 ns after it, and every latch ends that time holding its
state with at least 90 % of vdd between q and qb. The first run, with the
lines about 250 ps after the close, must pass. Five halvings of -128 to
128 ps follow, and the bench prints the time from the close to the earliest
line at 50 % in the last run that passed (latch_hold_ps). The true hold
lies up to 8 ps below the printed value.

========= ============= ===========
Corner    latch_hold_ps CPU time
========= ============= ===========
tt        -7.9          49 s
ss_cold   -16.0         79 s
ff_hot    -7.9          58 s
========= ============= ===========

The hold is negative because a line passes two inverters inside the latch
before it reaches the write pair. A line that changes well after the close
still pulls the held high side of the latch down by about 0.84 V at tt for
about 250 ps, through its write device into the floating tail node, while
the switch gates move 2 to 3 mV. The criterion is therefore placed on the
switch gates and on the state at the end of the closed half period. The
runs were made with the deck of commit 418a362 (schematic). The ss_cold run
shared the machine with a function run and took 44 s of CPU time alone.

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
drives 60 fF. flow/run.sh at commit 0a8ea80 (routed layout with extracted
parasitics, 83 s wall time) gave:

======================== ========== ========== ========== ========== ======
Figure                   slow,      slow,      fast,      fast,      Limit
                         1.8 ns     2.2 ns     1.8 ns     2.2 ns
======================== ========== ========== ========== ========== ======
setup slack              -0.195 ns  0.205 ns   0.957 ns   1.357 ns   >= 0
hold slack               0.360 ns   0.360 ns   0.070 ns   0.070 ns   >= 0
route violations         0                                           0
======================== ========== ========== ========== ========== ======

The flow_setup row is not met at a 45 % duty cycle with the present window
bounds. The latest line is t7 at the slow corner: 0.38 ns of clock,
0.85 ns from clk to Q of the reset flop, 0.12 ns in the inverter of its
reset-to-one bit and 0.35 ns in the buf_6 output cell, 1.695 ns against
1.500 ns (1.8 ns less 0.300 ns). The setup end would need 0.195 ns more,
that is a latest arrival 0.105 ns before the clk fall in place of 0.300 ns.
The earliest line is b1 at the fast corner: 0.12 ns of clock, 0.21 ns from
clk to Q and 0.11 ns in the output cell, 0.440 ns against 0.370 ns, so the
hold end keeps 0.070 ns. The clk high time moves only the setup end,
because the earliest change counts from the rise, so 2.2 ns is never the
worse of the two. The window's bounds are derived again from the new clock
tree of the cells, and the line loads of the drawn row replace the 60 fF
then (doc/design_notes.rst, Decoder).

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
slow      1.343 ns  1.141-1.343 ns  latest over all lines, ss_n40C_1v60
fast      0.328 ns  0.328-0.385 ns  earliest over all lines, ff_n40C_1v95
typical   0.648 ns  0.553-0.648 ns  latest over all lines, tt_025C_1v80
========= ========= =============== ==========================================

These are the values of commit 0a8ea80. The timing bench figures below
were taken with the decoder of commit c8ce3bb (buf_2 output cells, 25 fF of
load in the flow, slow 1.346 ns, fast 0.307 ns, typical 0.654 ns) and were
not repeated with the buf_6 output cells.

The timing bench (schematic, commit 57df52f, the decoder timing of c8ce3bb)
gave:

=============================== ======== ======== ======== =================
Figure                          tt       ss_cold  ff_hot   Row
=============================== ======== ======== ======== =================
line_margin_ps                  1384.8   680.4    1647.7   >= 550, ss_cold
line_hold_ps                    490.4    1073.8   274.4    >= 150, ff_hot
clock_insertion_rise_ps         196.1    262.5    164.3    <= 210, ff_hot
clock_insertion_fall_ps         206.9    286.4    176.5    >= 260, ss_cold
skew_ps                         1.29     2.15     0.91     <= 3
CPU time of the run             68 s     86 s     74 s
=============================== ======== ======== ======== =================

line_hold_ps is the smallest time from the latch clock (clk_cells) at 50 %
rising to the first line change at a latch input after it, each line
taken against the close of its own clk rise. The function bench at ss_cold with the
same decoder gave 0 wrong codes (worst code error 0.026 LSB, 251 s CPU
time).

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
