Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. A second review of the plan
added four cases (C1 to C4), the decoder's flow added C5, and a review of
the line window of C5, by a reviewer who had no part in it and worked from
the specification, the plan, the change and short simulations of its own,
added W1 to W5. Each row gives the failing case, its severity,
the fix and the test or run that covers it. "Run" names the first run that
exercised the fix; a row whose test does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A driver pull-down sitting on vlo had 0.72 V of gate drive against a
       0.80 to 0.95 V threshold at ss_cold, so a 16 LSB switch gate fell in
       nanoseconds. A cross-coupled pair inside a 0.45 V span cannot
       regenerate.
     - limit_driver: full-swing cross-coupled pair on vdd, pull-up pfet from
       vhi with its gate at 0 or vdd, pull-down nfet to vss under a
       pfet_01v8_lvt clamp at vclamp_lo.
     - function and settle benches at every corner. Clock edge to switch
       crossing at ss_cold was 436 to 441 ps in a one-cell characterisation
       deck with ideal bias, which is not among the committed benches; no
       sign-off row holds it yet.
   * - R2
     - serious
     - The switch Vgs was taken as 0.60 to 0.70 V. With the body effect it is
       0.86 V (tt) and 0.93 V (ss_cold) for the 20 x 0.15 um switch at
       251 uA, so the common node falls below 0.55 V if vhi stays at 1.35 V.
     - vhi comes from a replica of the switch at its own density, about
       1.47 V at tt. The switch body stays at vss.
     - headroom bench (margin_mv, every corner); rout and fs_drift rows.
       vhi at ss_cold is 1.489 V, above the 1.47 V budget (design notes).
   * - R3
     - serious
     - nfet_g5v0d10v5 needs 2.4 to 2.55 V on vcasout, and a g5v0d10v5
       follower for vhi would need its gate beyond the vddio-side mirror.
     - vhi from a native nfet_05v0_nvt follower on vddio with 60 pF of MOS
       decoupling (seven 8.6 pF nfet_01v8 devices, since D3 and D4);
       vcasout from a g5v0d10v5 diode on a replica stack.
     - headroom bench (mirror_margin_mv at ss_cold with vddio 2.97 V): the
       mirror_headroom row read 451 mV at ss_cold and rail_peak 5.93 to
       7.48 mV over tt, ss_cold and ff_hot in the clean-clone CI run of
       commit 6a6f1c3.
   * - R4
     - serious
     - Trim legs without cascodes drift 1.4 to 4.3 % with vdd.
     - Every trim leg, the turn-around and the master diode are cascoded.
     - fs_drift row, eight supply and temperature points at each corner.
   * - R5
     - serious
     - A rout figure of several Mohm printed in kohm trips signoff's unit
       check.
     - The rout bench carries as_printed = ["rout_kohm"].
     - rout row.
   * - R6
     - moderate
     - At iref 55 uA and +3 % process error, rounding plus fit and trim
       nonlinearity exceed 1 %.
     - Readings at trim codes 0 and 31 only, so the fit interpolates.
     - fs_trim row at 45, 50 and 55 uA at every corner.
   * - R7
     - moderate
     - The trim script accepted swapped readings, a reading in uA and inf.
     - trim/fstrim.py refuses them, and any pair other than codes 0 and 31.
       The bench prints its readings under other names than ifs_ma.
     - tests/test_fstrim.py and tests/cases/fstrim_cases.csv.
   * - R8
     - moderate
     - An off cell's output cascode at 1/32 of the cell current recovers too
       slowly for the settling row.
     - Keep-alive sinks of 1/8 of the cell current on each switch drain.
     - settling row at every corner. Switch-drain node 49 fF on, 42 fF off,
       tail 61 to 72 ps, from AC runs of one cell outside the committed
       benches.
   * - R9
     - moderate
     - Faults aimed at long rows add 12 to 18 minutes to CI.
     - Circuit faults aim at short rows: switch_bias_ports_swapped at the
       rout row, dummy_load_on_one_gate at the skew row.
     - Both circuit faults and the logic fault in signoff/dac.toml were
       caught (3 of 3) in the clean-clone CI run of commit 6a6f1c3. The
       layout fault split_slot_tails_swapped (signoff/cs_array.toml) is
       caught by LVS in 13 s (`signoff run signoff/cs_array.toml`, commit
       36a3cac).
   * - C1
     - serious
     - The flow can pass a decoder whose lines change during the latches'
       hold window or arrive after they open, because no constraint carries
       the two bounds.
     - flow/constraint.sdc sets minimum and maximum output delays, applied
       at both corners. The first cut took them from the plan's budgets
       (450 ps and 1.5 ns after clk); they now come from the latches' own
       timing (C5).
     - flow bench, flow_setup and flow_hold rows (commit 799788a, C5).
   * - C2
     - moderate
     - Readings at adjacent codes (15 and 16, a step of 1.15 steps) make the
       fit extrapolate to code 28 where 29 is right.
     - The script accepts only codes 0 and 31, and the shipped procedure
       says so (doc/trim_procedure.rst).
     - tests/test_fstrim.py, adjacent codes refused.
   * - C3
     - serious
     - With vdd absent, an nfet copy of iref could drive the vddio mirror and
       raise vcasout and vhi, forward-biasing driver pfets whose wells sit on
       vdd.
     - The replica's currents are taken after the vdd pfet turn-around, the
       vddio mirror's reference passes an hv nfet whose gate is vdd, and the
       driver pfets sourced from vhi have their wells on vhi.
     - powerup bench: thin_oxide and dead_vdd_current rows, each supply
       raised first.
   * - C4
     - moderate
     - Point symmetry cancels linear gradients but not a quadratic bowl, and
       an inner-to-outer order of centred cells accumulates about 0.29 LSB.
     - tools/array_plan.py builds every thermometer cell from two
       point-symmetric pairs, one quarter in each quadrant, and orders the
       cells so that the running sums of x*x and y*y stay near zero. For a
       1 % bowl from centre to corner it prints 0.078 LSB of INL.
     - make test regenerates the plan. make layout draws the array from the
       plan's slot map and reads 0.0969 LSB for the same bowl from the
       extracted positions (doc/layout.rst).
   * - C5
     - serious
     - The plan's line window, 0.45 to 1.5 ns after the clk rise, has a
       ratio of 3.3, while the kit's cells spread about 3.9 between
       ss_n40C_1v60 and ff_n40C_1v95. The routed decoder took 1.87 ns at the
       slow corner (setup slack -0.374 ns) and 0.48 ns at the fast corner
       with hold repair (hold slack 0.041 ns), and no decoder can meet both
       ends.
     - The window comes from the latches' measured timing at each corner:
       earliest change 0.33 ns (insertion 177 ps at ff_hot, latch hold
       -7.9 ps at ff_hot taken as 0, plus 150 ps) and latest arrival
       2.08 ns (opening 2.0 ns after the rise plus 287 ps of insertion at
       ss_cold, less the 200 ps line margin). bench/latch_hold.sp measures
       the hold.
     - flow bench (commit 799788a): setup slack 0.195 ns at the slow
       corner, hold slack 0.157 ns at the fast corner, 0 route violations.
       timing bench with that decoder (commit 799788a): line_margin
       507.6 ps at ss_cold, line_hold 334.1 ps at ff_hot.
   * - W1
     - serious
     - The 200 ps line margin of C5 left the switching time dependent on
       the line's arrival. At ss_cold the crossings moved 8.6 ps with the
       lines 201 ps before the opening, because the latch's kickback is
       still under way when it opens, and d_cosim gave every line the same
       delay, so the skew row could not see the decoder's spread.
     - The margin is 550 ps, where the crossings move 0.92 ps
       (bench/line_setup.sp, line_shift row <= 1 ps at ss_cold). The
       decoder was rebuilt to meet it: one clock buffer level
       (flow/clock_tree.tcl) and inv_2 on the reset-to-one bits. Each line
       takes its own rise and fall delay from the flow in the timing and
       function benches.
     - line_setup at ss_cold (commit be3a576). flow bench (commit
       c8ce3bb): setup slack 0.012 ns, hold slack 0.048 ns, 0 route
       violations. timing bench at ss_cold (commit 57df52f): line_margin
       680.4 ps, skew 2.15 ps.
   * - W2
     - moderate
     - The setup end assumed a clk high time of exactly 2.0 ns, which no
       document stated.
     - The clock is declared with create_clock -waveform {0 2.0} and the
       latest arrival counts from its fall. The datasheet and
       doc/decoder.rst state a minimum clk high time of 2.0 ns.
     - flow bench (commit c8ce3bb).
   * - W3
     - moderate
     - Nothing tied constraint.sdc to the measured clock insertion, and the
       plan's 300 ps budget no longer matched the window.
     - tools/timing.py prints the rising-edge and falling-edge insertion
       apart. clock_insertion_rise (<= 210 ps) and clock_insertion_fall
       (>= 260 ps) hold the values the SDC assumes at ff_hot and ss_cold,
       and at the crossings where each end binds.
     - tests/test_timing.py; timing bench at tt, ss_cold and ff_hot
       (commit 57df52f) and the dynamic crossings (commit c8ce3bb).
   * - W4
     - minor
     - Each end was taken at one corner without the resistor's own corner
       or the insertion spread, and line_hold ran at ff_hot only.
     - The ends use the largest rising-edge insertion at the high-supply
       crossings (209.6 ps at fs, 85 C, 1.98 V, res high, larger than the
       review's 194.4 ps at -20 C) plus 10 ps, and the smallest
       falling-edge insertion at the slow low-supply crossings (260.7 ps at
       ss, 85 C, 1.62 V, res low, taken as 260 ps) less 10 ps. line_hold
       runs at every high-supply crossing, line_margin at every low-supply
       one.
     - signoff sim crossings/dynamic.toml timing, 17 crossings (commit
       c8ce3bb, 16 min of CPU time): line_hold 240.7 ps at fs, 85 C,
       1.98 V, clock_insertion_rise 209.6 ps at the same crossing,
       line_margin 653.9 ps at sf, -20 C, 1.62 V, clock_insertion_fall
       260.7 ps at ss, 85 C, 1.62 V, skew 2.19 ps, every row met.
   * - W5
     - minor
     - The datasheet still said the lines settle while clk is high and gave
       1 453 ps of line margin.
     - Digital interface and timing table updated, with the clock high time
       and the line window.
     - doc/datasheet.rst.

First cut review
----------------

The first cut of the whole DAC (commit 6865de4, schematic) was reviewed by
reading its netlists and by simulations made for the review at tt, ss_cold
and ff_hot and at crossings of process, temperature and supply. The
crossings of the operating ranges are simulated by two configurations that
tools/crossings.py writes: crossings/static.toml runs the headroom, rout and
powerup benches at every crossing of process, temperature, both supplies
and the reference, and crossings/dynamic.toml runs the timing and settle
benches with both supplies at one end. signoff/crossed.toml keeps the six
worst crossings in CI, with the static and timing rows.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - At ff_hot the decoder's reset state never reached lines t1 to t7, and
       no bench checked the reset code.
     - With rst_n low from time zero the co-simulated decoder sees no
       falling edge, so its asynchronous reset never acts and the lines stay
       at 0 V (probe runs at tt and ff_hot). Every bench lowers rst_n after
       0.3 ns; the function bench holds it over the first two rising edges,
       and the bridges show an unknown line at mid-rail. The review's own run
       was not repeated.
     - function bench, code 128 in its first two periods: 0 wrong codes at
       tt, ss_cold and ff_hot (commit 2750af7).
   * - D2
     - serious
     - The lines arrived 1.54 ns after the clock at tt, about 1 ns late.
     - d_cosim's own default output delay of 1 ns. d_cosim now switches
       after 10 ps, and each line's buffer carries that line's rise and
       fall clock-to-output of the routed decoder from flow/run.sh
       (bench/decoder_timing.sp), picked by the corner's vdd.
     - timing bench, line_margin row (>= 550 ps at ss_cold since W1):
       680.4 ps at ss_cold in the clean-clone CI run of commit 6a6f1c3;
       653.9 ps at the worst of the 17 dynamic crossings (commit
       c8ce3bb).
   * - D3, D4
     - moderate
     - vhi dipped 11.7 to 14.0 mV at a full-scale step with 2 to 3 mV left
       at the next edge, vhi was 1.482 V at ss_cold, and vclamp_lo spiked
       32 to 43 mV.
     - replica_bias: 60 pF and a 2.4 mA follower on vhi, 14 pF on
       vclamp_lo, driver and replica clamps halved, tail replica retuned so
       vhi is 1.468 V at ss_cold.
     - timing bench, rail_peak (<= 10 mV) and rail_edge (<= 1 mV, at the
       next latch opening, where the cells next switch): 7.98 and 0.87 mV at
       the worst crossings. Half a period after the step, at the clock rise,
       2.1 to 3.0 mV is left (rail_rise_mv, printed).
   * - D5
     - moderate
     - The driver kicked each gate the wrong way, a 9 to 10 LSB pre-shoot.
     - The pull-up's gate-drain capacitance coupled the drive edge into a
       released gate. A 3 um pfet on each gate, driven from the opposite
       drive node, cancels the kick.
     - timing bench, preshoot_lsb 1.34 at worst over the crossings; glitch
       impulse of the full-scale step 41.0 pV s and of the 127/128 carry
       0.84 pV s at worst (printed, no row).
   * - D6
     - moderate
     - Turning-on cells crossed 4.8 to 7.2 ps before turning-off cells.
     - retime_latch: both write gates from equal inverters with equal loads.
       The dummy gate loads now sit on each cell's own tail at 0.95 of the
       missing switch width, because loads tied to vss left the binary cells
       4.5 ps early at hot, low-supply crossings.
     - timing bench, skew row (<= 3 ps): 2.07 ps at worst over the
       crossings. The sfdr bench prints the circuit-only spur.
   * - D7
     - moderate
     - b0's narrow switch left its common node at 0.519 V at ss_cold, and
       the headroom bench covered only a 16 LSB cell.
     - Switch widths of 23, 11.6, 6, 3.6 and 2.2 um for one switch Vgs at
       every weight; the headroom bench covers the 16, 8, 4, 2 and 1 LSB
       cells.
     - headroom row: 101.5 mV at worst over the 65 static crossings.
   * - D8
     - minor
     - The clock took 431 ps from the pin to the latches at ss_cold, and the
       latch clock overshot vdd by 45 to 63 mV.
     - One clkbuf_16 through a 1 kohm poly resistor.
     - timing bench, clock_insertion_ps 268 ps at worst over the crossings.
       Switching nodes still overshoot vdd at ff_hot for tens of ps: the
       latch clock reaches 1.995 V and the latch output q 2.018 V (probe of
       the settle deck at commit 7a1ff53), and the decoder's own buf_2 lines
       2.013 V. This is open; the thin_oxide row covers the supply states
       only.
   * - D9
     - moderate
     - The measurement tests missed slips, and fstrim refused parts whose
       end code trims them within 1 % and blamed the part for readings in
       another unit.
     - Tests for the largest magnitude of INL and DNL in both orders and
       signs, non-finite values refused by the reader, and the worst of
       unequal code errors. fstrim takes an end code within 1 % with a note,
       names a unit slip (UnitError, or the reading in a RatioError) and a
       part out of range, and prints its usage for --help.
     - tests/test_linearity.py, test_wrdata.py, test_code_errors.py,
       test_fstrim.py and tests/cases/fstrim_cases.csv.
   * - D10
     - serious
     - The array cascode kept 42 mV above Vdsat at a slow, hot, low-supply
       crossing, and the bias mirror's turn-around cascode was in triode at
       ff_hot.
     - The vcasn stack no longer sees vdd. The turn-around input is a plain
       long-channel diode, the native leg cascodes are wider, and the vhi
       and clamp sinks run at a quarter of their density. The headroom bench
       covers the bias mirror (bias_headroom row) at the code a part is
       trimmed to.
     - headroom rows at all 65 static crossings: array and cells 101.5 mV,
       bias mirror 105.2 mV, vddio-side mirror 321.7 mV at worst
       (crossings/static.toml at commit 92082f6).
   * - D11
     - moderate
     - At a fast, cold, high-supply crossing the rout bench fell back to a
       transient operating point.
     - ngspice 45 falls back to a transient operating point without an
       error once gmin stepping fails. The linearity, rout and trim benches
       start every operating point from .nodeset lines that set each latch
       and driver to the state of the code, and turn the fallback off
       (optran with a zero step), so a point converges by Newton or gmin
       stepping or the run fails. The linearity bench steps its codes in
       time instead of a DC sweep.
     - rout at that crossing (ff, -20 C, vdd 1.98 V, vddio 3.63 V, 45 uA):
       2 841 kohm for each output by Newton and gmin stepping (commit
       0629ba9). The linearity and trim benches were not run there on
       these circuits; on the circuits of commit 6865de4 all three failed
       to converge at that crossing once the fallback was off.
   * - D12
     - moderate
     - The SFDR equals the quantization limit, so an ideal model would also
       agree within 3 dB.
     - The sfdr bench prints the circuit-only spur, and the model bench
       compares the circuit-only spur of the model with that of the
       transistors it simulates itself (project row model_spur_gap,
       <= 3 dB) and prints the spur of the model with ideal cells. The
       model places each cell's step by the area of the transistors' step,
       because the binary cells reach the output ahead of the thermometer
       cells, which sets the spur (doc/design_notes.rst, Model).
     - model bench in the clean-clone CI run of commit 6a6f1c3: spur gap
       1.15, 0.27 and 0.41 dB at tt, ss_cold and ff_hot, both spurs in
       bin 33; ideal cells -116.08 dBc. With the skew fault applied the
       model's spur moves from -76.96 to -66.33 dBc and the transistors'
       from -77.94 to -66.40 dBc (make model-fault).

Sign-off review: array, rout bench and README
---------------------------------------------

The signed-off design of commit 74ca7f3 was reviewed by reading its
netlists, layout, model, decoder, flow and documents, and by runs of the
review's own. The rows below are those mended in the array, the rout bench
and the README. Figures of the extracted array are capacitance only unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E5
     - serious
     - The array's vss was fed only at two 1.5 x 1 um met3 pins, and the
       0.122 mV drop held every strap end at 0 V. An rc extraction put the
       sources 2.9 to 6.1 mV above the master's vss.
     - vss ends in a met3 frame that is a pin on all four sides, over a
       substrate guard ring, with 4.8 um row straps and a met2 rail in every
       column. tools/drawn_array.py holds only the points inside a vss pin
       at 0 V.
     - `make layout` (commit 36a3cac): 0.166 mV at 4 mA, limit 0.5 mV. An
       rc extraction of the same layout with the frame tied at its nodes:
       0.134 mV on the met2 rails, 0.47 mV at the quarters' source
       terminals, 2.82 and 1.51 mV at b1 and b0, whose extracted terminal
       resistance is open (doc/layout.rst, Resistance extraction).
   * - E6
     - moderate
     - The array was 59.7 x 206.2 um (3.5:1), and a bowl along y alone gave
       0.1015 LSB.
     - 16 x 4 slots, 107.3 x 129.8 um (1.21:1), with a guard ring. The slot
       map is new, each thermometer cell in one pair of mirrored columns.
       The gradient check covers planes along x, y and both diagonals, a
       round bowl, a bowl of fixed curvature and a saddle, each at most
       0.1 LSB, and the aspect at most 1.5.
     - `make layout` (commit 36a3cac): planes 0.0027, 0.0133 and
       0.0074 LSB, round bowl 0.0479, fixed bowl 0.0119, saddle 0.0409 LSB.
   * - E7
     - moderate
     - spice/cs_array.sp was written by the plan that places the layout.
     - The netlist is hand-written, and tools/array_plan.py checks it
       against the slot map: ports, every quarter's nets and sizes, the
       dummy ring, ad, as, pd and ps on every device, no m.
     - `make test` (tests/test_array_plan.py, 18 cases); LVS match and the
       layout fault caught in `signoff run signoff/cs_array.toml` (commit
       36a3cac).
   * - E12
     - moderate
     - The README had no set-up step (the datasheet's part of this row is
       not mended here).
     - The Use section opens with `make`, which installs the missing apt
       and pip packages and simulates the DAC at tt with benches in
       parallel, and `make check`, which .ci/run calls after the same
       install.
     - `make typical BENCHES="rout powerup" JOBS=1` printed its table with
       the Makefile of commit f877e05; `make install` and `signoff run
       signoff/cs_array.toml` passed with an empty HOME at that commit. The
       whole `make check` was not run here.
   * - E15
     - minor
     - rout at fs printed 18 697.587412 kohm for both outputs, and signoff
       counted 19 values instead of 20.
     - The bench's halves mirror each other, so at fs they converged to the
       same currents to 15 digits, and signoff keeps equal values under one
       name as one. The bench prints rout_outp_kohm and rout_outn_kohm,
       and rout_kohm once as the lower (doc/design_notes.rst, Equal rout
       figures).
     - rout at fs in a scratch configuration and at tt (commit fd599b1):
       one value for each output at both.

Sign-off review: cells and clock
--------------------------------

The same review ran mismatch samples, the clock net as a distributed line
and the 95.70 MHz tone on transistors. The rows below are those of the
cells and the clock; figures come from the
schematic with the extracted cs_array unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - Switch-gate crossings spread 27.2 to 36.5 ps over three mismatch
       samples at ss_cold: the latch clocks alone spread 13.5 to 15 ps
       behind a 1 kohm resistor and a 432 ps edge, and latch and driver
       added 3.8 to 7.4 ps of sigma.
     - No series resistor in the clock; a spine driven from the middle of
       the row and a clock inverter in every latch. A budget of 1.6 ps of
       sigma from the model (doc/design_notes.rst, Timing budget), and the
       latch and driver sized towards it (Crossing spread over mismatch).
     - skew_mismatch row (<= 9.5 ps, ten samples, ss_cold): 6.54 to
       9.20 ps; latch openings within 0.89 ps; skew row 1.38 ps nominal
       (timing bench, commit d3fcc5c). The 6 ps aim of the plan was not
       reached.
   * - E2
     - serious
     - clk_cells was one lumped node; fed at one end of the row the clock
       skew followed the code.
     - The spine is fed at the middle and carries 1.0 ohm and 5 fF for
       each cell pitch; the lines and the output buses carry their wire by
       position; the cells sit in an interleaved order written in
       spice/dac_core.sp.
     - timing bench: latch openings within 0.89 ps at ss_cold and 1.02 ps
       at ff_hot (commit d3fcc5c).
   * - E3
     - serious
     - The clock was taken high exactly 50 % of the period.
     - The timing and line_setup benches run it high 45 % below 1.7 V and
       55 % above 1.9 V. The insertion centres the latch window on the
       decoder's present lines; the figures for the decoder's constraints
       are in doc/design_notes.rst (Duty cycle and the line window). The
       flow's side is not part of this work.
     - line_shift 0.025 ps at ss_cold (line_setup); skew 1.0 to 1.23 ps at
       the six crossings of signoff/crossed.toml (commit d3fcc5c). The rows
       clock_insertion_rise (392 ps) and line_hold (64 ps) fail at ff_hot
       until the decoder's constraints are derived again.
   * - E8
     - moderate
     - The dummy gate loads sat on each cell's own tail; the b0 tail jumped
       76 mV at a step and its current stayed 13 to 16 % high for 0.5 ns.
     - The dummies sit on vcommon, held at the common node's level by a
       copy of the switch with 0.8 pF; array_tail prints the tail time
       constant of every weight.
     - tail_tau row, 19 values, 22.6 to 34.4 ps at ff_hot (array_tail,
       extracted cs_array); skew row at ss_cold and ff_hot, binary cells
       within 1 ps.
   * - E9, P1
     - moderate, serious
     - Thin-oxide nodes went past 1.98 V on every edge at ff_hot (dd
       2.051 V, clk_drive 2.036 V), and nodes fell 0.12 to 0.16 V below vss
       at the latch close; no rule covered transients.
     - A transient rule from the kit's documented 1.95 V (doc/
       design_notes.rst, Thin-oxide transients): 2.05 V at most across a
       device to the opposite rail, and at most 100 ps more than 20 mV
       beyond a rail. tools/oxide.py on every clock, line, latch and driver
       node of the timing bench.
     - oxide_peak and oxide_time rows at ff_hot: 2.049 V and 93 ps (commit
       d3fcc5c). At the fs, 85 C, 1.98 V crossing the same bench reads
       2.057 V and 102 ps, which no row holds.
   * - E10
     - moderate
     - A line change while the latch was closed pulled its held-high node to
       0.886 V at ss_cold, 0.833 V at worst over mismatch.
     - A static pass-gate latch: a line change while it is closed meets only
       an open gate.
     - latch_margin row (>= 1200 mV, ten samples, ss_cold): 1608.0 to
       1608.8 mV (commit d3fcc5c).
   * - E14
     - serious
     - The 95.70 MHz tone read a circuit-only spur of -52.31 dBc in bin 19
       at ss_cold.
     - The cause was the delay fit of tools/sfdr.py, which settled on a
       delay one tone period off the true one; the fit now refines every
       delay the tone's phase allows. bench/sfdr49.sp takes each line's own
       decoder delay.
     - tests/test_sfdr.py at 49 cycles. sfdr49: -73.70, -71.23 and
       -74.19 dBc at tt, ss_cold and ff_hot (commit f593549, with internal
       nodes saved), -71.96 dBc at ss_cold (commit d3fcc5c).
   * - P3
     - serious
     - The line window's bounds rest on the old clock and on 25 fF lines.
     - dac_core carries each line's wire (4.3 to 51 fF); the new insertion
       and line figures are in doc/design_notes.rst for the decoder's
       constraints, which are derived elsewhere.
     - timing bench at tt, ss_cold, ff_hot and the six crossings (commit
       d3fcc5c).

Sign-off review: decoder, model and trim
----------------------------------------

The plan's changes were reviewed in turn (P rows). The rows below are
those mended in the decoder, the model, the trim script and their benches.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E3
     - serious
     - The decoder was timed with the clock high exactly 2.0 ns. Its setup
       slack fell to -0.188 ns at 1.8 ns high (45 %).
     - flow/constraint.sdc declares the clock high 1.8 ns, flow/run.sh
       times the routed decoder at 1.8 and 2.2 ns, and the flow bench
       prints the worst of both under flow.setup_slack_ns and
       flow.hold_slack_ns. The window's bounds are left for the new clock
       tree of the cells.
     - flow bench (commit 0a8ea80): setup slack -0.195 ns at the slow
       corner with the clock high 1.8 ns, 0.205 ns at 2.2 ns; hold slack
       0.070 ns at the fast corner. flow_setup is not met; the setup end
       needs 0.195 ns (doc/decoder.rst, Flow). The analog timing benches at
       45 and 55 % were not run here.
   * - E4
     - serious
     - The logic bench compared only the model's output, so a decoder with
       the thermometer lines reversed or with t1 and t2 swapped passed.
     - Each of the nineteen lines is compared bit by bit with the
       expected encoding every cycle. A second logic fault swaps t7 and t8
       at the decoder's output (tests/faults/thermometer_lines_swapped.patch).
     - logic bench (commit 27ad604): 0 failures; 1 451 with the off-by-one
       fault, 98 with the swapped lines. tests/test_logic.py: the reversed
       and t1-t2 decoders fail.
   * - E11
     - moderate
     - The circuit fault that moves the model's spur was caught by the skew
       row only, and the settling fits were degenerate (tail fraction 0,
       time constants of 0.06 ps and 3 us).
     - The model_blocks bench runs the block decks and the model without
       a transistor tone; the project row model_spur holds its spur at
       21.48 MHz at -70 dBc or better, and the fault
       dummy_load_on_one_gate_model fails on it. Each weight settles with
       one time constant, searched over 2 ps to 1 ns; the slow term and the
       tail fraction left the model.
     - model_blocks (commit abef70b): -77.43, -75.29 and -77.32 dBc at tt,
       ss_cold and ff_hot; time constants 42.1, 40.3, 45.0, 59.3 and
       83.6 ps for 16 to 1 LSB at tt. With the fault (a patched copy of
       commit 70a3ccf) -66.32 dBc at tt, bin 24.
   * - E13
     - serious
     - The code-31 to code-0 ratio of an fs part lies 0.67 to 0.75 steps
       below 115/84, so the trim script refused every fs part, and the trim
       bench never ran at sf or fs.
     - The tolerance is 1.3 steps, from the ratio's spread over process,
       temperature, supplies and mismatch (doc/trim_procedure.rst). The
       readings are put in code order, and codes and currents must be
       plain decimal numbers. signoff/trim_corners.toml runs the trim bench
       at sf and fs.
     - tests/test_fstrim.py and tests/cases/fstrim_cases.csv (the fs
       readings give codes 27, 15 and 6). trim bench on
       signoff/trim_corners.toml (commit ed857b0): fs_trim 3.9813 to
       4.0068 mA, fs_drift -0.61 to +0.75 %; on signoff/dac.toml
       (commit c8f62ed): 3.9830 to 4.0176 mA, -0.59 to +0.64 %.
   * - E14
     - serious
     - The 95.70 MHz tone on transistors read a circuit-only spur of
       -52.31 dBc at ss_cold, and no bench ran that tone in CI.
     - The model bench runs bench/sfdr49.sp on transistors once at each
       corner and prints its SFDR and circuit-only spur beside the model's;
       the project row transistor_spur49 holds the spur at -65 dBc or
       better. The -52 dBc in bin 19 was a false spur of tools/sfdr.py,
       whose delay fit could lock a whole tone period off the true delay
       and leave the quantization pattern as the residual; the fit now
       refines a candidate at every half tone period set by the tone's
       phase (tests/test_sfdr.py, cells and clock above).
     - model bench (commits 20fb8d0 and abef70b): transistors -73.16,
       -71.92 and -74.00 dBc at tt, ss_cold and ff_hot, model -73.41,
       -70.94 and -74.01 dBc, all in bin 47. Before the fix the run of
       commit 4a0767f read -52.28 dBc in bin 19 at ss_cold.
   * - P3
     - serious
     - The SDC's 25 fF assumed a 200 um line; the far lines of a 500 um
       row carry 45 to 60 fF.
     - Every line takes 60 fF in the SDC, in bench/decoder_front.sp and in
       the model's steps deck until the row is placed, and the output cells
       are buf_6. The bounds are derived again with the new clock tree.
     - flow bench (commit 0a8ea80): with buf_2 the setup slack was
       -0.438 ns, with buf_6 -0.195 ns.
   * - P4
     - serious
     - The fault that moves a model figure reran the whole model bench at
       three corners, and the 95.70 MHz tone on transistors would add
       another run per corner.
     - The fault aims at the short model_blocks bench. The 95.70 MHz tone
       runs once per corner, in the model bench; the 21.48 MHz tone runs in
       the sfdr and model benches, because the locked rows name both and
       benches share no results (doc/model.rst, Transistor runs).
     - model bench: 2 774, 2 765 and 2 704 s of CPU time at tt, ss_cold
       and ff_hot, with both transistor tones; model_blocks: 416, 420 and
       393 s; the fault reruns model_blocks (366 s at tt).
   * - P4
     - serious
     - CI of the merged circuits took 4 963 s and failed: the 21.48 MHz tone
       ran in both the sfdr and the model bench at each corner, and the sfdr
       run at tt did not finish in its 40 minutes.
     - tools/shared_run.py runs a deck once for its key (a hash of all that
       ngspice reads) and lets every other bench that asks at that corner
       read the kept run. The sfdr bench is a command bench that runs
       bench/sfdr.sp through it, and the model and model_blocks benches run
       their tone and block decks through it. Every long bench has its
       minutes, and CI's budget is in doc/design_notes.rst (CI run time).
     - sfdr bench at tt: the deck bench (commit e00540c) and the shared run
       (commit a5829df) wrote the same record and read 58.87 dBc,
       -90.21 dBc in bin 33 and 27.195 mW. The model bench at tt (commit
       a5829df) read that run and gave the same transistor figures, and
       model_blocks at tt then read the model bench's block decks (15 s of
       CPU time in place of 485). CI is estimated at about 67 minutes on
       8 cores, over the 60 asked (doc/design_notes.rst, CI budget).

Sign-off review: documents
--------------------------

The rows below are those mended in the datasheet, the README and the model
page.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E12
     - moderate
     - The datasheet's min and max covered tt, ss_cold and ff_hot only,
       while the crossings read worse; the trim bench never ran at sf or
       fs; the curves predated the per-line decoder timing; figures
       differed between README, datasheet, decoder page and review table.
     - tools/datasheet_tables.py writes the datasheet's tables
       (doc/datasheet_tables.rst) from the spec/values.csv files of the
       sign-off runs of signoff/dac.toml, signoff/crossed.toml and
       signoff/trim_corners.toml: min, typ and max of every row over the
       corners, the crossings, the at-points and the mismatch samples,
       with the limit and the corner, crossing, sample and configuration
       of each extreme, the commit and the netlist. It fails on a missing
       file, row, corner, sample or at-point and on a line it cannot
       parse. ``make datasheet-tables RUNS=DIR`` makes the tables of a
       whole sign-off run, and ``make datasheet SIGNOFF_RUN=DIR`` draws
       the curves from the sign-off run's own tones, linearity samples and
       step, so that only the trim sweep and the noise estimate are
       simulated again. The README, the model page and the datasheet's
       own sections refer to the tables and give no row figure of their
       own, and the figures of older circuits on the model, layout and
       trim pages are marked with their commits.
     - tests/test_datasheet_tables.py (54 cases, with the files of real
       ``signoff sim`` runs in tests/fixtures/datasheet_tables) and
       tests/test_datasheet_plots.py. The committed tables come from
       ``signoff sim`` runs of single benches at commit dacd4ae, listed in
       doc/datasheet_tables.rst; in them a crossing sets the lower extreme
       of rout, headroom, mirror_headroom and bias_headroom and the upper
       one of thin_oxide, rail_peak and rail_edge. Trim bench on
       signoff/trim_corners.toml at commit dacd4ae: fs_trim 3.9813 to
       4.0068 mA, fs_drift -0.61 to +0.75 % (doc/trim_procedure.rst); on
       signoff/dac.toml at the same commit: 3.9830 to 4.0176 mA, -0.59 to
       +0.64 %. make datasheet's own runs at
       commit dacd4ae: trim_sweep 1 046 s and noise 51 s of CPU time at
       tt. The final tables and curves are made from the clean-clone CI
       run, which was not run here.

Sign-off review: sleep mode
---------------------------

Two rows of the review of the plan's changes concern the sleep mode, which
is not built yet. Their fixes are in the plan, and no run covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P2
     - serious
     - With the clock running in sleep, the decoder's flops, buffers and
       clock net draw about 160 uA from vdd, and the native vhi follower
       passes 90 uA at tt and 1.06 mA at ff, 85 C with its gate grounded,
       about 16 times the 10 uA aim.
     - The clock is gated at the pin ahead of every buffer, the decoder's
       included, with sleep taken while clk is low; the follower's drain is
       cut by a switch; the decoder's sleep current comes from its routed
       netlist or the flow's power report.
     - Not built: the sleep mode, its benches and its rows are the next
       part of the macro.
   * - P5
     - minor
     - Wake-up is limited by vbn (about 20 pF from about 63 uA), 0.5 to
       0.7 us, so a 200 ns aim cannot be met without a fast-charge path.
     - The wake-up row is set at 1 us, with an aim of 500 ns.
     - Not built, as P2.

Line window and thin-oxide rule at the crossings
------------------------------------------------

The rows below close the decoder's line window on the new cells and hold
the thin-oxide rule at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E3
     - serious
     - With the clock high 1.8 ns the routed decoder's latest line missed
       the old setup end by 0.195 ns, while the six-inverter clock tree of
       the cells closed the latches 392 ps after the clk rise at ff_hot,
       only 6 ps before the earliest line changed.
     - The window is derived again from the new clock tree, the latch's
       hold and setup need and a stated margin (doc/decoder.rst, Line
       window): earliest change 0.421 ns after the rise, latest arrival
       0.112 ns before the fall. The clock tree keeps two inverters ahead
       of a stronger feed and spine, so the spare time moves from the setup
       end to the hold end. line_setup prints the setup need.
     - flow bench (commit 591a137): setup slack 0.039 ns, hold slack
       0.006 ns, 0 route violations. timing bench (commit 7dfdb96, decoder
       timing of 49729be): line_hold 210.1 ps at ff_hot and 186.2 to
       232.3 ps at the high-supply crossings, line_margin 591.2 ps at
       ss_cold and 570.8 to 603.5 ps at the low-supply crossings, rising
       insertion at most 260.7 ps, falling at least 248.2 ps. With the
       decoder timing of 591a137: line_hold 209.1 ps at ff_hot and 185.4 ps
       at ss, 85 C, 1.98 V, line_margin 600.2 ps at ss_cold. line_setup at
       ss_cold (commit 591a137): setup need 325 ps, 0.40 ps of move at
       350 ps. function (commit 7dfdb96): 0 wrong codes at ss_cold and
       ff_hot; settle (commit 591a137): 0.571 ns at ss_cold.
   * - E9, P1
     - moderate, serious
     - At the fs, 85 C, 1.98 V crossing the timing bench read 2.057 V and
       102 ps, and no row held a crossing. With buf_6 output cells the
       nearest line reached 2.059 V at ff_hot.
     - Every line shorter than 480 um carries a MIM load that brings it to
       50 fF; the clock edge at the latches is sharper and the latch's hold
       gates are 1.2 um, which shortens and lowers the pass-gate kick at
       the close (doc/design_notes.rst, Line loads and Thin-oxide rule at
       the crossings). oxide_peak holds every crossing of
       signoff/crossed.toml, oxide_time its fs, 85 C, 1.98 V crossing, and
       crossings/dynamic.toml holds both where they are met.
     - timing bench (commit 7dfdb96): oxide_peak 2.044 V and oxide_time
       88.8 ps at ff_hot; 2.047 V and 96.1 ps at fs, 85 C, 1.98 V. Not met
       at six other 1.98 V crossings of crossings/dynamic.toml (peaks
       2.057 to 2.072 V, mostly on the driver's drive nodes where the
       nfets are slow), nor in duration at 1.62 V (115 to 171 ps) and at ss, 1.98 V
       (109 and 111 ps); doc/design_notes.rst, Thin-oxide rule at the
       crossings. After the change (commit 7dfdb96): skew_mismatch 5.30 to
       8.32 ps over ten samples at ss_cold, latch_margin 1600.0 to
       1601.5 mV over ten samples at ss_cold, and sfdr49 at ss_cold a
       circuit-only spur of -73.87 dBc (bin 19) with an SFDR of
       56.44 dBc.
   * - P3
     - serious
     - The SDC gave every line 60 fF and its bounds rested on the old clock
       tree.
     - Each line's own load in the SDC (wire, MIM load and latch input,
       48.5 to 51.1 fF and 3 fF); the bounds and the rows
       clock_insertion_rise (<= 261 ps), clock_insertion_fall (>= 248 ps),
       line_margin (>= 350 ps), line_hold (>= 150 ps) and line_shift
       (<= 1 ps at 350 ps) derived together.
     - flow bench and timing bench as E3; the sweep of
       crossings/dynamic.toml timing (17 runs, 109 to 161 s of CPU time
       each) gives the insertion at every crossing.

Sign-off review: model fault, thin-oxide rows and CI
----------------------------------------------------

The rows below follow the CI of the merged cells (commit dacd4ae), which
failed, and the clean-clone CI of commit 87fbd59, which ended with every
configuration signed off or open on the pending rows alone.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E11
     - moderate
     - In the CI of commit dacd4ae the fault dummy_load_on_one_gate_model
       no longer failed the model_spur row: with the dummies on vcommon the
       slip moves the model's 21.48 MHz spur only from -92.24 to
       -89.67 dBc at tt.
     - The model's cell delays have a row of their own, model_delay_spread
       (at most 3 ps, as the skew row), and the fault fails on it
       (doc/design_notes.rst, Circuit fault through the model).
     - model_blocks at tt (commit dacd4ae circuits): 1.097 ps, 8.145 ps
       with the fault; 1.218 ps at ss_cold. CI of commit 87fbd59: the
       fault read 8.206 and 10.539 ps and was caught.
   * - E9, P1
     - moderate, serious
     - The thin-oxide rule had rows only where the circuits met it.
     - oxide_peak holds every corner and every crossing of
       signoff/crossed.toml, oxide_time holds ff_hot and the fs, 85 C,
       1.98 V crossing, and oxide_time_slow holds tt, ss_cold and the five
       1.62 V crossings, where the latch's pass-gate kick outlasts 100 ps;
       crossings/dynamic.toml has both rows at every crossing. The unmet
       ones stand in signoff/pending with their attempts.
     - CI of commit 87fbd59: oxide_time_slow 112.42 ps at tt, 170.71 ps at
       ss_cold and 128.19 to 153.98 ps at the 1.62 V crossings, open; every
       other row met.
   * - P4
     - serious
     - CI was to stay within 60 minutes.
     - Shared runs, trim readings as operating points, a shorter function
       stimulus and the side configurations beside signoff/dac.toml
       (Benches, CI budget); device bypass in the tones was tried and
       rejected (Device bypass in the tones).
     - CI on a clean clone: 4 096 s at commit 87fbd59 and 3 893 s at
       commit ef2afee, over the 60 minutes (doc/design_notes.rst, CI of
       commit 87fbd59).

