Current-source array layout
===========================

cs_array is drawn by layout/cs_array.tcl, a Magic script that places the
kit's nfet_01v8 generator output on the slot map of tools/array_plan.py.
`make layout` checks the committed netlist against the plan, writes the map
to build/layout/cs_array.slots, runs the script there and checks the drawn
placement (below). The GDS, the .mag and the extraction stay in
build/layout and are never committed.

.. image:: cs_array.png
   :width: 240

The picture is made by tools/layout_picture.py (KLayout's Python module,
$PYTHON_EXE) from the GDS of commit de998ec.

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

The 8 x 8 core has a pitch of 5.2 um across and 20.6 um up. The dummy ring
has the same slots with every gate and drain on vss. The ring columns sit
2.4 um further out to leave room for the vbn and vcasn ties. The array
measures 59.7 x 206.2 um (12 310 um2).

Wiring
------

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - vss
     - met1 plate over every source strip and tap, a met2 rail (1.1 um) down
       every column, a met3 strap (3.3 um) across every row, met3 spines
       (1.5 um) at both sides
   * - vbn, vcasn
     - met1 strap (0.5 um) along the top and the bottom of every core row,
       met2 ties (0.6 um) in the gaps beside the ring columns on both sides
   * - i_t1 to i_b0
     - from each cascode drain a via stack to a met3 strap (0.5 um) on a
       track of its own in the row, then a met4 bus (0.5 um) spanning the
       cell's quarters

No net is routed by a router. Every strap is a straight rectangle, and each
tail strap sits on its slot's own track, so two tails never share a track.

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
     - top end of both spines
   * - i_t1 to i_t15, i_b3 to i_b0
     - met4
     - top end of the cell's bus

The level above must reach vss at both spines, because the source-rail drop
below assumes that the spines are fed along their length.

Checks
------

tools/drawn_array.py reads the flat extraction (build/layout/cs_array.ext)
and the GDS. Each live source device is found by its gate (vbn), its cascode
(gate vcasn, on the same middle node) and the tail on the cascode's drain,
and its position is the centre of its gate. Every tail must have the plan's
number of quarters, or the check fails. `make layout` fails and removes the
GDS when a figure exceeds its limit.

The gradient INL uses the definition of tools/array_plan.py, with positions
in um measured from the centre of the quarters' bounding box. The bowl
reaches 1 % at the quarter farthest from the centre. The plane reaches 1 %
at the farthest quarter in its direction, and the worst of 24 directions
15 degrees apart is reported.

The source-rail drop is a resistor network of the drawn vss mesh at 4 mA,
each quarter carrying its share by weight. Every met2 rail and met3 strap of
vss (found from the vss label) becomes a chain of resistors at 0.125 and
0.047 ohm per square of its drawn width, each crossing adds 4.5 ohm divided
by its via2 cuts, and both ends of every strap are held at 0 V. A source
enters its column's rail at the height of its gate. The met1 plates and
via1 are left out, because each plate carries one quarter over 18 um of
via1.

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
     - 204 devices and 22 ports match
   * - quadratic bowl, 1 %, accumulated INL
     - <= 0.1 LSB
     - 0.0969 LSB
   * - linear plane, 1 %, accumulated INL
     - <= 0.1 LSB
     - 0.0057 LSB
   * - source-rail drop at 4 mA
     - <= 0.5 mV
     - 0.122 mV
   * - tail time constant of a 16 LSB cell (tail_tau)
     - <= 150 ps
     - 24.6 to 28.6 (tt), 23.2 to 26.8 (ss_cold), 27.0 to 31.4 (ff_hot)

The INL and drop figures come from `make layout`, and DRC, LVS and tail_tau
from `signoff run signoff/cs_array.toml` (the extracted layout, capacitance
only), both at commit 3e04ee7, whose layout script is that of de998ec.

The plan prints 0.0775 LSB for the bowl on a square pitch. The drawn pitch is
four times taller than wide, so the bowl across the array is almost a bowl
along the columns alone, and the drawn figure is 0.0969 LSB.

Tail time constant
------------------

The plan's settling budget allows a recovery time constant of 150 ps at a
cell's switch drain, and the same bound is applied to the tail. The tail,
the switch common node, is driven by the source of the on switch. bench/array_tail.sp biases the extracted array
from a quarter-unit master diode and a cascode bias of 1.05 V through
10 kohm, holds every tail at 0.6 V through 50 ohm, and reads each 16 LSB
tail's capacitance from its admittance at 100 MHz. It divides that by
gm + gmbs + gds of a copy of the 20 x 0.15 um switch at the cell current
(gate at 1.47 V, drain at 1.1 V), which is 3.43 mS at ff_hot, 3.79 mS at tt
and 4.12 mS at ss_cold.

.. list-table::
   :header-rows: 1

   * - Tail capacitance, 16 LSB cell
     - tt
     - ss_cold
     - ff_hot
   * - schematic, junctions only
     - 63.0 fF
     -
     -
   * - extracted layout
     - 93.2 to 108.2 fF
     - 95.4 to 110.5 fF
     - 92.6 to 107.7 fF

The schematic figure comes from `signoff sim signoff/cs_array.toml
array_tail --corner tt --schematic` at commit f561265. The schematic had 24 fF of estimated wire per tail, 87 fF in all,
which the drawn array exceeds by up to 21 fF. A least-squares fit over the
fifteen tails of the Magic extraction of commit 919d1a8, made outside the
committed checks, gives 22 fF for the four drain strips, their contacts and
via stacks, 0.12 fF per um of met4 bus and 0.16 fF per um of met3 strap.

The DAC with the extracted array
--------------------------------

signoff/dac.toml gives cs_array its layout key, so every DAC bench simulates
the extracted array (capacitance only) with the other blocks as schematics.
The runs below were made at commits de998ec (rout, settle at tt), e04330e
(settle at ss_cold and ff_hot) and d421a09 (function, sfdr), which hold the
same circuits and layout. The CPU time is the user time of the whole
command, extraction and model loading included.

.. list-table::
   :header-rows: 1

   * - Run
     - Schematic array, estimated wire
     - Extracted array
     - CPU time
   * - `signoff sim signoff/dac.toml rout --corner tt`
     - 16 558 kohm
     - 16 556 to 16 558 kohm
     - 25 s
   * - `signoff sim signoff/dac.toml settle --corner tt`
     - 0.544 ns
     - 0.5608 ns
     - 83 s
   * - `signoff sim signoff/dac.toml settle --corner ss_cold`
     - 0.545 ns
     - 0.5595 ns
     - 72 s
   * - `signoff sim signoff/dac.toml settle --corner ff_hot`
     - 0.553 ns
     - 0.5694 ns
     - 75 s
   * - `signoff sim signoff/dac.toml function --corner tt`
     - 0 codes
     - 0 codes (worst 0.033 LSB)
     - 338 s
   * - `signoff sim signoff/dac.toml sfdr --corner tt`, SFDR and power
     - 58.88 dBc, 22.52 mW
     - 58.89 dBc, 22.52 mW
     - 928 s

The function and sfdr runs shared eight cores with other work and took
longer than the budgets of the benches (120 s and 6 min).

The extracted netlist keeps every quarter as its own device: it holds 204
transistors, none with m, and each of the 66 source devices on vbn has a
drain node of its own, so each draws its own mismatch.
