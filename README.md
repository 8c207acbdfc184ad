# eldon-steer: 8-bit 250 MS/s current-steering transmit DAC (SKY130)

eldon-steer is a SKY130 hard macro: an 8-bit, 250 MS/s current-steering DAC
that drives the equalising transmitter of a short-reach optical link. Its
headline figure is spurious-free dynamic range. The full-scale current of
4.00 mA is trimmed in production by a 5-bit code, and the trim procedure ships
with the macro (doc/trim_procedure.rst).

The converter is segmented 4/4: fifteen thermometer cells of 16 LSB and binary
cells of 8, 4, 2 and 1 LSB. Each cell has a cascoded nfet_01v8 current source
in a common-centroid array, a low-swing nfet_01v8 switch pair, and
nfet_g5v0d10v5 common-gate output cascodes that hold the switch drains near
1.1 V while the outputs, terminated through 50 ohm to 3.3 V, swing 200 mV.
The nineteen cells sit in one row in an interleaved order. The clock passes
two inverters and a feed inverter to the middle of the row, where one
inverter drives a met3 spine both ways, so every latch sees the same wire.
Every line shorter than 480 um carries a MIM load at its decoder end that
brings it to 50 fF, so the buf_6 edges stay within the thin-oxide rule.

```
code[7:0] -> dac_decoder (SV, clk rising, buf_6 outputs) -> t1..t15, b3..b0 -> 19 x dac_cell -> outp, outn
                                                                               | retime_latch (pass gates, open while clk is low)
clk -> 2 inverters -> feed inverter -> spine inverter at mid-row ------------> | limit_driver (vhi rail, clamp at vlo)
                                                                               | switch_cell (switch pair, hv cascodes, keep-alive)
iref, trim[4:0] -> bias_mirror -vbn-> cs_array (15 x 16 LSB as 4 quarters, 8, 4, 2, 1 LSB, dummy ring, met3 vss frame)
                       `-irep1, irep2-> replica_bias -> vcasn, vcasout, vhi, vclamp_lo
```

## Blocks

| Block | File | Function |
|---|---|---|
| bias_mirror | spice/bias_mirror.sp | Copies iref into the array master with gain (84 + trim)/100 through cascoded nfet legs and a long-channel pfet_01v8_lvt turn-around with cascoded outputs |
| replica_bias | spice/replica_bias.sp | Diode stacks that set vcasn, vcasout, vclamp_lo and the gate of the native vhi follower, 60 pF of decoupling and a 2.4 mA follower on vhi, 14 pF on vclamp_lo |
| cs_array | spice/cs_array.sp, layout/cs_array.tcl | 16 x 4 quarter slots, a ring of 44 dummies and a substrate guard ring under a met3 vss frame pinned on all four sides; hand-written netlist checked by tools/array_plan.py against its slot map, layout drawn in Magic from the map (doc/layout.rst) |
| switch_cell | spice/switch_cell.sp | Switch pair sized per weight for one switch Vgs, output cascodes and keep-alive sinks of 1/8 of the cell current |
| retime_latch | spice/retime_latch.sp | Static pass-gate latch with its own clock inverter, transparent while clk is low; two small inverters square the line up, and a line change while it is closed meets only an open input gate |
| limit_driver | spice/limit_driver.sp | Cross-coupled pair on vdd, pull-up from vhi, clamped pull-down to vlo, neutralizing pfets against the wrong-way kick |
| dac_cell, dac_core | spice/dac_cell.sp, spice/dac_core.sp | The levels above: the clock's input, feed and spine inverters with no series resistor, the MIM line loads, the cells in their interleaved row order, dummy gate loads on vcommon (held at the switch common node's level by a copy of the 16 LSB switch), and the estimated wire of the lines, the clock spine and the output buses until the row is drawn |
| dac_decoder | rtl/dac_decoder.sv | Registered thermometer decoder, reset to code 128, placed and routed by the OpenROAD flow with sky130_fd_sc_hd__buf_6 output cells for the row's line length (doc/decoder.rst) |

## Ports of dac_core

| Port | Direction | Level | Meaning |
|---|---|---|---|
| t1 to t15 | in | CMOS, vdd | thermometer lines, t_k high when code[7:4] >= k |
| b3 b2 b1 b0 | in | CMOS, vdd | 8, 4, 2 and 1 LSB lines |
| clk | in | CMOS, vdd | 250 MHz clock; cells change after its falling edge |
| iref | in | about 0.8 V | 50 uA reference current, sunk |
| trim4 to trim0 | in | CMOS, vdd, static | full-scale trim code, 16 untrimmed |
| outp outn | out | vddio - 0.2 V to vddio | current outputs; code 255 steers the full scale into outp |
| vdd vddio vss | supply | 1.8 V, 3.3 V, 0 V | core, termination and cascode bias, ground |

## Results

The datasheet (doc/datasheet.rst) holds every figure of the macro. Its
tables of sign-off rows are written by tools/datasheet_tables.py from the
spec/values.csv files that `signoff run` leaves for signoff/dac.toml,
signoff/crossed.toml and signoff/trim_corners.toml, with min, typical and
max over the corners tt, ss_cold and ff_hot and the six crossings of
signoff/crossed.toml, and each figure names its run. The design notes (doc/design_notes.rst)
give each design failure with its cause and fix, and doc/design_review.rst
gives each review finding with its fix and the run that shows it.

## Use

Two commands do everything on a fresh clone:

```
make          # installs what is missing, then simulates the DAC at tt and prints the results table
make check    # the tests and the whole sign-off, as .ci/run runs it
```

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, Icarus Verilog, Magic, Netgen, OpenROAD and
Yosys, OpenROAD-flow-scripts under $FLOW_HOME and the sky130A PDK under
$PDK_ROOT. `signoff run signoff/dac.toml` simulates every bench at the corners tt, ss_cold and
ff_hot and holds each figure to the locked limits in
signoff/dac.limits.toml. signoff/crossed.toml holds the static and timing
rows at the six worst crossings of the operating ranges,
signoff/trim_corners.toml the trim rows at the sf and fs process corners,
and signoff/cs_array.toml the drawn array (DRC, LVS and its tail time
constant). The blocks and their schematics are listed once, in
spice/cells.toml, where cs_array also has its layout key, so every bench
simulates the extracted array (capacitance only) and the other blocks from
their schematics. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | `make install`, then `make typical` |
| `make check` | The test command: unit tests of the measurements and the trim script, the generators' checks, then `signoff run` on every configuration in signoff/ |
| `make install` | Installs the apt packages (git, python3-pip) and the pip packages (pytest, numpy, matplotlib) that are missing. ngspice, Icarus Verilog, Magic, OpenROAD, Yosys, KLayout's Python module and signoff come with the design machine |
| `make typical` | Simulates the whole DAC at the typical corner, nominal, JOBS benches at a time (JOBS=4 unless given), each into build/typical/BENCH, and prints one table of their rows; the model bench runs three simulations of its own at once |
| `make test` | Only the tests and the generators' checks |
| `make layout` | Checks spice/cs_array.sp against the slot map, draws cs_array in Magic into build/layout and checks its gradient INL, source-rail drop, aspect and guard ring; the sign-off targets run it first |
| `make picture` | Redraws doc/cs_array.png from the GDS |
| `make crossings` | Runs the static benches at the 64 crossings of process, temperature, supplies and reference, and the timing and settle benches at 16 crossings (doc/design_notes.rst, Crossings) |
| `make mismatch` | The mismatch record: 200 fixed-seed linearity samples at tt, 50 at ss_cold and at ff_hot and five sfdr samples at tt, written to doc/mismatch.rst, about two hours with four runs at a time; not part of `make check` |
| `python3 bench/logic.py` | The decoder's Icarus bench around the real-number model, with its reset test (doc/decoder.rst) |
| `flow/run.sh` | The decoder through the stock sky130hd OpenROAD flow in build/flow, its slacks and routing violations; `--write` rewrites bench/decoder_timing.sp |
| `make datasheet SIGNOFF_RUN=DIR` | The datasheet's curves in doc/datasheet_*.png (tools/datasheet_plots.py). The 21.48 and 95.70 MHz tones, the linearity samples and the step at tt are taken from DIR, a run folder of signoff/dac.toml such as CI's build/signoff/dac, where it holds them; the trim sweep and the noise estimate (bench/datasheet.toml), and any of the others that DIR lacks, are simulated at tt into build/datasheet |
| `make datasheet-tables RUNS=DIR` | The datasheet's tables of sign-off rows, doc/datasheet_tables.rst, from the whole sign-off run in DIR (the build/signoff folder of a clone after `make check`) and the configurations and commit of that clone |
| `make model-sweep` | The model's SFDR and circuit-only spur for coherent tones of M = 1 to 61 cycles, parameters from a model bench run at tt, written to doc/model.rst and doc/model_sweep.csv |
| `make model-mismatch` | 1000 fixed-seed draws of the model's cell currents with the unit current's sigma from doc/mismatch.rst: INL, DNL and SFDR at 21.48 MHz, written to doc/model.rst |
| `make model-fault` | The model bench at tt on a copy of the project with tests/faults/dummy_load_on_one_gate.patch applied, against the unpatched run, written to doc/model.rst |
| `python3 trim/fstrim.py 0 I0 31 I31` | The production trim: readings in mA at trim codes 0 and 31, the chosen code out |

The real-number model of the cells (model/dac_model.sv) and its bench are
described in doc/model.rst.

Generated files: bench/stimulus/ (tools/stimulus.py), crossings/ (tools/crossings.py),
doc/datasheet_tables.rst (tools/datasheet_tables.py, `make datasheet-tables`),
doc/mismatch.rst (tools/mismatch.py, `make mismatch`), doc/model_sweep.csv and
the last three sections of doc/model.rst (tools/model_sweep.py, tools/model_mismatch.py,
tools/model_compare.py), and bench/decoder_timing.sp (flow/run.sh --write), which the
flow bench compares with its own run. `make test` fails
when one of the first two differs from its generator, and when the hand-written
spice/cs_array.sp differs from the slot map of tools/array_plan.py. doc/cs_array.png is made by tools/layout_picture.py
from the GDS (`make picture`), and doc/datasheet_*.png by tools/datasheet_plots.py (`make datasheet`).
