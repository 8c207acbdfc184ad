Full-scale trim procedure
=========================

The full-scale differential current (IFS) is set by the 5-bit trim code on
trim4 to trim0, which switches the binary legs of the bias mirror. Trim code
c sets IFS to (84 + c)/100 of its value at code 16, so one step is 1 % and
the range is -16 % to +15 %. Each part is measured at two trim codes on the
tester, and ``trim/fstrim.py`` chooses the code that is then applied.

Measurement
-----------

The tester measures IFS at trim codes 0 and 31 under the conditions below.

============== ===========================================================
Quantity       Condition
============== ===========================================================
IFS            I(outp) - I(outn) at code 255, currents flowing into the pins
Unit           mA
Trim codes     0 and 31
Temperature    27 C
vdd            1.8 V
vddio          3.3 V
============== ===========================================================

Choosing the code
-----------------

The script is called with the two readings, in either order::

    python3 trim/fstrim.py C1 I1 C2 I2

C1 and C2 are trim codes, written as decimal digits, and I1 and I2 the IFS
readings in mA, written as decimal numbers. The script
fits the line through the two readings and prints the code whose predicted
IFS is nearest 4.00 mA, alone on stdout. The readings are put in the order
of their codes first, so the order in which they are given changes neither
the checks nor the code. For example,
``python3 trim/fstrim.py 0 3.2928 31 4.508`` prints 18. Programs can call
``choose_code(code1, ifs1, code2, ifs2)`` from the same module, which
returns the code as an integer, or ``trim(code1, ifs1, code2, ifs2)``, which
also returns the fitted IFS at that code and the note below.

When the nearest code lies beyond 0 or 31, the end code is chosen if its
fitted IFS is within 1 % of 4.00 mA. The script then prints a note on
stderr that gives the fitted IFS and its error, for example
``fstrim: note: code 31 is the end of the trim range and gives 3.9792 mA
(-0.52 %), within 1 %``. ``--help`` prints the usage and exits with 0.

=========== ===================================================================
Exit status Meaning
=========== ===================================================================
0           the chosen code is printed
2           the readings are refused, with the error name and reason on stderr
=========== ===================================================================

Refused readings
----------------

The script refuses the readings below and chooses no code. The function
raises the named error, a subclass of ``TrimError`` and of ``ValueError``
(``UnitError`` is a ``CurrentError``). The message names the likely cause.

==================================================== ============== ==========================================================
Condition                                            Error          Reason
==================================================== ============== ==========================================================
a trim code that is not an integer from 0 to 31      CodeError      not a trim setting (also 1_6 or 0x1f)
both readings at the same code                       PairError      no line can be fitted
a pair of codes other than 0 and 31                  PairError      a fit from closely spaced codes extrapolates the error of one step over many steps
a current that is not finite or not positive         CurrentError   not a measurement (also 3_36)
both readings above 56 mA or both below 0.29 mA      UnitError      readings in uA or in A; a part gives 2.9 to 5.6 mA
I(31)/I(0) more than 1.3 steps from 115/84           RatioError     swapped readings or codes, or one reading in another unit
an end code whose fitted IFS is more than 1 % off    TargetError    the part is out of the trim range
==================================================== ============== ==========================================================

One step of the ratio is 1/84, so I(31)/I(0) must lie within 0.0155 of
115/84 (1.3690).

Ratio tolerance
---------------

The ratio I(31)/I(0) of a good part is not exactly 115/84. Its error in
steps, 84 I(31)/I(0) - 115, was simulated with the readings deck of
bench/trim.py at the run's own temperature and supplies (the blocks from
their schematics and cs_array extracted, the circuits of commit 74ca7f3,
18 s of CPU time a run):

================================================= ============== ==========
Runs                                              Error (steps)  Worst at
================================================= ============== ==========
tt, ss, ff, sf, fs at 27 C, 1.8 V, 3.3 V,         -0.75 to -0.03 fs, 45 uA
iref 45, 50 and 55 uA (15 runs)
tt, sf, fs at -20 and 85 C, vdd 1.62 and 1.98 V,  -0.77 to +0.07 fs, 85 C,
vddio 2.97 and 3.63 V, 50 uA (24 runs)                           1.98 V
12 mismatch samples each at tt, sf and fs,        sigma 0.106
27 C, nominal supplies, 50 uA
================================================= ============== ==========

The typical part reads 0.37 step low, and the process spreads the error by
about 0.36 step either side of that, fs lowest and sf highest. The mismatch
sigma is about the same at the three corners (0.106 to 0.107 step). The
tolerance of 1.3 steps covers the worst corner (-0.77 step) and five sigma
of mismatch. Swapped readings lie 53.6 steps off and a reading in uA or A
hundreds of steps off, so both are still refused. A reading taken at a
neighbouring code (30 for 31) moves the ratio by one step, which this check
cannot tell from a good part.

Because the readings are taken at the ends of the range, every chosen code
lies between them and the fit only interpolates. The trim nonlinearity
against this line is held to 0.15 step by design.

Acceptance
----------

The part is measured again at the chosen code under the same conditions.
IFS must be 4.00 mA within 1 % (3.96 mA to 4.04 mA). The worst case is
0.8 step from 4.00 mA, at iref 55 uA with +3 % untrimmed error, where one
step is 1.13 % of 4.00 mA, so the error stays within 0.91 %.

The trim bench (bench/trim.py) runs this procedure on the transistors at
tt, ss_cold and ff_hot in signoff/dac.toml and at the sf and fs process
corners (27 C, 1.8 V, 3.3 V) in signoff/trim_corners.toml, where
fs_drift moves temperature and supplies from the trimmed part. Its runs of
signoff/trim_corners.toml at commit dacd4ae, ``signoff sim
signoff/trim_corners.toml trim --corner sf`` and ``--corner fs`` (the
blocks from their schematics and cs_array extracted, 886 and 818 s of CPU
time for the 11 runs of each corner on a shared machine), gave:

======== ======== ============== ============== ===== ============ ==============
Corner   iref     I(0) (mA)      I(31) (mA)     Code  IFS (mA)     Drift (%)
======== ======== ============== ============== ===== ============ ==============
sf       45 uA    3.0146         4.1257         27    3.9822
sf       50 uA    3.3546         4.5913         16    3.9913       -0.61 to +0.62
sf       55 uA    3.6951         5.0574         7     4.0061
fs       45 uA    3.0490         4.1472         27    4.0068
fs       50 uA    3.3904         4.6131         15    3.9813       -0.55 to +0.75
fs       55 uA    3.7320         5.0794         6     3.9922
======== ======== ============== ============== ===== ============ ==============

The same runs at commit ed857b0, with the first array, the first latch and
the clock behind its resistor, read the same readings, codes and currents
to the digits shown.

The drift covers -20 and 85 C, vdd 1.62 and 1.98 V and vddio 2.97 and
3.63 V at the code chosen with the reference at 50 uA. The fs readings are
kept as a test case of the script (tests/cases/fstrim_cases.csv).
