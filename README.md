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
| bias_mirror | spice/bias_mirror.sp | Copies iref into the array master with gain (84 + trim)/100 through cascoded nfet legs and a cascoded pfet_01v8_lvt turn-around |
| replica_bias | spice/replica_bias.sp | Diode stacks that set vcasn, vcasout, vclamp_lo and the gate of the native vhi follower, 43 pF of decoupling on vhi |
| cs_array | spice/cs_array.sp | 8 x 8 quarter units and a ring of 36 dummies; written by tools/array_plan.py |
| switch_cell | spice/switch_cell.sp | Switch pair, output cascodes and keep-alive sinks of 1/8 of the cell current, scaled by weight |
| retime_latch | spice/retime_latch.sp | Clocked differential latch, transparent while clk is low |
| limit_driver | spice/limit_driver.sp | Cross-coupled pair on vdd, pull-up from vhi, clamped pull-down to vlo |
| dac_cell, dac_core | spice/dac_cell.sp, spice/dac_core.sp | The levels above, with the clock buffers and estimated wire loads |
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

All figures come from the schematic: transistor level with junction areas
and estimated wire loads, no extracted layout yet. Each comes from a run of
`signoff sim signoff/dac.toml BENCH --corner CORNER`. The linearity rows are
the first ten samples of the mismatch record (below), run with the deck of
commit 3b8ee47, and the rout row comes from the deck of commit 7776231. The
fs_trim and fs_drift rows come from the trim bench of commit 64f69e9. The
present trim bench (commit 9f34887) differs only in how its operating points
start, and it read 3.9944 mA at trim code 16 at tt, 27 C and nominal supplies.
Every other row comes from commit 64f69e9, whose circuits and other decks
are unchanged since. The whole `signoff run` of CI repeats every row.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt and function, wrongly converted codes | 0 | 0 | 0 | 0 |
| fs_trim, full scale after trim, iref 45 to 55 uA | 3.96 to 4.04 mA | 3.9927 to 3.9965 | 3.9861 to 3.9913 | 3.9992 to 4.0031 |
| fs_drift, code held | -2 to +2 % | -0.32 to +0.34 | -0.28 to +0.26 | -0.36 to +0.55 |
| inl, 10 mismatch samples | <= 0.5 LSB | 0.147 | 0.177 | 0.146 |
| dnl, 10 mismatch samples | <= 0.5 LSB | 0.143 | 0.194 | 0.124 |
| sfdr at 21.48 MHz | >= 46 dBc | 58.88 | 58.71 | 58.98 |
| power, typical corner only | <= 40 mW | 22.52 | | |
| settling, both edges | <= 2 ns | 0.544 | 0.545 | 0.553 |
| rout, each output | >= 100 kohm | 16 555 | 28 124 | 5 005 |
| headroom above Vdsat (project row) | >= 100 mV | 121.5 | 121.7 | 120.1 |
| vddio-side mirror headroom (project row) | >= 300 mV | 805 | 421 | 1 177 |
| thin-oxide node, any supply state (project row) | <= 1.98 V | 1.799 | 1.619 | 1.979 |
| vddio current with vdd absent (project row) | <= 0.05 mA | 0.0012 | 0.0007 | 0.0018 |

The quantization limit of the SFDR tone is 58.9 dBc, so at every corner the
spectrum is set by the 128-point code sequence rather than by the circuit.
The thin-oxide figure at ff_hot is the 1.98 V core supply itself. Rows not
built yet are listed in signoff/pending.

## Mismatch record

`make mismatch` simulates fixed-seed mismatch samples of the linearity bench
(200 at tt and 50 at each extreme corner) and five sfdr samples at tt, four
runs at a time, and tools/mismatch.py writes their worst figures and spread
to doc/mismatch.rst. The record there comes from the linearity deck of
commit 3b8ee47 and the sfdr deck of commit 05fb8c8 (schematic).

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
machines, together with ngspice, Icarus Verilog and the sky130A PDK under
$PDK_ROOT. `signoff run signoff/dac.toml` simulates every bench at the
typical, slow-cold and fast-hot corners and holds each figure to the locked
limits in signoff/dac.limits.toml. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make check` | The test command: unit tests of the measurements and the trim script, the generators' checks, then `signoff run` on every configuration in signoff/ |
| `make` | Simulates the whole DAC at the typical corner, bench by bench, and prints the results table |
| `make test` | Only the tests and the generators' checks |
| `make mismatch` | The mismatch record (above), about two hours with four runs at a time; not part of `make check` |
| `python3 trim/fstrim.py 0 I0 31 I31` | The production trim: readings in mA at trim codes 0 and 31, the chosen code out |

Generated files: spice/cs_array.sp (tools/array_plan.py) and
bench/stimulus/ (tools/stimulus.py). `make test` fails when either differs
from its generator.
