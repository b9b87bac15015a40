.. ----------------------------------------------------------------------------
.. bitcell_sg13g2.rst   SG13G2 8T bitcell datasheet
.. ----------------------------------------------------------------------------

=====================
SG13G2 8T bitcell
=====================

1. Design
=========

bitcell_8t on SG13G2 is the decoupled-read 8T cell of the SKY130 8T bitcell
datasheet (section 1) on sg13_lv_nmos and sg13_lv_pmos at 1.20 V. replica_8t
is the same cell with QB tied to VSS. The netlists, the benches and the
layouts are generated from ``sizing/sg13g2.toml`` by ``cells/generate.py``
and ``python -m temsa.layout --kit sg13g2``, which writes the three GDS files
to ``build/gds/sg13g2``.

2. Ports
========

The ports are listed in the order of the subcircuit.

====== ========= ===================================================
port   layer     function
====== ========= ===================================================
WBL    Metal3    write bitline, Q side
WBLB   Metal3    write bitline, QB side
RBL    Metal4    read bitline
WWL    Metal2    write wordline
RWL    Metal2    read wordline
VDDC   Metal1    core supply rail, also ties the n-well
VSS    Metal1    ground rail, also ties the substrate
====== ========= ===================================================

Every port is labelled in the top cell on the text purpose (datatype 25) of
its metal. Q and QB are labelled on Metal1 for the benches. The replica
labels Q only, because its QB is VSS. Two more vertical lines, VDDC on Metal3
over the middle of the core and VSS on the Metal3 strip under RBL, join the
rails of the rows in a column.

3. Layout
=========

3.1 Floorplan
-------------

The cell is drawn by ``temsa/layout/bitcell_sg13g2.py``. Every transistor
and the substrate tap are the kit's SG13_dev PCells (nmos, pmos and ptap1),
placed through klayout.db and wired in the top cell under the logic rules,
with no SRAM rule exception. The n-well tap is drawn from Activ, Cont and
Metal1, because the kit's ntap1 carries an nBuLay that must keep 1 um from
the cell's N+ Activ (NBL.e).

The storage core lies on the left. Its n row holds M5, the pull-down pair
and M6, and its p row holds the pull-up pair over the pull-down pair. Each
pair is one two-finger PCell whose middle column is the shared supply, so
its outer columns are QB and Q. The storage nodes cross the gap between the
rows on Metal1 and join their access devices beside the pair. The gap holds
the two cross-coupled strap contacts, each set off its gate towards the
middle column so that its Metal1 clears the storage node column beside it.
The two poly pads face each other 0.04 um apart in x, so they stand 0.18 um
apart in y. The write wordline contacts sit over the access gates at the
height of the QB strap, and the n-well tap sits left of the p row.

The read port lies on the right as one column of two PCells turned by
90 degrees, with their Activ against the column's right edge. From the
bottom it holds the VSS row of M8, M8, the tail, M7 and the RBL row. Both
gates are contacted left of the column, M8 onto the RWL track and M7 on the
Q strap, which runs on from the core. A pull-up or pull-down finger under
0.3 um keeps its gates further from its contacts, and the gates then step
between the rows. A short M7 is raised so that the VSS strip under RBL still
covers the WWL track.

3.2 Tiling
----------

The cell box is the tiling pitch. Rows alternate mirrored about the
horizontal edges, which carry the VSS rail at the bottom and the VDDC rail
at the top. Each cell draws its half of a rail, 0.20 um of Metal1, so a
shared rail is 0.40 um wide and centred on the edge. WBL, WBLB, the VDDC
line, the VSS strip and RBL run from edge to edge and join by abutment, and
WWL and RWL run from the left edge to the right edge. The vias of the VSS
strip and the VDDC line onto their rails lie 0.11 um from the edge, half of
V1.b, and their Metal2 pads reach the edge and merge with the mirrored
row's. Each cell carries its own taps. The substrate tap's pSD is grown to
the edge and to pSD.k's area, and the pull-ups' pSD and the n-well reach the
top edge and merge with the mirrored row's.

The table gives the outline of both cells at the hand start point of the
sizing record and what sets it.

========= ======== ====================================================
dimension size, um set by
========= ======== ====================================================
width     4.88     half of Act.b, M5 (0.81), Act.b, the pull-down pair
                   (1.32), Act.b, M6 (0.81), 0.545 for the read gate
                   contacts (Gat.d to M6's Activ, half a poly pad, M1.b
                   and half a via pad), M7's 0.60 um width, its end cap
                   and half of Gat.b
height    3.245    read column: 0.21 under M8, so that RWL at M8's gate
                   clears the VSS strip's edge pad, M8 (0.81), Act.b,
                   M7 (1.68), then RBL's via pad, M1.b and the VDDC rail
                   over the RBL row (the core needs 3.115)
area      15.84    -
========= ======== ====================================================

The core's height is the substrate tap with its pSD and pSD.j to the n
gates, the n row, the Q strap, the QB strap 0.48 um above it, the p row, and
M1.b with the VDDC rail above the pull-up columns. A longer M7 adds its
length to the height, as long as the read column sets it.

3.3 Read bitline shield
-----------------------

RBL is shielded from RWL, which rises under every active row while a row
storing 0 must leave RBL alone. RBL (Metal4, 0.20 um) runs over a VSS strip
of Metal3 that spans the cell from 0.24 um right of the WBL track (M3.e) to
the right edge, and from the bottom edge to 0.21 um under RBL's via stack.
The strip passes that stack on the side with room up to the top edge, so the
strips of the rows join into one VSS line. It is tied at the bottom edge
through a via stack to M8's VSS row. Two more shapes keep Magic's
extraction from finding a path around the strip. VSS stubs of Metal4 lie
0.21 um either side of RBL from the bottom edge to one spacing above the RWL
track, because the extractor stops an edge's fringe at the nearest shape of
the same layer and would otherwise reach RWL past the strip's sides. Q runs
on Metal1 across M7's gate between the tail row and the RBL row, which ends
the sidewall and via-stack fringe from RBL to the tail. That bar needs M7 at
least about 0.43 um long, and the generator leaves it out of a shorter M7.

The coupling of RBL to the other nets of one extracted bitcell_8t is listed
below. The first column is the first drawing with the strip alone (commit
60c7b37), the second the cell as drawn (commit 8a6d6ab). Both are from
``signoff run signoff/cim_column_sg13g2.toml``, pex check.

========= ============== ==============
net       strip only, aF as drawn, aF
========= ============== ==============
RWL       3.5            0
tail      17.3           0
WWL       57.6           57.4
WBL       13.2           10.0
WBLB      1.2            0
Q         27.9           50.4
QB        3.5            3.2
VDDC      145.3          149.4
VSS       541.6          916.2
total     811            1187
========= ============== ==============

Magic reports no coupling of RBL to RWL or to the tail in the cell as drawn,
nor in bitcell_stack. The price is RBL's coupling to VSS, which rose from
0.54 to 0.92 fF per cell with the stubs and the Q bar. Stubs ending at the
RWL track left 1.7 aF to RWL, and stubs up to the tail row gave 1.20 fF to
VSS.

3.4 Stack
---------

bitcell_stack is one column of four rows: bitcell_8t, bitcell_8t mirrored,
replica_8t and replica_8t mirrored, on the cell pitch (4.88 by 12.98 um). It
places the two cells as instances, drawn in the stack's own layout, and
labels WBL, WBLB, RBL, VDDC and VSS once and WWL0 to WWL3 and RWL0 to RWL3
on their rows. It is listed for sign-off to check the abutment of the rows.

4. Sign-off
===========

The figures below are from ``make cells layout`` and ``signoff run
signoff/cim_column_sg13g2.toml -j 3`` on commit 8a6d6ab, with the hand start
point of the sizing record. The drc, lvs and pex checks pass for all three
cells. The extracted wiring is 6.73 fF in bitcell_8t, 6.47 fF in replica_8t
and 25.18 fF in bitcell_stack.

The spec rows on the extracted cells are given per corner.

================= ======== ======== ======== ======== ======== ============
row               tt       ss_cold  ff_hot   sf_cold  fs_hot   bound
================= ======== ======== ======== ======== ======== ============
hold_snm, mV      398.78   386.57   378.58   378.25   321.62   at least 120
hold_snm_vs_6t,   138.24   119.19   152.61   105.49   128.09   at least 0
mV
write_margin, mV  342.94   254.41   420.22   223.20   358.26   at least 200
zero_row_sharing, 0.0279   0.0195   0.9546   0.0198   0.6467   -4 to 4
mV
tracking_error,   -0.0324  -0.0736  -0.0181  -0.0466  -0.0399  -0.1 to 0.1
step
dip_of_q, mV      48.88    61.04    63.10    71.07    42.26    at least 0
================= ======== ======== ======== ======== ======== ============

The run's verdict is FAIL only because the pending rows of these six spec
rows no longer match a failure.
