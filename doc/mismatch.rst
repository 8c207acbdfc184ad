Mismatch record
===============

This file is written by tools/mismatch.py. Every figure comes from fixed-seed mismatch
samples: signoff sim with --samples, the linearity bench of commit a6cdec0 (100 samples at tt, 20 at ss_cold and ff_hot) and the sfdr bench of commit 22b8d87 (3 samples at tt), blocks from their schematics and cs_array extracted; the Makefile's make mismatch runs the same with 200, 50 and 5.

INL and DNL are the largest magnitudes over the 256 codes of a sample. The worst is the
largest of the samples, and sigma is the spread of that figure across the samples.

Static linearity
----------------

=======  =======  =========  ========  =========  =========  ========  =========
Corner   Samples  Worst INL  Mean INL  INL sigma  Worst DNL  Mean DNL  DNL sigma
=======  =======  =========  ========  =========  =========  ========  =========
tt       100      0.2020     0.1083    0.0339     0.1620     0.0829    0.0237
ss_cold  20       0.2078     0.1386    0.0387     0.1573     0.1001    0.0309
ff_hot   20       0.1604     0.1097    0.0280     0.1405     0.0899    0.0275
=======  =======  =========  ========  =========  =========  ========  =========

All figures are in LSB.

Cell currents
-------------

Each cell's step is read from the static levels of every sample (the code with the cell on
less the code with it off, binary cells off), against its weight. Sigma is taken about each
cell's own mean over the samples, so that the systematic part is left out. The unit sigma is
that of one LSB of current, as the square root of the weight times the cell's sigma.

=======  ============  =====  ==============  ==============
Corner   Weight (LSB)  Cells  Cell sigma (%)  Unit sigma (%)
=======  ============  =====  ==============  ==============
tt       16            15     0.193           0.774
tt       8             1      0.268           0.759
tt       4             1      0.409           0.817
tt       2             1      0.599           0.848
tt       1             1      0.842           0.842
ss_cold  16            15     0.207           0.828
ss_cold  8             1      0.365           1.033
ss_cold  4             1      0.430           0.860
ss_cold  2             1      0.672           0.950
ss_cold  1             1      1.260           1.260
ff_hot   16            15     0.164           0.656
ff_hot   8             1      0.287           0.810
ff_hot   4             1      0.340           0.679
ff_hot   2             1      0.536           0.758
ff_hot   1             1      1.034           1.034
=======  ============  =====  ==============  ==============

The unit sigma of the 16 LSB cells at tt is the one the model's mismatch draws take.

Unit current sigma: 0.774 %

Spectrum at 21.48 MHz
---------------------

======  =======  ==========  =========  ==========  =============  ==========
Corner  Samples  Worst SFDR  Best SFDR  Least spur  Greatest spur  Spur sigma
======  =======  ==========  =========  ==========  =============  ==========
tt      3        57.32       58.76      -69.52      -67.71         0.96
======  =======  ==========  =========  ==========  =============  ==========

SFDR and the circuit-only spur (the output less its fitted ideal zero-order hold) are in dBc.
