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
before they open. Both bounds count from the rising edge at the clk pin and
are written into flow/constraint.sdc as output delays:

========================== ======== ===============================================
Bound                      Value    Reason
========================== ======== ===============================================
earliest change            0.45 ns  latch hold plus the latches' clock insertion
latest arrival             1.5 ns   line budget before the latch opens
output load                25 fF    200 um line (20 fF) and one latch input
code and rst_n input delay 0.5 to   launched on the same rising edge by registers
                           2.0 ns   behind their own clock tree
========================== ======== ===============================================

Every timing figure carries a 5 % derate, early and late. The outputs leave
the decoder through sky130_fd_sc_hd__buf_2 cells, which the flow keeps at
that size because the testbenches simulate the same cell at transistor
level (bench/decoder_front.sp).

Flow
----

flow/run.sh runs the kit's OpenROAD flow for sky130hd in build/flow with
flow/config.mk, then times the routed result with flow/report.tcl in one
OpenROAD session for each Liberty corner and reads the detailed router's
count of violations. The slow corner is ss at -40 C and 1.60 V, the fast
corner ff at -40 C and 1.95 V.

The flow bench at commit 3440632 (routed layout with extracted parasitics,
78 s wall time) gave:

======================== ========= ========= ==========
Figure                   slow      fast      Limit
======================== ========= ========= ==========
setup slack              -0.374 ns 0.883 ns  >= 0
hold slack               0.152 ns  0.041 ns  >= 0
route violations         0                   0
======================== ========= ========= ==========

The setup slack is not met. The worst path is line t1: 0.58 ns of clock
tree, 0.83 ns from clk to Q of the reset flop, 0.10 ns for the inverter of
a reset-to-one bit and 0.36 ns in the output cell, 1.87 ns against 1.5 ns.
The design notes give the cause.

Clock-to-output in the testbenches
----------------------------------

flow/run.sh also writes bench/decoder_timing.sp, the time from the clk pin
to the inputs of the output cells, and fails when the committed file
differs from the run by more than its rounding (``flow/run.sh --write``
rewrites it). The output cells themselves are left out, because
bench/decoder_front.sp simulates them. The decks take tclkq_slow below a
vdd of 1.7 V, tclkq_fast above 1.9 V and tclkq_typical between.

========= ========= ==========================================
Corner    tclkq     Taken as
========= ========= ==========================================
slow      1.511 ns  latest over all lines, ss_n40C_1v60
fast      0.378 ns  earliest over all lines, ff_n40C_1v95
typical   0.749 ns  latest over all lines, tt_025C_1v80
========= ========= ==========================================

With these values the timing bench (schematic, commit 3440632) puts line
t8 at 1.76 ns after the clk rise at ss_cold and gives a line margin of
516 ps at ss_cold and 1290 ps at tt.

Logic bench
-----------

bench/logic.py compiles bench/logic/dac_tb.sv with the decoder and the
real-number model (model/dac_model.sv) in Icarus and runs it. The bench
steps through every code up and down, each 16 LSB boundary and the
mid-scale carry in both directions, full-scale steps and 200 codes from a
fixed seed. 20 ps before each falling edge it compares v(outp) - v(outn)
with the ideal value of the code steered since the previous falling edge,
within a quarter of one code step, and checks that no decoder output is
unknown. Reset is asserted at power-up and once in the middle of the
sequence, and the decoder's outputs are counted for unknown bits and
checked for code 128 each time. It prints failures and reset_unknowns, and
fails without both.

At commit 3440632 the bench made 777 output checks with failures = 0 and
reset_unknowns = 0. With tests/faults/thermometer_compare_off_by_one.patch
applied it gives failures = 726.
