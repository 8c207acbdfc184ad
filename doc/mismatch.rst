Mismatch record
===============

This file is written by tools/mismatch.py. Every figure comes from the schematic, with
fixed-seed mismatch samples: the linearity bench of commit 3b8ee47 at tt, ss_cold and ff_hot and the sfdr bench of commit 05fb8c8 at tt, each run by signoff sim with --samples (the sfdr samples from a configuration without the sfdr rows, so that no nominal run was added).

INL and DNL are the largest magnitudes over the 256 codes of a sample. The worst is the
largest of the samples, and sigma is the spread of that figure across the samples.

Static linearity
----------------

=======  =======  =========  ========  =========  =========  ========  =========
Corner   Samples  Worst INL  Mean INL  INL sigma  Worst DNL  Mean DNL  DNL sigma
=======  =======  =========  ========  =========  =========  ========  =========
tt       200      0.2506     0.1131    0.0349     0.1763     0.0854    0.0246
ss_cold  50       0.2107     0.1375    0.0344     0.2000     0.1113    0.0350
ff_hot   50       0.1887     0.1101    0.0323     0.1443     0.0864    0.0218
=======  =======  =========  ========  =========  =========  ========  =========

All figures are in LSB.

Spectrum at 21.48 MHz
---------------------

======  =======  ==========  =========  ==========  =============  ==========
Corner  Samples  Worst SFDR  Best SFDR  Least spur  Greatest spur  Spur sigma
======  =======  ==========  =========  ==========  =============  ==========
tt      5        58.51       58.95      -72.93      -68.25         2.06
======  =======  ==========  =========  ==========  =============  ==========

SFDR and the circuit-only spur (the output less its fitted ideal zero-order hold) are in dBc.
