Current-source array layout
===========================

cs_array is drawn by layout/cs_array.tcl, a Magic script that places the
kit's nfet_01v8 generator output on the slot map of tools/array_plan.py.
`make layout` checks the hand-written netlist (spice/cs_array.sp) against
the slot map, writes the map to build/layout/cs_array.slots, runs the script
there and checks the drawn array (below). The GDS, the .mag and the
extraction stay in build/layout and are never committed.

.. image:: cs_array.png
   :width: 320

The picture is made by tools/layout_picture.py (KLayout's Python module,
$PYTHON_EXE) from the GDS of commit 36a3cac.

Slots
-----

Every slot holds a source device (w = 18 um, l = 2.2 um) and its cascode
(w = 18 um, l = 0.5 um) side by side, sharing the middle diffusion strip, so
the node between them needs no wiring. Gates run vertically. The source
gate is contacted at the top of the slot and the cascode gate at the bottom.
A substrate tap strip runs beside each source strip, under the same met1
plate, so every device lies within 4 um of a tap.

The split slot stacks the 2 LSB (w = 9.05 um), the 1 LSB (w = 4.74 um) and
the 1 LSB dummy (w = 4.5 um) in one slot height, on two poly strips shared
by the three stacks. The dummy's drain lands on the vss strap of its row.

The core is 16 slots across and 4 up, at a pitch of 5.2 um across and
20.6 um up, so it is 83 x 82 um. A ring of dummy slots surrounds it, with
every gate and drain on vss. The ring columns sit 2.4 um further out to
leave room for the vbn and vcasn ties. A substrate guard ring (p+ tap,
0.5 um, tied to vss through met1, met2 and the frame) runs around the
dummies, under a met3 vss frame 3 um wide. The array measures
107.3 x 129.8 um (13 928 um2), an aspect of 1.21.

Slot map
--------

Column 0 is at the left and row 3 at the top. The map is held once, in
tools/array_plan.py, and the netlist repeats it as a comment.

.. code-block:: text

      t9  t14   t4   t6   t1  t10  t13   b3   t8   t3  t11   t7  t15   t5  t12   t2
      t2  t12   t5  t15   t7  t11   t3   t8 b1b0d t13  t10   t1   t6   t4  t14   t9
      t9  t14   t4   t6   t1  t10  t13   b2   t8   t3  t11   t7  t15   t5  t12   t2
      t2  t12   t5  t15   t7  t11   t3   t8   b3  t13  t10   t1   t6   t4  t14   t9

Each thermometer cell holds two slots of one column, one in each half of
the height, and their two mirror images about the centre, so its four
quarters sit one in each quadrant as two point-symmetric pairs. Every cell
takes either rows 0 and 2 or rows 1 and 3 of its left column, which gives
every cell the same sum of y squared, so a bowl along y cancels in each
cell and linear gradients cancel exactly. Only the sum of x squared and of
x times y still differs from cell to cell, and the order in which the cells
turn on keeps the running sums of both small. The binary cells keep their
composition: b3 is a point-symmetric pair on the outer rows of the two
centre columns, and b2 and the split slot face each other on the inner
rows.

Wiring
------

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - vss
     - met1 plate over every source strip and tap, a met2 rail (1.1 um) down
       every column from frame to frame, a met3 strap (4.8 um) across every
       row from frame to frame, via2 at every crossing, and the met3 frame
       around the array
   * - vbn, vcasn
     - met1 strap (0.5 um) along the top and the bottom of every core row,
       met2 ties (0.6 um) in the gaps beside the ring columns on both sides
   * - i_t1 to i_b0
     - from each cascode drain a via stack to a short met3 exit in its row,
       then a met4 bus (0.5 um) on a lane of its own over the quarter's
       column; one met3 join (0.5 um) per cell runs across the array between
       its two columns, and the bus of the leftmost column runs up to the
       pin

No net is routed by a router. Every strap is a straight rectangle. A column
holds at most four lanes, and every join has a track of its own in row 1 or
row 2, away from the exits.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vbn, vcasn
     - met2
     - top end of both ties
   * - vss
     - met3
     - the whole frame, all four sides
   * - i_t1 to i_t15, i_b3 to i_b0
     - met4
     - top edge, on the cell's leftmost bus

The level above must lay its vss ring on the whole frame, because the
source-rail drop below feeds the array only where the frame's pins are.

Checks
------

tools/drawn_array.py reads the flat extraction (build/layout/cs_array.ext)
and the GDS. Each live source device is found by its gate (vbn), its cascode
(gate vcasn, on the same middle node) and the tail on the cascode's drain,
and its position is the centre of its gate. Every tail must have the plan's
number of quarters, or the check fails. `make layout` fails and removes the
GDS when a figure exceeds its limit.

Each gradient is a current error of each quarter set by its position,
measured in um from the centre of the quarters' bounding box, and the
figure is the largest INL over the 256 codes in LSB. A plane reaches 1 % at
the farthest quarter in its direction (x, y and both diagonals, the worse
diagonal printed). The round bowl reaches 1 % at the farthest quarter, the
fixed-curvature bowl 1 % at 100 um whatever the array's size, and the
saddle (x times y) 1 % where it is largest. Each must stay at or below
0.1 LSB.

The source-rail drop is a resistor network of the drawn vss metal at 4 mA,
each quarter carrying its share by weight. Every met3 shape of vss (found
from the vss label) becomes a chain of resistors at 0.047 ohm per square of
its width, joined where shapes touch. Every met2 rail becomes a chain at
0.125 ohm per square, and each crossing with a met3 shape adds 4.5 ohm
divided by its via2 cuts. A source enters its column's rail at the height of
its gate. Only points that lie inside a vss pin are held at 0 V, as the
ring of the level above will hold them, and a piece of the mesh that
reaches no pin fails the check. The met1 plates, via1 and the contacts are
left out, because each plate carries one quarter over 18 um of via1. The
drop must stay at or below 0.5 mV. The outline's longer side must be at
most 1.5 times the shorter, and tap shapes must run along all four sides
outside every diffusion.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - DRC, KLayout deck and Magic full rules
     - 0 errors
     - 0
   * - LVS against spice/cs_array.sp
     - match
     - 220 transistors and 22 ports match
   * - plane along x, y and the worse diagonal, 1 %
     - <= 0.1 LSB
     - 0.0027, 0.0133, 0.0074 LSB
   * - round bowl, 1 % at the farthest quarter
     - <= 0.1 LSB
     - 0.0479 LSB
   * - fixed-curvature bowl, 1 % at 100 um
     - <= 0.1 LSB
     - 0.0119 LSB
   * - saddle, 1 %
     - <= 0.1 LSB
     - 0.0409 LSB
   * - source-rail drop at 4 mA, fed at the pins
     - <= 0.5 mV
     - 0.166 mV
   * - outline
     - aspect <= 1.5
     - 107.3 x 129.8 um, 1.21
   * - tail time constant of a 16 LSB cell (tail_tau)
     - <= 150 ps
     - 26.7 to 29.7 (tt), 25.1 to 27.8 (ss_cold), 29.3 to 32.6 (ff_hot)

The gradient, drop and outline figures come from `make layout`, and DRC,
LVS, tail_tau and the layout fault (caught by LVS) from `signoff run
signoff/cs_array.toml` (the extracted layout, capacitance only, 50 CPU
seconds), both at commit 36a3cac. The plan prints the same gradient figures
from the slot map, because the drawn gates sit on the slot pitch.

On the first layout (8 x 8 slots, 59.7 x 206.2 um) the round bowl read
0.0969 LSB, and a bowl of fixed curvature acted 2.6 times more strongly
than on a square pitch. The fixed-curvature bowl now reads 0.0119 LSB.

Resistance extraction
---------------------

An rc extraction of the array at commit 36a3cac was made once outside the
committed checks: `signoff extract` of a scratch copy of
signoff/cs_array.toml with parasitics = "rc" (36 CPU seconds), then a
scratch deck at tt that ties every vss node of the frame to the port
through 0 V sources (81 nodes, by the coordinates in Magic's .res.ext),
biases vbn from a quarter-unit master diode at 62.75 uA and vcasn at
1.05 V, and holds every tail at 0.6 V. The same deck with the
capacitance-only extraction gives the reference.

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - rc extraction
   * - vss met2 rail at the strap crossings, highest
     - 0.134 mV
   * - source terminal of a quarter, highest
     - 0.466 mV
   * - source terminals of the split slot's b1 and b0
     - 2.82 and 1.51 mV
   * - full scale against the capacitance-only extraction
     - -0.44 %
   * - INL and DNL of the nominal cell currents
     - 0.055 and 0.062 LSB (0.002 and 0.002 without resistance)

The rail figure agrees with the 0.166 mV of `make layout`, which leaves out
the contacts and via1. The quarters' terminals add about 0.3 mV through
their contacts. The split slot's two live devices read ten times more than
a quarter for less current, and they set the INL and DNL above. In the
extraction each device's source terminal hangs from its diffusion by one
resistor, 0.97 ohm for a quarter and 70 ohm for b1. At 120 ohm per square
over the 0.145 um to the contact row, that is the quarter's whole 18 um
width but only 0.25 um of b1's, so the split slot's figures are not taken as
the drawn ones, and the question stays open (doc/design_notes.rst, Layout).
An rc extraction of the first layout put its sources 2.9 to 6.1 mV above
the master's vss.

Tail time constant
------------------

The plan's settling budget allows a recovery time constant of 150 ps at a
cell's switch drain, and the same bound is applied to the tail. The tail,
the switch common node, is driven by the source of the on switch.
bench/array_tail.sp biases the extracted array from a quarter-unit master
diode and a cascode bias of 1.05 V through 10 kohm, holds every tail at
0.6 V through 50 ohm, and reads each tail's capacitance from its admittance
at 100 MHz. It divides that by gm + gmbs + gds of a copy of the switch at
the cell current.

.. list-table::
   :header-rows: 1

   * - Tail capacitance, 16 LSB cell
     - tt
     - ss_cold
     - ff_hot
   * - extracted layout
     - 101.0 to 112.4 fF
     - 103.3 to 114.7 fF
     - 100.5 to 111.9 fF

The figures come from the same `signoff run signoff/cs_array.toml` at
commit 36a3cac. The first layout read 92.6 to 110.5 fF over the three
corners, so the longer tail wiring of this layout adds 4 to 8 fF.

The DAC with the extracted array
--------------------------------

signoff/dac.toml gives cs_array its layout key, so every DAC bench simulates
the extracted array (capacitance only) with the other blocks as schematics.
The runs below were made at commit 36a3cac, nominal unless samples are
named. That commit carries the present array with the clock, latch and
drivers of commit 74ca7f3, before the centre-fed clock and the pass-gate
latch, and the runs have not been repeated since. The CPU time is the user
time of the whole command, extraction and model loading included.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - CPU time
   * - `signoff sim signoff/dac.toml linearity --corner tt --samples 0`
     - INL 0.0022 LSB, DNL 0.0028 LSB
     - 132 s
   * - `signoff sim signoff/dac.toml linearity --corner ss_cold --samples 0`
     - INL 0.0313 LSB, DNL 0.0320 LSB
     - 116 s
   * - `signoff sim signoff/dac.toml linearity --corner tt --samples 10 -j 2`
     - INL 0.104 to 0.186 LSB, DNL 0.074 to 0.179 LSB over the ten samples
     - 929 s
   * - `signoff sim signoff/dac.toml settle --corner tt`
     - 0.5454 ns (edges 0.5454 and 0.5453 ns)
     - 103 s
   * - `signoff sim signoff/dac.toml rout --corner tt`
     - 16 277 kohm at outp, 16 278 kohm at outn
     - 45 s

The extracted netlist keeps every quarter as its own device: it holds 220
transistors, none with m, and each of the 66 source devices on vbn has a
drain node of its own, so each draws its own mismatch.
