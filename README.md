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
| cs_array | spice/cs_array.sp, layout/cs_array.tcl | 8 x 8 quarter units and a ring of 36 dummies; netlist written by tools/array_plan.py, layout drawn in Magic from the same slot map (doc/layout.rst) |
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

Every figure below comes from one run of `make check` at commit 0629ba9
(`signoff run` on every configuration in signoff/). The blocks are
simulated from their schematics with junction areas, and cs_array from its
extracted layout (capacitance only). The linearity rows are ten fixed-seed
mismatch samples at each corner, and fs_trim and fs_drift cover the
reference at 45, 50 and 55 uA and the eight supply and temperature points.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt and function, wrongly converted codes (code 128 after reset included) | 0 | 0 | 0 | 0 |
| fs_trim, full scale after trim, iref 45 to 55 uA | 3.96 to 4.04 mA | 3.9919 to 4.0176 | 3.9854 to 4.0108 | 3.9830 to 4.0138 |
| fs_drift, code held | -2 to +2 % | -0.55 to +0.60 | -0.59 to +0.60 | -0.52 to +0.64 |
| inl, 10 mismatch samples | <= 0.5 LSB | 0.180 | 0.208 | 0.160 |
| dnl, 10 mismatch samples | <= 0.5 LSB | 0.110 | 0.157 | 0.129 |
| sfdr at 21.48 MHz | >= 46 dBc | 58.81 | 58.69 | 58.91 |
| power, typical corner only | <= 40 mW | 26.52 | | |
| settling, both edges | <= 2 ns | 0.546 | 0.547 | 0.552 |
| rout, each output | >= 100 kohm | 16 272 | 24 742 | 5 026 |
| headroom, array and cell stacks (project row) | >= 100 mV | 122.9 | 103.2 | 134.5 |
| bias_headroom, bias mirror (project row) | >= 100 mV | 126.1 | 108.4 | 147.0 |
| mirror_headroom, vddio-side mirror (project row) | >= 300 mV | 819 | 451 | 1 183 |
| thin_oxide, any supply state (project row) | <= 1.98 V | 1.797 | 1.618 | 1.977 |
| dead_vdd_current (project row) | <= 0.05 mA | 0.0018 | 0.0011 | 0.0025 |
| line_margin, line at 50 % to latch opening (project row) | >= 200 ps, ss_cold | | 1 453 | |
| skew, switch-gate crossings at one edge (project row) | <= 3 ps | 1.26 | 1.97 | 0.92 |
| rail_peak, vhi and vclamp_lo at a full-scale step (project row) | <= 10 mV | 6.75 | 5.93 | 7.48 |
| rail_edge, left at the next latch opening (project row) | <= 1 mV | 0.48 | 0.35 | 0.70 |

The same run prints these figures, which hold no row:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| circuit-only spur at 21.48 MHz (output less its fitted ideal zero-order hold), dBc | -77.94 | -76.96 | -76.73 |
| clock insertion, clk pin to the latches, ps | 207 | 287 | 177 |
| clock to switch-gate crossing, ps | 362 | 559 | 273 |
| left on the rails at the clock rise after a full-scale step, mV | 2.22 | 2.02 | 2.68 |
| wrong-way pre-shoot before a full-scale step, LSB | 0.28 | 1.43 | 0.00 |
| glitch impulse of the full-scale step, pV s | 34.1 | 35.0 | 35.2 |
| glitch impulse of the 127/128 carry, pV s | 0.58 | 0.72 | 0.56 |

The circuit-only spur of all three corners is the third harmonic (bin 33).
The quantization limit of the SFDR tone is 58.9 dBc, so the SFDR itself is
set by the 128-point code sequence rather than by the circuit. The
thin-oxide figure at ff_hot is the 1.98 V core supply itself. The
crossings of the operating ranges, their worst figures and the runs behind
them are in doc/design_notes.rst (Crossings), the drawn array's own
figures in doc/layout.rst. Rows not built yet are listed in
signoff/pending.

The first cut (commit 6865de4, schematic throughout) read 0.178 LSB of INL
and 0.193 LSB of DNL at worst, 58.71 dBc of SFDR at worst, 22.52 mW, and a
skew of 5.2 to 7.4 ps with 32 to 43 mV on the rails at a full-scale step.

## Mismatch record

`make mismatch` simulates fixed-seed mismatch samples of the linearity bench
(200 at tt and 50 at each extreme corner) and five sfdr samples at tt, four
runs at a time, and tools/mismatch.py writes their worst figures and spread
to doc/mismatch.rst. The record there comes from the linearity deck of
commit 3b8ee47 and the sfdr deck of commit 05fb8c8 (schematic), whose
circuits are those of the first cut with the schematic cs_array. It has not
been repeated on the mended circuits and the extracted array.

| Corner | Samples | Worst INL | INL sigma | Worst DNL | DNL sigma |
|---|---|---|---|---|---|
| tt | 200 | 0.251 | 0.035 | 0.176 | 0.025 |
| ss_cold | 50 | 0.211 | 0.034 | 0.200 | 0.035 |
| ff_hot | 50 | 0.189 | 0.032 | 0.144 | 0.022 |

INL and DNL are in LSB. Five tt samples read 58.51 to 58.95 dBc of SFDR at
21.48 MHz, and their circuit-only spur (the output less its fitted ideal
zero-order hold) lies between -72.93 and -68.25 dBc.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, Icarus Verilog, Magic and the sky130A PDK under
$PDK_ROOT. `signoff run signoff/dac.toml` simulates every bench at the
typical, slow-cold and fast-hot corners and holds each figure to the locked
limits in signoff/dac.limits.toml. signoff/cs_array.toml signs off the drawn
array (DRC, LVS and its tail time constant), and signoff/crossed.toml holds
the static rows at the four worst crossings of the operating ranges. The
blocks and their schematics are listed once, in spice/cells.toml, where
cs_array also has its layout key, so every bench simulates the extracted
array. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make check` | The test command: unit tests of the measurements and the trim script, the generators' checks, then `signoff run` on every configuration in signoff/ |
| `make` | Simulates the whole DAC at the typical corner, bench by bench, and prints the results table |
| `make test` | Only the tests and the generators' checks |
| `make layout` | Draws cs_array in Magic into build/layout and checks its gradient INL and source-rail drop; the sign-off targets run it first |
| `make picture` | Redraws doc/cs_array.png from the GDS |
| `make crossings` | Runs the static benches at the 64 crossings of process, temperature, supplies and reference, and the timing and settle benches at 16 crossings (doc/design_notes.rst, Crossings) |
| `make mismatch` | The mismatch record: 200 fixed-seed linearity samples at tt, 50 at ss_cold and at ff_hot and five sfdr samples at tt, written to doc/mismatch.rst, about two hours with four runs at a time; not part of `make check` |
| `python3 bench/logic.py` | The decoder's Icarus bench around the real-number model, with its reset test (doc/decoder.rst) |
| `flow/run.sh` | The decoder through the stock sky130hd OpenROAD flow in build/flow, its slacks and routing violations; `--write` rewrites bench/decoder_timing.sp |
| `make model-sweep` | The model's SFDR and circuit-only spur for coherent tones of M = 1 to 61 cycles, parameters from a model bench run at tt, written to doc/model.rst and doc/model_sweep.csv |
| `make model-mismatch` | 1000 fixed-seed draws of the model's cell currents with the unit current's sigma from doc/mismatch.rst: INL, DNL and SFDR at 21.48 MHz, written to doc/model.rst |
| `make model-fault` | The model bench at tt on a copy of the project with tests/faults/dummy_load_on_one_gate.patch applied, against the unpatched run, written to doc/model.rst |
| `python3 trim/fstrim.py 0 I0 31 I31` | The production trim: readings in mA at trim codes 0 and 31, the chosen code out |

The real-number model of the cells (model/dac_model.sv) and its bench are
described in doc/model.rst.

Generated files: spice/cs_array.sp (tools/array_plan.py),
bench/stimulus/ (tools/stimulus.py), crossings/ (tools/crossings.py) and
doc/mismatch.rst (tools/mismatch.py, `make mismatch`), doc/model_sweep.csv and
the last three sections of doc/model.rst (tools/model_sweep.py, tools/model_mismatch.py,
tools/model_compare.py), and bench/decoder_timing.sp (flow/run.sh --write), which the
flow bench compares with its own run. `make test` fails
when one of the first three differs from its generator. doc/cs_array.png is made by tools/layout_picture.py
from the GDS (`make picture`).
