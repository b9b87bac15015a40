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

2. Wide-line spacing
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
TopMetal2.

The first run on the SG13G2 cells found four gaps in bitcell_stack: where two
rows meet, their half rails of VDDC join into a 0.40 um line, and a Metal1 pad
of each row lay 0.18 um from it. The generator now keeps Metal1 0.22 um from
the rail, and all three cells pass.
