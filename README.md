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

```
code[7:0] -> dac_decoder (SV, clk rising) -> t1..t15, b3..b0 -> 19 x dac_cell -> outp, outn
                                                                 | retime_latch (open while clk is low)
clk -------> kit clock buffers ------------------------------->  | limit_driver (vhi rail, clamp at vlo)
                                                                 | switch_cell (switch pair, hv cascodes, keep-alive)
iref, trim[4:0] -> bias_mirror -vbn-> cs_array (15 x 16 LSB as 4 quarters, 8, 4, 2, 1 LSB, dummy ring)
                       `-irep1, irep2-> replica_bias -> vcasn, vcasout, vhi, vclamp_lo
```

## Blocks

| Block | File | Function |
|---|---|---|
| bias_mirror | spice/bias_mirror.sp | Copies iref into the array master with gain (84 + trim)/100 through cascoded nfet legs and a long-channel pfet_01v8_lvt turn-around with cascoded outputs |
| replica_bias | spice/replica_bias.sp | Diode stacks that set vcasn, vcasout, vclamp_lo and the gate of the native vhi follower, 60 pF of decoupling and a 2.4 mA follower on vhi, 14 pF on vclamp_lo |
| cs_array | spice/cs_array.sp, layout/cs_array.tcl | 16 x 4 quarter units, a ring of 44 dummies and a guard ring under a vss frame; hand-written netlist checked by tools/array_plan.py against its slot map, layout drawn in Magic from the map (doc/layout.rst) |
| switch_cell | spice/switch_cell.sp | Switch pair sized per weight for one switch Vgs, output cascodes and keep-alive sinks of 1/8 of the cell current |
| retime_latch | spice/retime_latch.sp | Clocked differential latch, transparent while clk is low, both write gates driven alike |
| limit_driver | spice/limit_driver.sp | Cross-coupled pair on vdd, pull-up from vhi, clamped pull-down to vlo, neutralizing pfets against the wrong-way kick |
| dac_cell, dac_core | spice/dac_cell.sp, spice/dac_core.sp | The levels above: one clkbuf_16 through a 1 kohm poly resistor to all nineteen latches, dummy gate loads on each cell's tail, estimated wire loads of the row |
| dac_decoder | rtl/dac_decoder.sv | Registered thermometer decoder, reset to code 128 |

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

Every figure below comes from one run of `bash .ci/run` (`make check`, that
is `signoff run` on every configuration in signoff/) on a clean clone of
commit 6a6f1c3. All three configurations end SIGNOFF PASS. The blocks are
simulated from their schematics with junction areas, and cs_array from its
extracted layout (capacitance only). The model rows compare the real-number
model with the transistors that its bench simulates at the same corner, and
the decoder rows come from its Icarus bench and its routed layout. The
linearity rows are ten fixed-seed mismatch samples at each corner, and
fs_trim and fs_drift cover the reference at 45, 50 and 55 uA and the eight
supply and temperature points.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| function_tt and function, wrongly converted codes (code 128 after reset included) | 0 | 0 | 0 | 0 | circuit |
| fs_trim, full scale after trim, iref 45 to 55 uA | 3.96 to 4.04 mA | 3.9919 to 4.0176 | 3.9854 to 4.0108 | 3.9830 to 4.0138 | circuit |
| fs_drift, code held | -2 to +2 % | -0.55 to +0.60 | -0.59 to +0.60 | -0.52 to +0.64 | circuit |
| inl, 10 mismatch samples | <= 0.5 LSB | 0.180 | 0.208 | 0.160 | circuit |
| dnl, 10 mismatch samples | <= 0.5 LSB | 0.110 | 0.157 | 0.129 | circuit |
| sfdr at 21.48 MHz | >= 46 dBc | 58.81 | 58.69 | 58.92 | circuit |
| power, typical corner only | <= 40 mW | 26.52 | | | circuit |
| settling, both edges | <= 2 ns | 0.546 | 0.546 | 0.552 | circuit |
| rout, each output | >= 100 kohm | 16 272 | 24 741 | 5 026 | circuit |
| model_agreement, model SFDR against the transistors at 21.48 MHz | <= 3 dB | 0.03 | 0.02 | 0.04 | model and circuit |
| sfdr_95mhz, stretch row, printed only | >= 55 dBc | 56.67 | 56.59 | 56.74 | model |
| logic_bench, failures of the decoder bench | 0 | 0 | | | logic |
| logic_reset, unknown decoder outputs after reset | 0 bits | 0 | | | logic |
| flow_setup, worst of the slow and fast Liberty, 5 % derate | >= 0 ns | 0.012 | | | flow |
| flow_hold, same | >= 0 ns | 0.048 | | | flow |
| flow_route, routing violations | 0 | 0 | | | flow |

The project's own rows, in the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| headroom, array and cell stacks | >= 100 mV | 122.9 | 103.2 | 134.5 |
| bias_headroom, bias mirror | >= 100 mV | 126.1 | 108.4 | 147.0 |
| mirror_headroom, vddio-side mirror | >= 300 mV | 819 | 451 | 1 183 |
| thin_oxide, any supply state | <= 1.98 V | 1.797 | 1.618 | 1.977 |
| dead_vdd_current | <= 0.05 mA | 0.0018 | 0.0011 | 0.0025 |
| skew, switch-gate crossings at one edge | <= 3 ps | 1.29 | 2.15 | 0.91 |
| rail_peak, vhi and vclamp_lo at a full-scale step | <= 10 mV | 6.75 | 5.93 | 7.48 |
| rail_edge, left at the next latch opening | <= 1 mV | 0.48 | 0.35 | 0.70 |
| model_spur_gap, circuit-only spur of the model against the transistors | <= 3 dB | 1.15 | 0.27 | 0.41 |
| line_margin, line at 50 % to latch opening | >= 550 ps, ss_cold | | 680 | |
| line_shift, crossing moved by a line 550 ps before the opening | <= 1 ps, ss_cold | | 0.92 | |
| clock_insertion_fall, clk pin to the latch opening | >= 260 ps, ss_cold | | 286 | |
| line_hold, latch close to the first line change | >= 150 ps, ff_hot | | | 274 |
| clock_insertion_rise, clk pin to the latch close | <= 210 ps, ff_hot | | | 164 |

The same run prints these figures, which hold no row:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| circuit-only spur at 21.48 MHz (output less its fitted ideal zero-order hold), transistors, dBc | -78.11 | -76.92 | -76.75 |
| the same, model, dBc | -76.96 | -77.19 | -77.16 |
| the same, model with ideal cells, dBc | -116.08 | -116.08 | -116.08 |
| clock to switch-gate crossing, ps | 362 | 559 | 273 |
| left on the rails at the clock rise after a full-scale step, mV | 2.22 | 2.02 | 2.68 |
| wrong-way pre-shoot before a full-scale step, LSB | 0.31 | 1.46 | 0.00 |
| glitch impulse of the full-scale step, pV s | 34.1 | 35.0 | 35.2 |
| glitch impulse of the 127/128 carry, pV s | 0.58 | 0.72 | 0.56 |

Every circuit-only spur lies in bin 33, the third harmonic. The quantization
limits of the two tones are 58.9 dBc (21.48 MHz) and 56.7 dBc (95.70 MHz),
so the SFDR itself is set by the 128-point code sequence rather than by the
circuit, and the model with ideal cells meets model_agreement too. The spur
comparison is the one that shows that the model follows the circuit. The
thin-oxide figure at ff_hot is the 1.98 V core supply itself.
signoff/crossed.toml holds the static and timing rows at the six worst
crossings of the operating ranges (SIGNOFF PASS, 9 of 9 rows in the same
run), signoff/cs_array.toml the drawn array (DRC, LVS, tail time constant;
SIGNOFF PASS). The crossings and their runs are in doc/design_notes.rst
(Crossings), the drawn array's own figures in doc/layout.rst, the model and
its long records in doc/model.rst, the decoder in doc/decoder.rst, and the
datasheet in doc/datasheet.rst. The three planted faults in signoff/dac.toml
are caught (3 of 3). signoff/pending is empty.

The first cut (commit 6865de4, schematic throughout) read 0.178 LSB of INL
and 0.193 LSB of DNL at worst, 58.71 dBc of SFDR at worst, 22.52 mW, and a
skew of 5.2 to 7.4 ps with 32 to 43 mV on the rails at a full-scale step.

## Mismatch record

`make mismatch` simulates fixed-seed mismatch samples of the linearity bench
at tt, ss_cold and ff_hot and of the sfdr bench at tt, and tools/mismatch.py
writes their worst figures, their spread and the spread of each cell weight's
current to doc/mismatch.rst. The record there was made with 100 samples at
tt, 20 at each extreme corner and 3 sfdr samples (the linearity bench of
commit a6cdec0 and the sfdr bench of commit 22b8d87), with the blocks from
their schematics and cs_array extracted.

| Corner | Samples | Worst INL | INL sigma | Worst DNL | DNL sigma | Unit current sigma |
|---|---|---|---|---|---|---|
| tt | 100 | 0.202 | 0.034 | 0.162 | 0.024 | 0.774 % |
| ss_cold | 20 | 0.208 | 0.039 | 0.157 | 0.031 | 0.828 % |
| ff_hot | 20 | 0.160 | 0.028 | 0.141 | 0.028 | 0.656 % |

INL and DNL are in LSB. The unit current sigma is that of one LSB, from the
16 LSB cells. Three tt samples read 57.32 to 58.76 dBc of SFDR at
21.48 MHz, and their circuit-only spur (the output less its fitted ideal
zero-order hold) lies between -69.52 and -67.71 dBc. 1000 draws of the
real-number model with the tt unit sigma read 0.293 LSB of INL and
0.175 LSB of DNL at worst, 57.09 dBc of SFDR at worst and a circuit-only
spur up to -62.12 dBc (`make model-mismatch`, doc/model.rst).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, Icarus Verilog, Magic, OpenROAD and Yosys,
OpenROAD-flow-scripts under $FLOW_HOME and the sky130A PDK under $PDK_ROOT. `signoff run signoff/dac.toml` simulates every bench at the
typical, slow-cold and fast-hot corners and holds each figure to the locked
limits in signoff/dac.limits.toml. signoff/cs_array.toml signs off the drawn
array (DRC, LVS and its tail time constant), and signoff/crossed.toml holds
the static and timing rows at the six worst crossings of the operating ranges. The
blocks and their schematics are listed once, in spice/cells.toml, where
cs_array also has its layout key, so every bench simulates the extracted
array. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list.

## Use

Two commands do everything on a fresh clone:

```
make          # installs what is missing, then simulates the DAC at tt and prints the results table
make check    # the tests and the whole sign-off, as .ci/run runs it
```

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
| `make datasheet` | The datasheet's runs at tt (sfdr, the 95.70 MHz tone, linearity, settle, the trim sweep and the noise estimate, from bench/datasheet.toml and signoff/dac.toml) into build/datasheet, then its curves in doc/datasheet_*.png (tools/datasheet_plots.py) |
| `make model-sweep` | The model's SFDR and circuit-only spur for coherent tones of M = 1 to 61 cycles, parameters from a model bench run at tt, written to doc/model.rst and doc/model_sweep.csv |
| `make model-mismatch` | 1000 fixed-seed draws of the model's cell currents with the unit current's sigma from doc/mismatch.rst: INL, DNL and SFDR at 21.48 MHz, written to doc/model.rst |
| `make model-fault` | The model bench at tt on a copy of the project with tests/faults/dummy_load_on_one_gate.patch applied, against the unpatched run, written to doc/model.rst |
| `python3 trim/fstrim.py 0 I0 31 I31` | The production trim: readings in mA at trim codes 0 and 31, the chosen code out |

The real-number model of the cells (model/dac_model.sv) and its bench are
described in doc/model.rst.

Generated files: bench/stimulus/ (tools/stimulus.py), crossings/ (tools/crossings.py) and
doc/mismatch.rst (tools/mismatch.py, `make mismatch`), doc/model_sweep.csv and
the last three sections of doc/model.rst (tools/model_sweep.py, tools/model_mismatch.py,
tools/model_compare.py), and bench/decoder_timing.sp (flow/run.sh --write), which the
flow bench compares with its own run. `make test` fails
when one of the first two differs from its generator, and when the hand-written
spice/cs_array.sp differs from the slot map of tools/array_plan.py. doc/cs_array.png is made by tools/layout_picture.py
from the GDS (`make picture`), and doc/datasheet_*.png by tools/datasheet_plots.py (`make datasheet`).
