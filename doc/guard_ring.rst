.. ----------------------------------------------------------------------------
.. guard_ring.rst   guard-ring check of the SKY130 comparator
.. ----------------------------------------------------------------------------

=================================
Guard-ring check on SKY130
=================================

1. Design
=========

The input pair of the StrongARM comparator must lie inside a closed ring of
substrate tie. The project checks this with its own code, because the kit's
DRC deck has no such rule. The check reads the GDS with klayout.db, finds the
input devices by netlist extraction and passes when one ring of tie encloses
the gate of every input device on both pair nets:

    python -m temsa.guardring build/gds/sky130/strongarm.gds

The cell is the top cell of the file unless ``--cell`` names another, and the
pair nets are HP and HN unless ``--pair`` names two others. Several files can
be given. The same check is called from Python as
``temsa.guardring.check(layout, cell, pair=("HP", "HN"))``, which returns the
list of violations, or as ``check_file(path, cell=None, pair=("HP", "HN"))``.

``.ci/run`` runs the check on the built comparator. The fault
removed_guard_ring of ``signoff/cim_column_sky130.toml`` drops the ring from
the generator, rebuilds the layout and must make the check fail.

2. Layers
=========

The layer numbers are those of the SKY130 layout generators, listed below.

========== ============== ==================================
layer      GDS            used for
========== ============== ==================================
nwell      64/20          removed from the tie
diff       65/20          gate and source/drain
tap        65/44          tie
poly       66/20          gate
licon      66/44          connection
psdm       94/20          tie
li         67/20, 67/5    connection and labels
mcon       67/44          connection
met1       68/20, 68/5    connection and labels
via        68/44          connection
met2       69/20, 69/5    connection and labels
via2       69/44          connection
met3       70/20, 70/5    connection and labels
========== ============== ==================================

3. Substrate tie and rings
==========================

A substrate tie is tap inside psdm and outside nwell. The tie shapes are
merged, so shapes that overlap or touch along an edge form one polygon. Shapes
that meet at a single corner are kept apart, because a point contact does not
close a ring. A ring is a hole of a merged tie polygon, and the area of the
hole includes its edge.

4. Input devices
================

Devices are extracted on a flat copy of the cell with the MOS3 extractor of
klayout.db. The gate is poly over diff and the source and drain are diff
outside poly. Nets are connected from diff through licon, li, mcon, met1, via,
met2 and via2 to met3, and from poly through licon. A label on the label
purpose of li, met1, met2 or met3 names the net under it. Devices are not
combined, so each unit of a split pair is checked on its own.

An input device is a transistor whose gate is on a pair net and whose source
and drain are on different nets. A MOS capacitor (source and drain on one net)
and a dummy (gate on VSS) are not input devices. A flat copy is used because
the extraction leaves out a subcell whose nets reach no pin, and a pair drawn
in such a subcell would be missed.

5. Verdict
==========

The check passes when one ring holds the gate area of every input device of
both pair nets. Otherwise each violation is printed as
``PATH: guard_ring: (left, bottom) to (right, top) um, text``, followed by
``PATH: guard_ring fails, N violations``. A passing file prints
``PATH: guard_ring passes``. The violations are listed below.

====================== ==========================================================
box                    text
====================== ==========================================================
every input gate       no substrate tie encloses a hole, so the input pair has no guard ring
that device's gate     NET input device lies in no guard ring
each gate of the net   NET input devices lie in different guard rings
every input gate       HP and HN input devices lie in different guard rings
====================== ==========================================================

The last row is reported only when the devices of each net share a ring and
no ring holds both nets.

The exit codes are given below. An input error is never a pass, and with
several files the highest code is returned.

==== ==============================================================================
code meaning
==== ==============================================================================
0    every file passes
1    a violation
2    missing file, unreadable GDS, several top cells and no ``--cell``, missing
     cell, a pair label on no metal label layer, a pair net without an input
     device, or the two pair nets on one net
==== ==============================================================================

6. Test cases
=============

The cases are drawn at test time by ``tests/cases/guard_ring/generate.py`` and
are never committed. Each holds two nfets of 0.5 um length and 1 um width, the
HP gate at (0.285, 0) to (0.785, 1) um and the HN gate at (3.285, -0.3) to
(3.785, 0.7) um, with gates labelled on met1 through licon, li and mcon,
sources joined on met1 and drains on their own nets. The HN device sits
0.3 um lower, so a ring edge can be set against its gate alone. Rings are
0.34 um bars of tap with psdm 0.125 um beyond them, 0.3 um clear of the
devices. The cases and their expected verdicts are listed below.

================== ======================================================== ==========
case               drawing                                                  verdict
================== ======================================================== ==========
closed             ring of four overlapping bars                            pass
gap                top bar cut with a 5 nm gap                              fail
abutted            top bar cut, halves touching along the cut               pass
overlap            top bar cut, halves overlapping by 5 nm                  pass
corner             top bar halves meeting at one corner only                fail
only_hp            ring around HP alone                                     fail
only_hn            ring around HN alone                                     fail
edge_inside        HN gate 5 nm inside the hole's bottom edge               pass
edge_exact         HN gate on the hole's bottom edge                        pass
edge_outside       HN gate 5 nm past the hole's bottom edge                 fail
two_rings          HP and HN each in a ring of its own                      fail
nested             ring around HP inside a ring around both                 pass
split_hp           second HP device in a ring of its own                    fail
nsdm_ring          closed ring of tap under nsdm                            fail
in_nwell           closed ring inside nwell                                 fail
nwell_across       nwell over the right bar                                 fail
mos_capacitor      capacitor on HP outside the ring, source = drain = VSS   pass
dummy              device with its gate on VSS outside the ring             pass
outside_input      as mos_capacitor with source and drain apart             fail
no_hp_label        HP gate unlabelled                                       error
no_hn_device       HN label on a met1 pad that reaches no gate              error
hp_capacitor_only  HP device with source and drain joined                   error
two_tops           a second top cell and no ``--cell``                      error
garbled            a text file                                              error
truncated          the closed case cut to half its length                   error
================== ======================================================== ==========

The tests in ``tests/test_guard_ring.py`` run every case through the function
and the command line and compare the violations, their boxes, the exit code
and the last line. They also run a missing file, a missing cell
(``--cell strongarm``), the pair named in both orders and the module through
``python -m``. Every case gave its expected verdict. The check has been run on
these drawn cases only, since the strongarm layout is not yet built.
