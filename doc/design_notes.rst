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
   density and sits at 1.47 V (tt). At ss_cold it is 1.489 V, 19 mV above
   the 1.47 V budget, which a wider switch or a deep-n-well switch with its
   body on the common node would recover.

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
   missing width plus 0.42 um in every cell, and the skew is below 0.5 ps.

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

Transient run time
   ngspice cuts trtol to 1 for XSPICE devices, so the function bench took
   8 minutes at tt. The transient benches set xtrtol=7 and KLU, and the trim
   legs are single devices with one finger for each unit. The sfdr bench
   still takes 8 to 11 CPU minutes against the 6 minutes planned.

Linearity sweep
   The first deck swept the code in one DC sweep, and every one of its 256
   points fell back to gmin stepping from zero volts, at 250 to 763 CPU
   seconds a sample. With gminfactor=100 and bypass=1 a slow-cold sample
   once ended on a false operating point (iref at 0.37 V, 4745 LSB of INL).
   The cause is the predictor of the ngspice DC sweep, which starts every
   point from the last two solutions extrapolated by one step. In a tt run
   started from .nodeset lines at the code-0 solution, Newton alone
   followed the sweep through the flip of the 1 LSB cell (its line at
   0.97 V) and failed at the next point, 18 mV further on, where the
   flipped nodes were started one more flip beyond the rails. 1000
   iterations did not recover it. ngspice then restarts the point by gmin
   stepping from zero volts, and a sweep whose first point needed gmin
   stepping needed it at every later point, even with no line moving.

   The deck now steps the codes in time. Every code is held for 20 ns after
   a 100 ps edge, and backward Euler steps that may double at every point
   (trtol=1e7) end each slot on the DC solution of its code. Slots of 5 and
   10 ns left 0.013 and 0.005 LSB of settling error over codes 0 to 15. The
   output is read where the next edge starts, which is always a time point.
   While the readings fell between time points, code 0 read 0.01 to
   0.11 LSB off, depending on the edge, because linearize had no saved
   point before the first reading.

   The two decks at tt, the DC sweep of commit 6865de4 and the time steps
   of commit 3b8ee47, with the same mismatch seeds (schematic):

   ==========  =======  =======  =======  =======  ===========  =========
   Run         INL old  INL new  DNL old  DNL new  Level diff.  Time old
   ==========  =======  =======  =======  =======  ===========  =========
   nominal     0.0017   0.0021   0.0018   0.0026   0.0019       290 s
   sample 1    0.1240   0.1244   0.1420   0.1427   0.0024       308 s
   ==========  =======  =======  =======  =======  ===========  =========

   Figures are in LSB. The level difference is the largest change of the
   differential output at any code, and the time of the old deck is the
   wall time of its one ngspice process on a loaded machine. The new deck
   took 63 s of ngspice CPU for the nominal run. In the runs of the
   mismatch record (doc/mismatch.rst) a sample took 60 and 88 s of
   ngspice CPU at tt, 57 and 79 s at ss_cold and 55 and 76 s at ff_hot (mean and
   largest, parsing included, with four runs at a time). The first ten
   samples read 0.1466 LSB of INL and 0.1427 LSB of DNL at worst at tt,
   0.1774 and 0.1937 LSB at ss_cold and 0.1461 and 0.1238 LSB at ff_hot,
   against 0.147, 0.142, 0.178, 0.193, 0.146 and 0.124 LSB with the DC
   sweep. The time-out of the linearity bench is 10 minutes (it was 45).

Operating points of the DC benches
   At a fast, cold, high-supply crossing (ff, -20 C, vdd 1.98 V, vddio
   3.63 V) both DC sweeps of the rout bench failed dynamic and true gmin
   stepping, and ngspice fell back to a transient operating point without
   an error, because ngspice 45 runs optran by default. The outputs then
   read 40.4 and 2887 kohm. The linearity, rout and trim benches now start
   every operating point from .nodeset lines that set each latch and driver
   to the state of the code, and optran with a zero step turns the
   transient fallback off. A point then converges by Newton or gmin
   stepping, or the run fails.

   At that crossing the three benches now fail after dynamic and true gmin
   stepping: rout in both halves, linearity at its first operating point
   and trim at the operating point of its run conditions. The trim bench
   had reached that point by source stepping, which fails once .nodeset
   lines hold the latch nodes at full supply. Without the .nodeset lines and
   with source stepping allowed, linearity converged there (nominal,
   0.0149 LSB of INL and 0.0167 LSB of DNL) and so did trim, but rout did
   not. The crossing is not a sign-off corner, and whether the circuit has
   a proper DC state there is still open. The transient operating point of
   the first rout deck read 40.4 kohm at outp, below the 100 kohm limit.
