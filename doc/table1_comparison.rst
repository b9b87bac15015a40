.. ----------------------------------------------------------------------------
.. table1_comparison.rst   Table I on both kits beside the reference paper
.. ----------------------------------------------------------------------------

=====================================
Table I on both kits beside the paper
=====================================

1. Figures
==========

The figures below are the tables at tt and 100 C of ``temsa table1 --kit
sky130`` and ``temsa table1 --kit sg13g2`` (documents Table I on sky130 and
Table I on sg13g2, written by ``make doc`` on the tree of the commit that
added this document), beside the 32 nm figures of Comparative BTI Reliability
Analysis of SRAM Cell Designs in Nano-Scale CMOS Technology (Table I), which
are context only. Each kit's 8T and 10T run at the supply where their hold
SNM equals the kit's 6T read SNM, as the paper's method asks.

======== ==== ======== ========= ========== ===========
source   cell supply V write V   access ns  leakage nW
======== ==== ======== ========= ========== ===========
paper    6T   0.90     0.296     0.432      32.70
paper    8T   0.42     0.110     17.9       1.99
paper    10T  0.42     0.109     31.3       1.96
SKY130   6T   1.800    0.621     0.035      1.792
SKY130   8T   0.961    0.179     1.540      0.509
SKY130   10T  0.961    0.179     2.237      0.509
SG13G2   6T   1.200    0.431     0.083      0.442
SG13G2   8T   0.516    0.121     3.116      0.273
SG13G2   10T  0.516    0.121     5.865      0.230
======== ==== ======== ========= ========== ===========

2. Orderings
============

The orderings of the paper are taken one at a time below, as ratios of the
8T and 10T to the 6T at 100 C.

============================== =========== =========== ===========
ordering                       paper       SKY130      SG13G2
============================== =========== =========== ===========
8T and 10T supply under the 6T 0.47        0.53        0.43
8T write margin under the 6T   0.37        0.29        0.28
10T write margin under the 6T  0.37        0.29        0.28
8T access time over the 6T     41          44          38
10T access time over the 8T    1.75        1.45        1.88
8T leakage under the 6T        16          3.5         1.6
10T leakage under the 8T       1.02        1.00        1.19
============================== =========== =========== ===========

Both kits keep the paper's direction in every ordering but one. The 8T and
10T run at about half the 6T supply, keep 28 to 37 % of its write margin,
read 38 to 44 times slower than the 6T and slower again through the 10T's
longer read stack, as in the paper. Leakage falls with the lower supply on
both kits, but far less than in the paper, by 3.5 times on SKY130 and 1.6
times on SG13G2 against 16 times. These runs do not separate the causes,
such as the drain-induced barrier lowering of each kit's devices against the
paper's 32 nm devices. The 10T leaks less than the 8T on SG13G2 (0.230 against 0.273 nW), as in
the paper, while on SKY130 the two are equal to the last digit printed
(0.509 nW), so that ordering does not hold there. At 27 C the SKY130 and
SG13G2 8T and 10T leak the same to the digit printed (0.006 and 0.009 nW),
so the 10T's advantage is a hot-corner effect on SG13G2.

The write margins of the 8T and the 10T are equal on each kit, because both
have the same core at the same supply and the read buffer does not take part
in a write. The paper gives 0.110 and 0.109 V, which agrees.
