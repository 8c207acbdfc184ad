Real-number model
=================

model/dac_model.sv is a real-number model of dac_core for Icarus Verilog
(``iverilog -g2012``). It has the ports of the decoder's side of the macro
and drives its two outputs as real voltages.

==========  =========  ============  ===========================================
Port        Direction  Type          Meaning
==========  =========  ============  ===========================================
clk         in         logic         clock; the cells take new lines at its fall
therm       in         logic [14:0]  therm[k-1] is line t_k
bin         in         logic [3:0]   lines b3 to b0
outp, outn  out        real          output voltages in volts
==========  =========  ============  ===========================================

Equations
---------

Every cell k of the nineteen (t1 to t15 of 16 LSB, b3 to b0 of 8, 4, 2 and
1 LSB) steers its current I_k to outp while its latched line is high and to
outn while it is low. Code 255 steers the full scale into outp, so outp is
then lowest, and the cells start at code 128. At a falling clock edge every
cell whose line differs from its state switches after its own delay,
``delay_up`` towards outp and ``delay_down`` towards outn, plus
``rail_delay`` times the number of other cells switching at that edge.

The fraction x_k of a cell's current in outp then moves to its new value
with the time constant ``tau_cell`` of its weight class (zero makes it a
step). Each output is terminated by r_term to vddio and loaded by c_load
plus the capacitance of the cells, so
the cell currents pass through one pole of time constant
r_term (c_load + 255 (c_cell_on + c_cell_off) / 2). The model evaluates the
exponential modes of every cell in closed form, so its outputs are exact at
every step of its sample loop and no event time is rounded to the step.

The rail disturbance r(t) is the sum over the last three switching edges of
the number of cells that switched there times the rail shape h, taken
``rail_origin`` after the falling clock edge. It scales the current of every
cell, so with G_p the conductance of the cells at outp,

   v(outp) = (vddio / r_term - (1 + r) sum_k I_k y_k) / (1 / r_term + G_p)

where y_k is x_k after the output pole, and outn follows with 1 - y_k.
G_p is the per-LSB conductance g_cell_on of the cells steered to outp plus
g_cell_off of the others, times their weights.

Without ``+model_parameters=PATH`` the cells are ideal: 4.00 mA / 255 per
LSB, 0.5 ns of delay in both directions, no settling, no rail, 50 ohm and
2 pF. With it, every parameter is read from the file, one ``name value``
a line, and a missing, repeated, unknown or unreadable parameter stops the
simulation with $fatal. ``+model_step_ps=N`` sets the sample loop's step
(25 ps unless given).

Parameters
----------

====================  ======  =====================================================
Name                  Unit    Meaning
====================  ======  =====================================================
vddio, r_term         V, ohm  termination
c_load                F       load on each output
c_cell_on/off         F       capacitance per LSB of cells steered to / away from an output
g_cell_on/off         S       conductance per LSB of the same
current_<cell>        A       current of each cell
delay_up/down_<cell>  s       clock fall to the start of the cell's current step
rail_delay_up/down    s       extra delay per other cell switching at the edge
tau_cell_<w>          s       settling of the current of the cells of weight w
rail_origin           s       clock fall to the time origin of the rail shape
rail_000 to rail_180          rail shape per switching cell, -0.5 ns to 4.0 ns in 25 ps steps
====================  ======  =====================================================

Model benches
-------------

Two command benches of signoff/dac.toml run bench/model.py and take every
parameter from simulations of the blocks at the corner of their own run.
model_blocks runs the three block decks and the model. model runs the same
and, with ``--transistors``, the two transistor tones as well, which it
compares with the model. The decks run three at a time:

========== ============ ==============================================================
Deck       Benches      Measures
========== ============ ==============================================================
currents   both         latches held open, code 0 and each cell alone for 20 ns each;
                        the termination currents give each cell current
admittance both         code 255 from set latch states; an ac test current at each
                        output gives the conductance (1 kHz) and capacitance
                        (100 MHz) of the cells on and off
steps      both         t1, t8, t15 and each binary cell alone up and down, then steps
                        of 255, 128 and 64 LSB held two periods, clocked as in the
                        sfdr bench, lines through the decoder's output cells; gives
                        the switch-gate crossings, the settling of each weight, the
                        gate-to-current time and the rail shape
tone11     model        bench/sfdr.sp as it stands, 21.48 MHz
tone49     model        bench/sfdr49.sp as it stands, 95.70 MHz
========== ============ ==============================================================

The delays are fitted to every switch-gate crossing of the steps run as a
delay per cell and direction plus the rail delay. Only t1, t8, t15 and the
binary cells switch alone, and t1 to t8 also switch in groups of 4, 8 and
19, which separates every cell's own delay from the rail delay. The steps
deck of 64 periods with every cell alone and steps held four periods gave
the same time constants to 0.01 ps and a model spur 0.02 dB away at tt
(model_blocks bench with both decks, circuits of commit 74ca7f3). Each
line reaches its cell through a sky130_fd_sc_hd__buf_6 cell, the
decoder's own output cell, and the estimated line wire of dac_core, as in
bench/decoder_front.sp.

Each weight's current settles with one time constant. The 16 LSB cells are
fitted to the step to code 128, whose settled output is near zero, so the
rail does not enter it, and each binary cell alone in both directions. The
time constant is searched over 2 ps to 1 ns on a log grid, with each step's
start fitted at every trial, and then refined. A descent from a single
start point stalls once the time constant is much shorter than the 113 ps
output pole, because the cost no longer changes there, which is how the
first fits returned 0.06 ps for the small cells with a second time constant
of microseconds and no share in the step. A fit that ends at either end of
the range stops the bench. The rail shape is solved at every point of its
grid from all steps of thermometer cells alone, as the common step shape
plus the output times the number of cells switching times h. Between 0.15
ns before and 0.3 ns after the crossing the cells' own skew swamps the
rail, so h is bridged linearly there.

Each bench then runs the model at 21.48 MHz (M = 11) and 95.70 MHz (M = 49)
with these parameters and at 21.48 MHz with ideal cells, and measures every
tone as tools/sfdr.py does, the circuit-only spur being the largest of bins
1 to 64 of the output less its fitted ideal zero-order hold.

====================== ============ =============================================================
Figure                 Bench        Meaning
====================== ============ =============================================================
model_spur_dbc         both         circuit-only spur of the model, 21.48 MHz (project row
                                    model_spur on model_blocks, <= -70 dBc)
sfdr_gap_db            model        abs(model SFDR - transistor SFDR), 21.48 MHz (locked, <= 3 dB)
spur_gap_db            model        abs difference of the circuit-only spurs, 21.48 MHz
                                    (project, <= 3 dB)
sfdr_hf_dbc            both         model SFDR at 95.70 MHz (stretch, >= 55 dBc)
transistor_spur49_dbc  model        circuit-only spur of the transistors, 95.70 MHz (project row
                                    transistor_spur49, <= -65 dBc)
transistor_sfdr49_dbc  model        transistor SFDR, 95.70 MHz
model_spur49_dbc       both         circuit-only spur of the model, 95.70 MHz
sfdr49_gap_db,         model        the same differences at 95.70 MHz, printed
spur49_gap_db
transistor_sfdr_dbc,   model        transistor SFDR and circuit-only spur, 21.48 MHz
transistor_spur_dbc
model_sfdr_dbc         both         model SFDR, 21.48 MHz
ideal_spur_dbc         both         circuit-only spur of the model with ideal cells
tau_cell_<w>_ps        both         fitted time constant of the cells of weight w
delay_spread_ps        both         largest spread of the cells' clock-to-current delays, rising and
                                    falling (project row model_delay_spread on model_blocks, <= 3 ps)
cpu_s                  both         CPU time of the bench's simulations
====================== ============ =============================================================

Transistor runs
---------------

Each transistor tone is simulated once at each corner where signoff allows
it. The 95.70 MHz tone runs only in the model bench, and that one run gives
both the transistors' own figures at that tone (the transistor_spur49 row)
and the comparison with the model. The 21.48 MHz tone runs twice at each
corner, in the sfdr bench and in the model bench, because the locked rows
name figures of both benches (sfdr.sfdr_dbc and sfdr.power_mw,
model.sfdr_gap_db) and signoff's benches share no results. The model_blocks
bench runs no transistor tone, so the circuit fault that moves the model's
spur (dummy_load_on_one_gate_model) reruns only the block decks at each
corner. ``make datasheet`` takes its 95.70 MHz spectrum from this run's
data (spec/model/tt/sfdr49.dat in a sign-off run of signoff/dac.toml), and
runs the sfdr49 bench of bench/datasheet.toml only where it has no such
run.

Results
-------

The model rows of the present circuits (model_agreement, model_spur_gap,
model_spur, sfdr_95mhz and transistor_spur49) are given in the datasheet's
tables (doc/datasheet.rst), which are generated from the sign-off run and
name it. Every run of this page was made on older circuits and none has
been rerun on the present ones. The results below come from the model bench
at commit 20fb8d0 (tt) and commit abef70b (ss_cold, ff_hot, which changes
comments and documents only), and from the model_blocks bench at commit
abef70b. Both commits carry the circuits of commit 74ca7f3: one clock
buffer to every latch through a 1 kohm resistor, the first latch and the
first array, before the centre-fed clock, the pass-gate latch and the
16 x 4 array. The blocks were simulated from their schematics with junction
areas and cs_array from its extracted layout, the decoder's lines through
buf_6 cells into 60 fF. The model figures come from the model with the
parameters of the same run.

=======================  ===========  =======  =======  =======
Figure                   Limit        tt       ss_cold  ff_hot
=======================  ===========  =======  =======  =======
sfdr_gap_db              <= 3 dB      0.04     0.00     0.06
spur_gap_db (project)    <= 3 dB      0.61     1.64     0.60
sfdr_hf_dbc (stretch)    >= 55 dBc    56.67    56.59    56.75
transistor_spur49_dbc    <= -65 dBc   -73.16   -71.92   -74.00
model_spur49_dbc                      -73.41   -70.94   -74.01
transistor_sfdr49_dbc                 56.67    56.60    56.75
model_sfdr_dbc                        58.84    58.69    58.97
transistor_sfdr_dbc                   58.81    58.69    58.91
model_spur_dbc                        -77.43   -75.29   -77.32
transistor_spur_dbc                   -78.04   -76.93   -76.72
ideal_spur_dbc                        -116.08  -116.08  -116.08
cpu_s, model                          2 774    2 765    2 704
model_spur_dbc,          <= -70 dBc   -77.43   -75.29   -77.32
model_blocks
cpu_s, model_blocks                   416      420      393
=======================  ===========  =======  =======  =======

The spurs at 21.48 MHz fall in bin 33 (the third harmonic) and those at
95.70 MHz in bin 47 at every corner, for model and transistors alike. The
model with ideal cells meets the SFDR agreement as well (58.86 dBc is the
quantization limit of the tone), which is why the spur comparison is made.
The model bench ran with three ngspice runs at once on a machine shared
with other runs, in 15 to 20 minutes of wall time at each corner. The
time constants of the cells' settling were 42.1, 40.3, 45.0, 59.3 and
83.6 ps for 16 to 1 LSB at tt, 47.9 to 81.5 ps at ss_cold and 45.7 to
91.0 ps at ff_hot.

With the planted circuit fault of tests/faults/dummy_load_on_one_gate.patch
the model_blocks bench at tt (a copy of commit 70a3ccf with the patch
applied, the same older circuits, 366 s of CPU time) reads a model spur of
-66.32 dBc (bin 24), against -77.43 dBc without it. On the present cells,
whose dummies sit on vcommon, the same patch moves the spur only from
-92.24 to -89.67 dBc and the spread of the model's cell delays from 1.097
to 8.145 ps (model_blocks at tt, commit dacd4ae circuits), so the fault
dummy_load_on_one_gate_model fails the model_delay_spread row (at most
3 ps), and the model_spur row stays as it is.

The three sections below are written by their generators, and each names
the run it was made from, and all three are of the circuits of commit
74ca7f3 as well. The sweep takes the model_blocks bench of commit 4a0767f.
Mismatch draws (``make model-mismatch``) and Circuit fault (``make
model-fault``) take the model bench of commit 087b9f5 and the patched run
of commit 6428ff5, made before the model's settling took one time constant
per weight. The unit sigma of Mismatch draws comes from the
mismatch record of the first array (doc/mismatch.rst, linearity bench of
commit a6cdec0).

Sweep against output frequency
------------------------------

This section is generated by tools/model_sweep.py (``make model-sweep``)
from the model with the parameters of the model_blocks bench at tt, commit
4a0767f. Every tone is a coherent 128-point full-scale tone at 250 MS/s with
an odd number of cycles M, measured as the sfdr bench measures its own. The
circuit-only spur is the largest of bins 1 to 64 of the output less its
fitted ideal zero-order hold. The lowest SFDR is 54.13 dBc at 119.14 MHz (M
= 61), and the same figures are in doc/model_sweep.csv.

=========  ==  ==========  ===================  ========
f (MHz)    M   SFDR (dBc)  Circuit spur (dBc)   Spur bin
=========  ==  ==========  ===================  ========
1.95       1   58.11       -77.64               33
5.86       3   58.91       -78.40               29
9.77       5   57.47       -76.83               37
13.67      7   59.05       -76.98               63
17.58      9   57.49       -76.12               41
21.48      11  58.84       -77.43               33
25.39      13  58.33       -75.53               45
29.30      15  57.63       -75.20               45
33.20      17  59.06       -74.48               51
37.11      19  57.13       -73.88               57
41.02      21  59.54       -73.61               63
44.92      23  57.31       -75.26               59
48.83      25  57.71       -74.32               57
52.73      27  58.16       -75.73               47
56.64      29  56.88       -74.12               61
60.55      31  59.39       -77.08               35
64.45      33  56.49       -73.79               63
68.36      35  58.56       -75.65               59
72.27      37  56.74       -73.45               59
76.17      39  56.79       -77.04               61
80.08      41  57.74       -73.43               55
83.98      43  55.84       -76.22               55
87.89      45  57.63       -73.37               51
91.80      47  55.53       -75.85               53
95.70      49  56.67       -73.41               47
99.61      51  55.86       -74.92               53
103.52     53  55.29       -73.32               43
107.42     55  56.69       -76.40               37
111.33     57  54.38       -73.44               39
115.23     59  55.53       -74.56               49
119.14     61  54.13       -73.63               35
=========  ==  ==========  ===================  ========

Mismatch draws
--------------

This section is generated by tools/model_mismatch.py (``make model-
mismatch``). The model with the parameters of the model bench at tt, commit
087b9f5 is drawn 1000 times with seed 1, each cell current with a relative
sigma of 0.774 % divided by the square root of its weight in LSB (the unit
current's sigma in doc/mismatch.rst). INL and DNL follow the specification's
definitions on the model's settled levels, and the SFDR is that of the 21.48
MHz tone.

==================  ==========  ==========  =======
Figure              Worst       Mean        Sigma
==================  ==========  ==========  =======
INL (LSB)           0.293       0.107       0.032
DNL (LSB)           0.175       0.079       0.022
SFDR (dBc)          57.088      58.737      0.347
Circuit spur (dBc)  -62.121     -73.127     2.916
==================  ==========  ==========  =======

1000 of 1000 draws hold INL and DNL within 0.5 LSB.

Circuit fault
-------------

This section is generated by tools/model_compare.py (``make model-fault``)
from two model bench runs at tt, the unpatched one at commit 087b9f5 and the
patched one at commit 6428ff5. The patched run simulates a copy of the
project with tests/faults/dummy_load_on_one_gate.patch applied.

=====================  ==========  ==========  ==========
Figure                 Unpatched   Patched     Change
=====================  ==========  ==========  ==========
model_sfdr_dbc         58.830      58.540      -0.290
model_spur_dbc         -76.960     -66.330     +10.630
transistor_sfdr_dbc    58.810      58.530      -0.280
transistor_spur_dbc    -77.940     -66.400     +11.540
spur_gap_db            0.980       0.070       -0.910
sfdr_gap_db            0.030       0.010       -0.020
sfdr_hf_dbc            56.670      56.680      +0.010
delay_spread_ps        1.305       12.481      +11.176
rail_delay_up_fs       39.236      44.295      +5.059
rail_delay_down_fs     48.183      46.312      -1.871
=====================  ==========  ==========  ==========
