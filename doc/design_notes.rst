Design notes
============

Each design failure met so far, with its cause and the fix. Figures come
from schematic simulations at the corner named.

Cell
----

Switch gate level
   With vhi at 1.38 V the switch common node sat at 0.53 V (tt) and
   0.45 V (ss_cold) during switching. The 20 x 0.15 um switch needs
   Vgs = 0.86 V (tt) and 0.93 V (ss_cold) at 251 uA, because the short
   channel and the body effect at 0.6 V of source bias raise its
   threshold. vhi now comes from a replica of the switch at the same
   density and sits at 1.47 V (tt). At ss_cold it was 1.489 V, above the
   1.47 V budget, until the replica was retuned (vhi above 1.47 V at
   ss_cold, below).

Off-side switch drain
   With vcasout at 2.4 V the off-side drain rose to 1.33 to 1.38 V, because
   the output cascode carries only the keep-alive current there and its Vgs
   falls to 1.05 V. vcasout was lowered to 2.26 V (tt), which centres the on
   and off drains around 1.1 V (1.03 and 1.20 V at tt).

Switch gate creeping below vlo
   The pfet clamp turns off in subthreshold, so after a fall the gate kept
   drifting from 0.90 to 0.76 V over 3 ns and every edge started from a
   data-dependent level. A 0.42 x 0.5 um lvt bleed from vhi, with its gate
   at vclamp_lo, now holds the gate within 1 mV of vlo after 1 ns.

Low crossing
   The gate crossing sat at 1.32 V and the common node dipped 55 mV. The
   pull-down was narrowed from 2 to 0.6 um, which lifted the crossing to
   1.36 V and cut the dip to 33 mV for 17 ps of extra delay.

Binary cells late
   A dummy gate load of the whole missing switch width made the 1 LSB cell
   7.6 ps late, because a dummy gate held at vss is always inverted and
   carries more charge than a switching gate. The dummy is now 0.8 of the
   width missing to the 16 LSB switch plus 0.42 um in every cell, and the
   skew is below 0.5 ps.

The figures below come from the timing bench (bench/timing.sp), schematic,
at the corner named. "First cut" is the circuit of commit 6865de4 run with
the same deck.

vhi droop at a full-scale step
   In the first cut vhi dipped 11.7 to 14.0 mV at a full-scale step and 1.2
   to 2.2 mV was left at the next latch opening. The step drew about 0.55
   pC (tt), and the 800 um follower at 1.2 mA has about 23 mS (tt), so its
   43 pF recovered with a time constant near 2 ns. Of the 37 fC a rising
   gate drew from vhi (tt), 15 fC went on through the 8 um clamp, which
   charged its own drain up to vhi and conducted to vss while the pull-down
   was still on. The clamps are 4 um wide now, vhi has 60 pF, and the
   follower is 1600 um at 2.4 mA, which raises the power at tt from 22.5 to
   26.1 mW (sfdr bench). The droop is 6.3 to 7.9 mV and 0.36 to 0.79 mV is
   left at the next opening. Half a period after the step, at the clock
   rise, 2.1 to 3.0 mV is still there. A larger capacitor alone lowers the
   droop but slows the recovery, because the residual grows with C until C
   reaches the follower's gm times the time to the next opening (about 140
   pF at ff_hot). A 1.8 mA follower left 1.28 mV at ff_hot.

vhi above 1.47 V at ss_cold
   vhi was 1.481 V at ss_cold in the timing bench. The common-node
   replica's native diode is now 46 um wide (16 um before) and its triode
   2.6 um long (1.7 um), which shifts the replica's drop from the diode,
   whose drop grows at the slow corner, to the triode, whose drop grows at
   the fast corner. In the timing bench vhi is now 1.465 V (tt), 1.468 V
   (ss_cold) and 1.479 V (ff_hot).

vclamp_lo spike
   vclamp_lo rose 32 to 43 mV at a full-scale step. The clamps' gate
   capacitance couples the fast rising gate into vclamp_lo, and the
   trailing falling gate takes most of that charge back, so the spike was
   a transient of little net charge on 2 pF. With the clamps halved and
   14 pF the spike is 3.5 to 5.0 mV and about 0.01 mV is left at the next
   opening. The replica's four clamps are halved with the driver's, so
   vclamp_lo falls by about 40 mV and vlo stays within 10 mV of its old
   level (0.945 V at ss_cold).

Wrong-way kick
   A gate that is about to fall first rose 67 mV above vhi (tt), and the
   output moved 9.1 to 10.1 LSB the wrong way before a full-scale step.
   The pull-up's gate-drain capacitance couples the part of the drive edge
   that comes after the pull-up has turned off into a gate that nothing
   holds, because the narrow pull-down starts late. Narrowing the pull-up
   from 6 to 4 um cut the kick to 43 mV (tt) but raised the skew to 7.8 ps.
   Each gate now carries a 3 um pfet with source and drain on the gate and
   its gate on the opposite drive node, which couples the opposite edge at
   the same time. The output moves 0.85 LSB (tt), 2.3 LSB (ss_cold) and
   0 LSB (ff_hot) the wrong way. In probe runs at tt with 1, 1.5 and 2 um
   pfets it moved 5.4, 4.1 and 2.9 LSB.

Turn-on before turn-off
   The switch-gate crossings of the cells switching at one edge spread
   3.7 ps (ff_hot) to 7.4 ps (ss_cold), cells turning on crossing first.
   The latch's writep gate was the line itself, driven by the decoder's
   buffer, while writen's gate came from a minimum inverter, so the two
   write devices were driven from unequal impedances when the tail turned
   on. Both write gates now come from equal inverters of twice the old
   width (db from d, a true copy from db) with equal loads, and the spread
   is 0.11 ps (tt), 1.99 ps (ss_cold) and 0.17 ps (ff_hot).

Narrow switches
   With the 16 LSB current density at every weight, the common node of the
   1 LSB cell sat at 0.519 V at ss_cold (2 LSB 0.538 V, 4 LSB 0.552 V,
   16 LSB 0.558 V with vhi at 1.482 V), because the narrow-width effect
   raises the threshold of a 1.25 um switch. With vhi under 1.47 V even
   the 20 um switch would fall to 0.549 V. The switches are now 23, 11.6,
   6, 3.6 and 2.2 um wide for 16, 8, 4, 2 and 1 LSB, chosen from DC runs
   of one switch at ss_cold, and the common nodes of all weights sit at
   0.554 to 0.557 V at ss_cold with vhi at 1.468 V (a static deck of the
   whole DAC at code 255).

Bias
----

Turn-around headroom
   pfet_01v8 has a threshold near 1.0 V, which left the turn-around node at
   0.3 V at ss_cold. The turn-around uses pfet_01v8_lvt.

Trim unit headroom
   An lvt self-cascode left the trim units at 0.21 to 0.27 V. Native
   nfet_05v0_nvt cascodes give 0.36 to 0.38 V at every corner.

Trim switches
   Switches above the leg cascodes had 0.86 V of gate drive against a
   0.85 V threshold and dropped 165 mV. They sit below the cascodes now and
   drop 5 mV.

Input cascode at ff_hot
   The wide-swing input cascode collapsed at ff_hot and the full scale rose
   4.3 %. L = 1 um units, wider cascodes and a two-triode bias leave
   +0.55 %. The input cascode still has only 1 mV of margin at ff_hot.

Common-node replica
   A triode-only replica gave 0.51 V (ss) and 0.75 V (ff). A native diode
   over a triode gives 0.56 and 0.65 V.

Stacks with vdd absent
   The vdd-gated triodes left the replica stacks floating when vdd was
   absent (vcasout 0.93 V, vhi 0.46 V). Minimum-size bleeds bring them to
   0.44 and 0.26 V (powerup bench, tt).

Cascode bias and the core supply
   The lower triode of the vcasn stack had its gate on vdd, so vcasn
   followed the core supply. Across 1.62 to 1.98 V the array drains moved
   40 to 70 mV, and at the slow, hot, low-supply crossing the array
   cascode kept -4.6 mV above Vdsat (headroom bench on
   crossings/static.toml, commit 8c839ba). The triode's gate is on vcasn
   now, and nothing in the stack sees vdd. What is left is a temperature
   split: the stack's triodes raise the array drains by 20 to 35 mV from
   cold to hot, more than the quarter's Vdsat rises, while the switch
   common node falls. Attempts that did not help, each run on the worst
   crossings: a high-resistance poly resistor for part of the drop (its
   spread against the transistors moved the array drains 90 mV between
   the slow and fast crossings), a wider diode at the top of the stack
   (more triode drop, so a steeper rise with temperature), and a triode
   gated by vbn, which tracks the quarter's Vdsat but saturates near its
   own Vdsat and gave the same split.

Turn-around input cascode
   The turn-around input was a cascoded diode. Its cascode keeps Vgs - Vds
   of the input device across itself, which needs a threshold above the
   cascode's Vdsat plus both margins; the lvt pfet has 0.27 V at ff_hot,
   so the cascode sat 4 mV into triode there and 97 mV at the fast-nfet,
   slow-pfet, hot, low-supply crossing with the reference at 55 uA. The
   input is a plain diode now. Every turn-around unit is 240 x 4 um, so
   the 0.2 to 0.4 V between the diode's Vsd and the cascoded outputs' Vsd
   costs only 2 %, which the outputs take back by being 2 % wider. The
   untrimmed full scale is 4.006, 3.980 and 4.038 mA at tt, ss_cold and
   ff_hot (extracted array, commit 21a6e7e).

Full-scale drift with the long turn-around
   With the turn-around input as a plain diode, the full scale drifts
   -0.59 to +0.60 % over temperature and supplies at ss_cold (trim bench,
   commit 0629ba9), against -0.28 to +0.26 % with the cascoded input. The
   row allows 2 %, and the plan gave the mirror 0.5 % of it.

Native leg cascodes
   With the long turn-around units the turn node sits lower at the slow
   nfet, cold, low-supply crossings, and the native leg cascodes kept
   53 mV above Vdsat with the reference at 55 uA. They and the reference
   cascode are 1.5 times wider, and the 84-unit cascode is two halves,
   because the kit's native device has no model above 100 um.

vhi recovery
   A 96 um follower took 10.7 ns to recover within 1 mV from 0.2 pC. At
   800 um it takes 2.9 ns.

Duplicate instance
   bias_mirror held two instances named Xmastercas, the pfet feeding the
   master diode and the master's nfet cascode. ngspice accepted both without
   a message. The feed devices are Xmasterfeed and Xmasterfeedcas.

Array
-----

Narrow-width loss
   At L = 2.2 um a 4.5 um device carries 5.6 % (tt) to 8 % (ss_cold) less
   current per width than the 18 um quarter, and a 9 um device 0.5 % less.
   The 1 LSB and 2 LSB sources are 4.74 and 9.05 um wide, which leaves
   0.02 LSB at ss_cold.

Benches
-------

Decoder port order
   d_cosim maps its input vector onto the module's ports in declaration
   order, so a module declaring clk before rst_n ran with the two swapped.
   dac_decoder declares rst_n, clk and code in that order, as the benches'
   vector is written.

Top thermometer line in the linearity sweep
   The linearity deck decoded the code with a ternary B-source expression,
   which never raised line t15, and every sample showed 16 LSB of INL. The
   lines are decoded with the unit step u() now.

Decoder line delay
   d_cosim adds its own output delay of 1 ns when none is given, so the
   lines changed tclkq + 1 ns after the clock, 1.54 ns at tt. The
   d_cosim delay now carries tclkq, the input bridges sample with 1 ps,
   and line t1 crosses 0.535 ns after the clock at tt (probe run of the
   decoder front, commit 8c839ba).

Reset from time zero
   With rst_n low from the start of a run, the co-simulated decoder sees
   no falling edge, so its asynchronous reset never acts and the lines
   stay at 0 V until a code changes them (probe runs at tt and ff_hot).
   Every bench lowers rst_n after 0.3 ns, and the function bench holds it
   over the first two rising edges and checks code 128 in those periods.
   The bridge now shows an unknown line at mid-rail, where the cells
   cannot mistake it for a code. The run of the design review was not
   repeated, so its ff_hot case is not confirmed to be this one.

Clock overshoot and insertion
   The two-stage clock tree took 384 to 433 ps from the clk pin to the
   latches at ss_cold, and the clkbuf_16's gate-drain feedthrough lifted
   the latch clock 45 mV above vdd at ff_hot. One clkbuf_16 and a 1 kohm
   poly resistor in series take 262 and 288 ps (rising, falling) at
   ss_cold and leave 15 mV of overshoot at ff_hot (probe deck of the tree
   into nineteen latch clock inputs and 50 fF). The overshoot of a
   switching CMOS node is not removed this way, and the kit's buf_2 lines
   of the decoder show 33 mV at ff_hot too.

Transient run time
   ngspice cuts trtol to 1 for XSPICE devices, so the function bench took
   8 minutes at tt. The transient benches set xtrtol=7 and KLU, and the trim
   legs are single devices with one finger for each unit. The sfdr bench
   still takes 8 to 11 CPU minutes against the 6 minutes planned.

Linearity run time
   Every point of the 256-code DC sweep falls back to gmin stepping. The
   cause was narrowed down with ngspice runs of parts of the macro, at tt
   for the first two findings:

   - Once one point of a DC sweep has needed gmin stepping, the following
     points need it too, even where nothing changes: bias_mirror alone
     cost 78 iterations a point, all of them gmin steps. With .nodeset
     lines at its operating point the same sweep took 36 iterations for
     six points, and the whole DAC swept points without a code change at
     about 7 iterations a point.
   - A code change flips a latch and a driver. One cell with the bias
     mirror, the replica and the array flips in about 30 Newton
     iterations; with all 19 cells present the same single flip of the
     1 LSB cell did not converge in 2000, and neither did an operating
     point started from .nodeset lines at the previous code. So every
     code of the sweep needs gmin stepping, and the design is unchanged.
   - ngspice's dynamic gmin stepping compares the iterations of each step
     with itl2. The deck had itl2=10, so the steps shrank towards nothing
     and often failed over to true gmin stepping: an ff_hot mismatch sample
     took 25 s a point, and a run of the ff_hot samples of commit a83abf1
     had done 48 to 149 of the 256 points after 20 minutes, eight runs in
     parallel. Twelve codes of three mismatch samples and the typical
     corner, all with the same outputs to ten digits, took these numbers
     of iterations:

     ==================  =====  ============  =============  =============
     Setting             tt     ff_hot s. 3   ss_cold s. 4   ss_cold s. 3
     ==================  =====  ============  =============  =============
     itl2=100            2883   2311          6008           14493
     itl2=100, factor 3  2537   1587          3480           3515
     itl2=100, factor 2  2897   2037          2280           2314
     ==================  =====  ============  =============  =============

     (With itl2=10, sixteen codes of ff_hot sample 3 took 32616 iterations
     against 3083 with itl2=100.) The deck now sets itl2=100,
     gminfactor=2 and noopiter. Over whole sweeps some samples still fall
     over to true gmin stepping: six of the ten at ss_cold, at 4
     to 88 of their 256 points, and one at tt, at 88 points. The ten
     ss_cold samples took 127 CPU minutes against 160 with the default
     factor of 10. With the present deck a sample costs 250 (ff_hot), 413
     (tt) and 763 (ss_cold) CPU seconds on average, against the 60 s
     planned, and the ten samples of a corner took 12 to 24 minutes with
     four to eight runs in parallel.

CI run of commit a83abf1
   The clean-clone CI of a83abf1 ended SIGNOFF FAIL after 6879 s. The
   printed tail of its report held only the pending rows, so the item that
   failed outside them was not seen. A row's run that passes its time-out
   fails, the default time-out is 30 minutes, and at that commit ff_hot
   and ss_cold linearity samples took 25 minutes and more, so those runs
   are the likely failure; this was not confirmed. The linearity bench
   now has a time-out of 45 minutes and the sfdr bench one of 40 (it had
   20). Since then the longest linearity run took 17 minutes in the CI
   run of commit 894bb32 and about 20 in the bench runs of the README
   (above), and the longest sfdr run 6 minutes in that CI run.

False operating point in the linearity sweep
   With gminfactor=100 and bypass=1 added to the linearity deck, the first
   point of a slow-cold mismatch sample left dynamic gmin stepping for true
   gmin stepping, which ended on a solution with iref at 0.37 V and the
   array off, and the sample read 4745 LSB of INL. Either option alone gave
   the right first points, but neither has been run over a whole sample at
   every corner. The deck now sets gminfactor=2 and no bypass (above), and
   the thirty samples run with it at the three corners read at most
   0.178 LSB of INL.

Layout
------

Figures in this section come from the extracted cs_array (capacitance only)
at the typical corner unless a corner is named.

Devices drawn at the origin
   The first script called the kit's nfet generator at each slot, but the
   generator resets the box to the origin, so every device was painted on
   top of the first and Magic extracted a single transistor with several
   lengths. Each device variant is now drawn once in a cell of its own,
   placed with getcell at its slot and flattened into cs_array.

Split slot poly gap
   The poly that joins the gates of the 1 LSB stack and its dummy was
   painted 0.3 um below the gap between them. DRC found poly.2 spacing
   errors and LVS found one vbn gate and two vcasn gates on floating
   poly. The fill now covers the gap itself.

Tail capacitance
   With 1 um met4 buses over the whole array height, tail tracks 1.2 um
   apart and two vss straps in every row, a 16 LSB tail carried 127 to
   139 fF against 63 fF of junctions in the schematic. Buses of 0.5 um that
   span only the cell's own quarters, 0.5 um straps on tracks 1.75 um
   apart and one vss strap per row bring it to 93 to 108 fF. About 22 fF
   of that sits in the drain strips, contacts and via stacks of the four
   quarters, so the plan's 24 fF of wire per tail cannot be held with
   this slot. The tail time constant is 31 ps at worst (ff_hot) against
   its 150 ps budget, and settling moved from 0.544 to 0.561 ns at tt and
   from 0.553 to 0.569 ns at ff_hot.

Ports at the origin
   The bias and supply labels landed at the bottom of the ties and spines
   instead of the top, because the device loop reused the name of the
   array's top edge for a gate-contact flag. LVS still matched, since the
   labels sat on the right metal. The loop variables were renamed.

Crossings
---------

The crossings of the operating ranges are simulated by crossings/static.toml
and crossings/dynamic.toml, which tools/crossings.py writes (``make
crossings``). The static configuration runs the headroom, rout and powerup
benches at every combination of process (ss, sf, fs, ff), temperature (-20
and 85 C), vdd (1.62 and 1.98 V), vddio (2.97 and 3.63 V) and reference (45
and 55 uA), with the passives at the end opposite the process, 64
crossings and tt. The headroom bench sets the trim code that a part takes
at its reference. The dynamic configuration runs the timing and settle
benches with both supplies low or both high, 16 crossings and tt, the
reference at 50 uA because the trim corrects it. The trim bench was not run
at the sf and fs crossings. The worst figure of each bench, schematic with
the extracted cs_array:

====================== ============ ================= ===============================
Figure                 Limit        Worst             Crossing
====================== ============ ================= ===============================
array and cell margin  >= 100 mV    101.5 mV          sf, cold, vdd 1.62, vddio 2.97, 45 uA
array cascode margin   >= 100 mV    104.1 mV          sf, hot, vdd 1.62, vddio 2.97, 45 uA
bias mirror margin     >= 100 mV    105.2 mV          sf, cold, vdd 1.62, vddio 2.97, 45 uA
vddio mirror margin    >= 300 mV    321.7 mV          fs, hot, vdd 1.98, vddio 2.97, 55 uA
rout                   >= 100 kohm  2 426 kohm        sf, cold, vdd 1.62, vddio 3.63, 45 uA
thin-oxide node        <= 1.98 V    1.979 V           fs, hot, vdd 1.98, vddio 2.97, 55 uA
vddio current, no vdd  <= 0.05 mA   0.0026 mA         ff, cold, vddio 3.63
line margin            >= 200 ps    1 427 ps          sf, cold, both supplies low
clock insertion        (300 ps)     268 ps            ss, cold, both supplies low
clock to crossing      (600 ps)     538 ps            ss, cold, both supplies low
skew                   <= 3 ps      2.07 ps           fs, cold, both supplies low
rail peak              <= 10 mV     7.98 mV           fs, hot, both supplies high
rail at next opening   <= 1 mV      0.87 mV           ss, hot, both supplies low
settling               <= 2 ns      0.574 ns          fs, hot, both supplies low
====================== ============ ================= ===============================

The static figures come from ``signoff sim crossings/static.toml headroom
rout powerup`` at commit 92082f6 (the rout bench of that commit), the
dynamic ones from ``signoff sim crossings/dynamic.toml timing settle`` at
commit 2750af7. What failed at the crossings on the way there, each mended
and described above: the array cascode and source split across the core
supply, the turn-around input cascode at fast and hot crossings, the native
leg cascodes and the clamp sink at the slow-nfet cold crossings, the vddio
mirror's vcasout output (298 mV, mended by a 10 % wider vcasout triode), and
the skew of the binary cells (4.5 ps at the fs, hot, low-supply crossing
with dummy loads on vss). signoff/crossed.toml keeps the four worst static
crossings as corners of its own, so CI holds them.
