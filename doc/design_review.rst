Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. A second review of the plan
added four cases (C1 to C4). Each row gives the failing case, its severity,
the fix and the test or run that covers it. "Run" names the first run that
exercised the fix; a row whose test does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A driver pull-down sitting on vlo had 0.72 V of gate drive against a
       0.80 to 0.95 V threshold at ss_cold, so a 16 LSB switch gate fell in
       nanoseconds. A cross-coupled pair inside a 0.45 V span cannot
       regenerate.
     - limit_driver: full-swing cross-coupled pair on vdd, pull-up pfet from
       vhi with its gate at 0 or vdd, pull-down nfet to vss under a
       pfet_01v8_lvt clamp at vclamp_lo.
     - function and settle benches at every corner. Clock edge to switch
       crossing at ss_cold was 436 to 441 ps in a one-cell characterisation
       deck with ideal bias, which is not among the committed benches; no
       sign-off row holds it yet.
   * - R2
     - serious
     - The switch Vgs was taken as 0.60 to 0.70 V. With the body effect it is
       0.86 V (tt) and 0.93 V (ss_cold) for the 20 x 0.15 um switch at
       251 uA, so the common node falls below 0.55 V if vhi stays at 1.35 V.
     - vhi comes from a replica of the switch at its own density, about
       1.47 V at tt. The switch body stays at vss.
     - headroom bench (margin_mv, every corner); rout and fs_drift rows.
       vhi at ss_cold is 1.489 V, above the 1.47 V budget (design notes).
   * - R3
     - serious
     - nfet_g5v0d10v5 needs 2.4 to 2.55 V on vcasout, and a g5v0d10v5
       follower for vhi would need its gate beyond the vddio-side mirror.
     - vhi from a native nfet_05v0_nvt follower on vddio with 43 pF of MOS
       decoupling; vcasout from a g5v0d10v5 diode on a replica stack.
     - headroom bench (mirror_margin_mv at ss_cold with vddio 2.97 V).
   * - R4
     - serious
     - Trim legs without cascodes drift 1.4 to 4.3 % with vdd.
     - Every trim leg, the turn-around and the master diode are cascoded.
     - fs_drift row, eight supply and temperature points at each corner.
   * - R5
     - serious
     - A rout figure of several Mohm printed in kohm trips signoff's unit
       check.
     - The rout bench carries as_printed = ["rout_kohm"].
     - rout row.
   * - R6
     - moderate
     - At iref 55 uA and +3 % process error, rounding plus fit and trim
       nonlinearity exceed 1 %.
     - Readings at trim codes 0 and 31 only, so the fit interpolates.
     - fs_trim row at 45, 50 and 55 uA at every corner.
   * - R7
     - moderate
     - The trim script accepted swapped readings, a reading in uA and inf.
     - trim/fstrim.py refuses them, and any pair other than codes 0 and 31.
       The bench prints its readings under other names than ifs_ma.
     - tests/test_fstrim.py and tests/cases/fstrim_cases.csv.
   * - R8
     - moderate
     - An off cell's output cascode at 1/32 of the cell current recovers too
       slowly for the settling row.
     - Keep-alive sinks of 1/8 of the cell current on each switch drain.
     - settling row at every corner. Switch-drain node 49 fF on, 42 fF off,
       tail 61 to 72 ps, from AC runs of one cell outside the committed
       benches.
   * - R9
     - moderate
     - Faults aimed at long rows add 12 to 18 minutes to CI.
     - Circuit faults will aim at rout, settling or function_tt.
     - The circuit faults are not planted yet and are listed in
       signoff/pending. The layout fault (signoff/cs_array.toml) is caught
       by LVS in seconds.
   * - C1
     - serious
     - The flow can pass a decoder whose lines change during the latches'
       hold window or arrive after 1.5 ns, because no constraint carries the
       two budgets.
     - The flow script will set minimum and maximum output delays from the
       latch hold plus clock insertion (earliest change 450 ps after clk)
       and from the 1.5 ns line budget, both corners.
     - Not built yet: the flow row is pending.
   * - C2
     - moderate
     - Readings at adjacent codes (15 and 16, a step of 1.15 steps) make the
       fit extrapolate to code 28 where 29 is right.
     - The script accepts only codes 0 and 31, and the shipped procedure
       says so (doc/trim_procedure.rst).
     - tests/test_fstrim.py, adjacent codes refused.
   * - C3
     - serious
     - With vdd absent, an nfet copy of iref could drive the vddio mirror and
       raise vcasout and vhi, forward-biasing driver pfets whose wells sit on
       vdd.
     - The replica's currents are taken after the vdd pfet turn-around, the
       vddio mirror's reference passes an hv nfet whose gate is vdd, and the
       driver pfets sourced from vhi have their wells on vhi.
     - powerup bench: thin_oxide and dead_vdd_current rows, each supply
       raised first.
   * - C4
     - moderate
     - Point symmetry cancels linear gradients but not a quadratic bowl, and
       an inner-to-outer order of centred cells accumulates about 0.29 LSB.
     - tools/array_plan.py builds every thermometer cell from two
       point-symmetric pairs, one quarter in each quadrant, and orders the
       cells so that the running sums of x*x and y*y stay near zero. For a
       1 % bowl from centre to corner it prints 0.078 LSB of INL.
     - make test regenerates the plan. make layout draws the array from the
       plan's slot map and reads 0.0969 LSB for the same bowl from the
       extracted positions (doc/layout.rst).
