.. ----------------------------------------------------------------------------
.. ihp_rules.rst   the project's own SG13G2 rule checks
.. ----------------------------------------------------------------------------

===============================
Own rule checks on SG13G2
===============================

1. Use
======

Two rules of SG13G2 are measured by the project's own code, on top of the
kit's DRC deck that signoff runs: LU.b and the spacing beside wide lines.
Both read a GDS with klayout.db and take their layer numbers from the kit's
KLayout layer properties file (``sg13g2.lyp``, the drawing purpose of each
layer). CI runs them on every SG13G2 layout that the build makes:

    python -m temsa.ihprules --rule lu_b --rule wide_spacing build/gds/sg13g2/*.gds

The command prints each violating region with its box in um and exits 1 on
a violation. A missing GDS, an unreadable GDS, a GDS without the named cell,
a layer map that is not a layer properties file or lacks a layer, and a
cell with no metal exit 2.

2. LU.b
=======

Every part of an N+ diffusion outside an NWell must lie within 20 um of a
substrate tie. N+ diffusion is Activ outside pSD and outside NWell, and a tie
is Activ inside pSD and outside NWell. The distance is Euclidean and an NWell
between the two does not block it. It is decided on the 1 nm database grid:
a grid point of N+ passes when its squared distance to the nearest tie is at
most (20 um) squared, so a point at exactly 20.000 um passes and one 1 nm
farther fails. The ties are grown by the hull of a disc 3 nm inside and 3 nm
outside 20 um. N+ inside the inner growth passes and N+ outside the outer
growth fails, and every grid point between the two is measured exactly
against the tie rectangles, because one growth and one boolean rounded a
point at 19999.87 nm to the wrong side in a test. Shapes that are not
Manhattan are refused. Each failing part is reported with its box and its
largest distance found (from its corners, its points near 20 um and a sample
grid inside it, so it can read short by up to that grid's pitch).

The cases are drawn by ``tests/cases/lu_b/generate.py``: a strip ending
19.990, 20.000 and 20.010 um above a tie, a strip to the left of a tie ending
20.000 and 20.001 um from it, a diagonal of exactly 20 um and one 0.6 nm past, a long strip with one end near a tie, two ties at 19.5 and
23.5 um from a strip's middle in both drawing orders, N+ inside an NWell, a
tie across a 10 um NWell at 19 and 21 um, no tie at all and no N+ at all.

3. Wide-line spacing
====================

The rules are those of the specification, listed below.

========== ============================ ============ ==========
metal      line wider than              parallel run spacing
========== ============================ ============ ==========
Metal1     0.30 um                      any          0.22 um
Metal2-5   0.39 um                      above 1 um   0.24 um
Metal2-5   10 um                        above 10 um  0.60 um
TopMetal2  5 um                         above 50 um  5 um
========== ============================ ============ ==========

The wide part of a line is found by sizing the merged metal in by half the
threshold width and out again, so a line of exactly the threshold width does
not count and the width is that of the part beside the gap. The spacing is
measured from the outer edges of the wide parts to every outer edge of the
same metal, on Metal1 in every direction (its rule names no run) and on the
other metals only where the edges face each other. The run is the length
along the wide edge over which the two edges face each other within the
spacing, and a run of exactly the threshold does not count. A gap of exactly
the required spacing passes. A gap under both Metal2 to Metal5 tiers is
reported once, against 0.6 um.

The test cases are drawn at test time by ``tests/cases/wide_spacing/generate.py``,
one function per case, each stating the width, run and spacing it draws: one
case just inside and one just past each width, run and spacing threshold, on
Metal1, Metal3 (with the first tier also on Metal2, Metal4 and Metal5) and
TopMetal2. A line of a 0.50 um and a 0.62 um half facing one gap, in both
drawing orders, must be reported at the lesser width.

The first run on the SG13G2 cells found four gaps in bitcell_stack: where two
rows meet, their half rails of VDDC join into a 0.40 um line, and a Metal1 pad
of each row lay 0.18 um from it. The generator now keeps Metal1 0.22 um from
the rail, and all three cells pass.
The fault rail_spacing of the SG13G2 configuration puts that Metal1 back at
0.18 um, and signoff's faults check ran the wide-line spacing check on the
rebuilt bitcell_stack and saw it fail, in the sign-off run of the commit
that added the fault.
