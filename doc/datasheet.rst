eldon-steer datasheet
=====================

8-bit 250 MS/s current-steering transmit DAC, SKY130 hard macro

Description
-----------

eldon-steer is an 8-bit current-steering DAC that drives the equalising
transmitter of a short-reach optical link at 250 MS/s. It converts an
offset-binary code into a differential current of 4.00 mA full scale, which
the two outputs sink from 50 ohm terminations to the 3.3 V termination
supply. The full-scale current is trimmed in production by a 5-bit code.

The converter is segmented 4/4. A registered decoder turns the upper four
code bits into fifteen thermometer lines of 16 LSB each and passes the lower
four bits to binary cells of 8, 4, 2 and 1 LSB. Every cell retimes its line
in a clocked latch, so all nineteen cells switch on one clock edge, and
steers its current through a low-swing nfet_01v8 switch pair. Thick-oxide
nfet_g5v0d10v5 cascodes isolate the switches from the outputs and hold the
switch drains near 1.1 V. The current sources and their cascodes form a
common-centroid array with a dummy ring (doc/layout.rst). A trimmed bias
mirror copies the 50 uA reference into the array, and a diode-stacked
replica sets every cascode gate and the two levels of the switch drivers.
No block is self-biased and no block contains a feedback amplifier.

::

   code[7:0] -> dac_decoder (clk rising) -> t1..t15, b3..b0 -> 19 x dac_cell -> outp, outn
                                                               | retime_latch (open while clk is low)
   clk ------> clock buffer ------------------------------->   | limit_driver (vhi rail, clamp at vlo)
                                                               | switch_cell (switch pair, hv cascodes)
   iref, trim[4:0] -> bias_mirror -vbn-> cs_array (15 x 16 LSB, 8, 4, 2, 1 LSB, dummy ring)
                          `-> replica_bias -> vcasn, vcasout, vhi, vclamp_lo

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 18 60

   * - Pin
     - Type
     - Level
     - Function
   * - code[7:0]
     - input
     - CMOS, vdd
     - Sample code, offset binary, sampled at the rising edge of clk
   * - clk
     - input
     - CMOS, vdd
     - 250 MHz conversion clock, to the decoder and to the cells' latches
   * - rst_n
     - input
     - CMOS, vdd
     - Asynchronous reset of the decoder, active low, to code 128
   * - trim[4:0]
     - input
     - CMOS, vdd
     - Full-scale trim code, static, 16 untrimmed
   * - iref
     - input
     - about 0.8 V
     - Reference current of 50 uA, sunk by the macro
   * - outp, outn
     - output
     - vddio - 0.2 V to vddio
     - Current outputs, code 255 steering the full scale into outp
   * - vdd
     - supply
     - 1.8 V
     - Core supply of the decoder, clock buffer, latches, drivers and bias
   * - vddio
     - supply
     - 3.3 V
     - Termination supply and output cascode bias
   * - vss
     - ground
     - 0 V
     - Ground of both supplies

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Core supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Termination supply vddio
     - 2.97
     - 3.30
     - 3.63
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference current iref
     - 45
     - 50
     - 55
     - uA
   * - Clock frequency
     -
     - 250
     - 250
     - MHz
   * - Termination to vddio, each output
     -
     - 50
     -
     - ohm
   * - Load capacitance to vss, each output
     -
     - 2
     -
     - pF

The macro has been verified only within these conditions, and no absolute
maximum ratings have been characterised beyond them. The thin-oxide devices
see 1.977 V at vdd = 1.98 V (ff_hot), so vdd must never exceed 1.98 V. The
supplies may come up in either order. With vdd absent and the reference
present, vddio draws at most 0.0025 mA. These figures are the thin_oxide
and dead_vdd_current rows of [C] below.

Electrical characteristics
--------------------------

Every figure below that is not marked design is a simulation in ngspice. The
blocks are simulated from their schematics with junction areas, and cs_array
from its extracted layout (capacitance only). Min and max are taken over the
corners tt (27 C, nominal supplies), ss_cold (-20 C, supplies -10 %) and
ff_hot (85 C, supplies +10 %), and typ is the tt figure. The source column
names the run.

* [C] ``bash .ci/run`` (``make check``, that is ``signoff run`` on every
  configuration) on a clean clone of commit 6a6f1c3, with the decoder
  routed under the line window of doc/decoder.rst.
* [D] ``make datasheet`` at commit 09f870b, tt only.
* [M] the mismatch record of doc/mismatch.rst: 100 linearity samples at tt
  and 20 at each extreme corner (commit a6cdec0), 3 sfdr samples at tt
  (commit 22b8d87).
* [R] the real-number model (doc/model.rst), with the parameters of its
  bench in [C].

.. list-table::
   :header-rows: 1
   :widths: 30 26 9 9 9 8 9

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     -
     - 8
     -
     - bit
     -
   * - Full-scale differential current after trim
     - 27 C, nominal supplies, iref 45 to 55 uA
     - 3.983
     - 4.006
     - 4.018
     - mA
     - [C], typ [D]
   * - Full-scale drift, trim code held
     - supplies and temperature over their ranges
     - -0.59
     -
     - +0.64
     - %
     - [C]
   * - Trim step
     - trim codes 0 to 31
     -
     - 1
     -
     - %
     - design
   * - INL, before trim
     - 10 mismatch samples at each corner
     -
     - 0.180
     - 0.208
     - LSB
     - [C]
   * - DNL, before trim
     - 10 mismatch samples at each corner
     -
     - 0.110
     - 0.157
     - LSB
     - [C]
   * - INL, before trim
     - 100 samples at tt, 20 at each extreme corner
     -
     - 0.108
     - 0.208
     - LSB
     - [M]
   * - DNL, before trim
     - 100 samples at tt, 20 at each extreme corner
     -
     - 0.083
     - 0.162
     - LSB
     - [M]
   * - INL, before trim
     - 1000 draws of the model, unit sigma 0.774 %
     -
     - 0.107
     - 0.293
     - LSB
     - [R]
   * - SFDR
     - 21.48 MHz, full-scale 128-point tone
     - 58.69
     - 58.81
     - 58.92
     - dBc
     - [C]
   * - Circuit-only spur (output less its fitted ideal zero-order hold)
     - 21.48 MHz
     -
     - -78.11
     - -76.75
     - dBc
     - [C]
   * - SFDR
     - 95.70 MHz, full-scale 128-point tone
     -
     - 56.67
     -
     - dBc
     - [D]
   * - Circuit-only spur
     - 95.70 MHz
     -
     - -73.93
     -
     - dBc
     - [D]
   * - Settling time to 0.5 LSB after the 50 % crossing
     - full-scale step, both edges
     -
     - 0.546
     - 0.552
     - ns
     - [C]
   * - Glitch impulse, full-scale step
     -
     -
     - 34.1
     - 35.2
     - pV s
     - [C]
   * - Glitch impulse, 127/128 carry
     -
     -
     - 0.58
     - 0.72
     - pV s
     - [C]
   * - Output resistance at DC, each output
     - all cells steered to the output
     - 5 026
     - 16 272
     -
     - kohm
     - [C]
   * - Output noise density, differential (estimate)
     - code 255, 100 MHz
     -
     - 2.29
     -
     - nV/sqrt(Hz)
     - [D]
   * - Output noise, differential (estimate)
     - code 255, 1.25 kHz to 125 MHz
     -
     - 69.9
     -
     - uV rms
     - [D]
   * - Power, both supplies, terminations included
     - 21.48 MHz tone at 250 MS/s
     -
     - 26.52
     -
     - mW
     - [C]

The typical full-scale current is that of the code the trim script chooses
for a reference of 50 uA. The quantization limits of the two tones are 58.9 dBc (21.48 MHz) and
56.7 dBc (95.70 MHz), so at both tones the SFDR is set by the code
sequence rather than by the circuit. The circuit-only spur of every corner
at 21.48 MHz is the third harmonic (bin 33), and at 95.70 MHz (tt) it lies
in bin 47. Typ in the [M] rows is the mean of the tt samples, and the
model's draws take the unit current sigma that the [M] samples show.

Typical performance curves
--------------------------

Each curve is drawn by tools/datasheet_plots.py from the runs of
``make datasheet`` at the typical corner, and each plot names its bench and
commit. The PNG files are generated and committed with their script.

Output spectrum
   The 21.48 MHz full-scale tone (sfdr bench), the differential output over
   128 clock periods resampled at 32 points a period. Bins 1 to 64 cover
   the first Nyquist zone. The tone and the largest spur are marked.
   The largest spur, -58.81 dBc in bin 41 (80.08 MHz), belongs to the
   quantized code sequence. With the ideal zero-order hold of the codes
   fitted and removed, the largest spur of the circuit is -77.94 dBc in
   bin 33.

.. image:: datasheet_spectrum.png

Static linearity
   INL and DNL against code (linearity bench), for the nominal circuit and
   for mismatch sample 1 of the fixed seeds. The nominal circuit reads
   0.002 LSB of INL and 0.003 LSB of DNL, and the mismatch sample
   0.063 LSB and 0.087 LSB.

.. image:: datasheet_linearity.png

Full-scale step
   Both full-scale steps of the settle bench against time from the 50 %
   crossing, as the output in LSB and as the error from the final value,
   with the 0.5 LSB band and the 2 ns limit. Both edges settle in
   0.546 ns.

.. image:: datasheet_step.png

Trim transfer
   The full-scale current at every trim code at 27 C and nominal supplies,
   for the reference at 45, 50 and 55 uA (trim_sweep bench). The band is
   the 4.00 mA +-1 % that the trimmed part must meet. From the readings
   at codes 0 and 31 the trim script chooses codes 27, 16 and 7, which
   give 3.9919, 4.0058 and 4.0176 mA. No code departs from the line
   through codes 0 and 31 by more than 0.034 step, and one step is
   0.99 % of the current at code 16.

.. image:: datasheet_trim.png

Output noise
   The differential output noise density at codes 255 and 128 (noise
   bench), an estimate from .noise as described under Output noise below.

.. image:: datasheet_noise.png

SFDR against output frequency
   SFDR of full-scale 128-point tones from the real-number model across
   the first Nyquist zone, with the circuit-only spur of each tone below
   the tone. The transistor points at 21.48 MHz (sfdr bench) and 95.70 MHz
   (sfdr49 bench) show where the model stands against the circuit. The
   dotted line is the 46 dBc limit at 21.48 MHz and the short bar the
   55 dBc stretch row at 95.70 MHz.

.. image:: datasheet_sfdr_frequency.png

Array layout
   The drawn current-source array (doc/layout.rst).

.. image:: cs_array.png
   :width: 240

Digital interface
-----------------

The code is sampled by the decoder at the rising edge of clk. Its
registered lines change while the cell latches are shut, no earlier than
0.370 ns after that edge, and are valid at least 550 ps before the latches
open. Every cell latch is transparent while clk is low, so all nineteen
cells change after the falling edge of clk, and decoder glitches never
reach a switch. clk must be high for at least 2.0 ns in every period,
because the latest line is timed against the falling edge. A code sampled at rising
edge k reaches the output half a clock period later, plus the clock
insertion delay and the latch and driver delay.

::

   clk       ____/~~~~~~~~~\_________/~~~~~~~~~\_________
   code      ==X==== n ===X===== n+1 =====X================
   lines     =======X======== n =========X======== n+1 ====
   latches   open|  shut   |  open   |  shut   |  open
   outputs   ================X======= n =========X=== n+1 =

The lines change a clock-to-output delay after the rising edge, and the
outputs 0.45 to 0.85 ns after the falling edge at the clk pin.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 8 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Clock period
     -
     - 4.0
     -
     - ns
     - design
   * - Clock high time
     - 2.0
     -
     -
     - ns
     - design
   * - Clock pin to the latches (insertion delay)
     - 177
     - 207
     - 287
     - ps
     - [C]
   * - Latch opening to switch-gate crossing
     - 273
     - 362
     - 559
     - ps
     - [C]
   * - Latency, sampling edge to output switching
     - 2.45
     - 2.57
     - 2.85
     - ns
     - [C], sum
   * - Skew between switch-gate crossings at one edge
     -
     - 1.29
     - 2.15
     - ps
     - [C]
   * - Decoder line at 50 % to latch opening (ss_cold)
     - 680
     -
     -
     - ps
     - [C]

The latency is half the 4 ns period plus the two delays above it, taken
at the same corner, for a clock high time of 2.0 ns. After rst_n is asserted the decoder holds
code 128 (mid-scale) until the first rising edge after its release.

Output network
--------------

Each output is terminated through 50 ohm to vddio and loaded with 2 pF to
vss, and every figure above was simulated with exactly that network. The
differential output v(outp) - v(outn) runs from +0.2 V at code 0 to -0.2 V
at code 255. Besides the steered current, each output cascode carries a
keep-alive current of 1/8 of its cell current, so each output sinks a
constant 0.5 mA more and sits 25 mV below vddio even when it carries no
signal current. The keep-alive adds no differential current.

The output cascodes and the array are sized for outputs between
vddio - 0.2 V and vddio. A termination of another value, or a load that
moves the outputs out of that range, takes headroom from the output
cascodes and is not covered by the figures above.

Full-scale trim
---------------

Trim code c sets the full-scale current to (84 + c)/100 of its value at
code 16, so one step is 1 % and the range is -16 % to +15 %. The tester
measures the full-scale current at trim codes 0 and 31, and
``trim/fstrim.py`` chooses the code nearest 4.00 mA. The procedure, the
readings that the script refuses and the acceptance test are in
doc/trim_procedure.rst. After trim the full-scale current is within 1 % at
every process corner for a reference of 45 to 55 uA, and it drifts by less
than 0.7 % across supply and temperature with the code held [C].

Output noise
------------

The output noise is an estimate. ngspice has no periodic noise analysis
and its devices make no noise in a transient, so the noise of the clocked
circuit is taken from a small-signal .noise analysis at a static code. The
noise bench (bench/noise.sp) holds the clock low, which makes every latch
transparent, sets code 255 and then code 128 on the cell lines, and sweeps
from 1.25 kHz to 125 MHz at the differential output, with the terminations
and the pad load in place. tools/noise.py integrates the density over the
sweep. It also reads ngspice's own total of the device contributions and
fails if the two differ by more than 2 %, because the kit gives a fully-on
nfet_g5v0d10v5 negative thermal noise, which would lower the summed density
but not the total of the parts. In this run they agree at both codes.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Figure at tt [D]
     - Code 255
     - Code 128
     - Unit
   * - Density at 100 MHz, differential voltage
     - 2.29
     - 2.26
     - nV/sqrt(Hz)
   * - Density at 100 MHz, as differential current into 50 ohm
     - 45.9
     - 45.2
     - pA/sqrt(Hz)
   * - Density at 1.25 kHz, differential voltage
     - 264
     - 30
     - nV/sqrt(Hz)
   * - Integrated from 1.25 kHz to 125 MHz
     - 69.9
     - 25.8
     - uV rms
   * - SNR implied for a full-scale sine (141 mV rms)
     - 66.1
     - 74.8
     - dB

Near 100 MHz the density is nearly flat and the same at both codes. The
two terminations give 0.91 nV/sqrt(Hz) each, about a third of the noise
power there. Below a few MHz the noise of the bias mirror dominates at code 255.
Its master source, reference, master feed and fixed leg carry 83 % of the
integrated power there. This noise is common to every cell, so it reaches
the differential output in proportion to the code's distance from
mid-scale and cancels to first order at code 128. A full-scale sine
therefore lies between the two columns, and code 255 bounds it. Clock
jitter, the noise of the switching transients and the quantization noise
of the 8-bit code (49.9 dB for a full-scale sine) are not included.

Power
-----

The macro takes 26.52 mW from both supplies at 250 MS/s with the 21.48 MHz
full-scale tone at tt, the terminations included [C].

Real-number model
-----------------

model/dac_model.sv is the macro's behavioural view for system simulation in
SystemVerilog (Icarus Verilog with ``-g2012``). It has the decoder's side of
the macro as ports (clk, therm[14:0], bin[3:0]) and drives outp and outn as
real voltages into the output network above. Each of the nineteen cells
adds its own current after its own delay from the falling clock edge, with
its settling and the output admittance of the cells, and the parameters
come from block simulations at one corner (doc/model.rst). Without a
parameter file it models ideal cells. Its agreement with the transistors
is part of every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 8 10

   * - Figure at 21.48 MHz
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
   * - SFDR, model less transistors (limit 3 dB)
     - 0.03
     - 0.02
     - 0.04
     - dB
     - [C]
   * - Circuit-only spur, transistors
     - -78.11
     - -76.92
     - -76.75
     - dBc
     - [C]
   * - Circuit-only spur, model
     - -76.96
     - -77.19
     - -77.16
     - dBc
     - [C]
   * - Circuit-only spur, model with ideal cells
     - -116.08
     - -116.08
     - -116.08
     - dBc
     - [C]
   * - SFDR at 95.70 MHz, model (stretch row, 55 dBc)
     - 56.67
     - 56.59
     - 56.74
     - dBc
     - [C]

Both circuit-only spurs lie in bin 33 at every corner. They come from the
binary cells reaching the output ahead of the thermometer cells, which the
model takes from the area of each cell's current step.

Decoder implementation
----------------------

The decoder (rtl/dac_decoder.sv) is placed and routed by the stock
OpenROAD flow on sky130_fd_sc_hd (flow/run.sh), with 19 reset flops, one
clock buffer level and buf_2 output cells. Its SDC bounds every line
between 0.370 ns after the rising clock edge and 0.300 ns before the
falling edge at a clock high time of 2.0 ns (doc/decoder.rst). In [C] the
routed decoder shows 0.012 ns of setup slack at ss_n40C_1v60 and 0.048 ns
of hold slack at ff_n40C_1v95, both with a 5 % derate, and no routing
violation. Its Icarus bench around the model passes every code, both
carries in both directions and a reset in the middle of a sequence with no
failure, and no output is unknown after reset.
