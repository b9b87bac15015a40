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
to ``build/gds/sg13g2``. The record was written by the refine engine (seed
130), as the document Sizing refinement on SG13G2 describes.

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
sizing record (M7 0.60/1.00, M8 0.30/0.13) and what sets it, from the first
drawing (commit 2cc9be1).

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
length to the height, as long as the read column sets it. With the engine's
record (M7 0.30/1.59, M8 0.18/0.26) the cells measure 4.885 um by 3.97 um
(19.39 um2) and the stack 4.885 um by 15.88 um, in the sign-off run of
section 5. Metal1 keeps 0.22 um, not M1.b's 0.18 um, from the VDDC rail,
because two mirrored rows join their half rails into a 0.40 um line, beside
which the project's wide-line spacing check asks 0.22 um.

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
below, at the hand start point. The first column is the first drawing with
the strip alone (commit 52be110), the second the cell as drawn (commit
2cc9be1). Both are from ``signoff run signoff/cim_column_sg13g2.toml``, pex
check. With the engine's record the extraction of section 5 again reports no
coupling of RBL to RWL or to the tail.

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
replica_8t and replica_8t mirrored, on the cell pitch (4.885 by 15.88 um with
the engine's record). It
places the two cells as instances, drawn in the stack's own layout, and
labels WBL, WBLB, RBL, VDDC and VSS once and WWL0 to WWL3 and RWL0 to RWL3
on their rows. It is listed for sign-off to check the abutment of the rows.

4. Sizing
=========

The table gives the drawn sizes of the engine's record.

====== ====== ========= ==========================
device type   W / L, um function
====== ====== ========= ==========================
M1, M3 nfet   0.31/0.13 pull-down
M2, M4 pfet   0.16/0.13 pull-up
M5, M6 nfet   0.15/0.13 write access
M7     nfet   0.30/1.59 read pull-down
M8     nfet   0.18/0.26 read access switch
====== ====== ========= ==========================

The VDD_cim ratio is 0.980, so VDD_cim is 1.176 V at 1.20 V, and the
detector swing is 0.25 vdd. The read stack carries 19.7 uA at tt, 15.2 uA at
ss_cold, 19.9 uA at ff_hot and 12.3 uA at fs_hot (schematic, DC with RBL at
vdd, from the engine's run). Three of the engine's read-port budgets are
missed on the schematic (largest step, read-port mismatch and the guard of
the dip of Q), as the refinement document lists.

5. Sign-off
===========

The figures below are from ``make cells layout`` and ``signoff run
signoff/cim_column_sg13g2.toml -j 4`` on the tree of the commit that moved
Metal1 0.22 um from the VDDC rail, with the engine's record. The drc, lvs and
pex checks pass for all three cells. The extracted wiring is 6.91 fF in
bitcell_8t, 6.70 fF in replica_8t and 26.00 fF in bitcell_stack.

================= ======== ======== ======== ======== ======== ============
row               tt       ss_cold  ff_hot   sf_cold  fs_hot   bound
================= ======== ======== ======== ======== ======== ============
hold_snm, mV      477.60   476.37   448.44   456.33   394.46   at least 120
hold_snm_vs_6t,   251.30   240.03   263.20   209.99   239.51   at least 0
mV
write_margin, mV  408.39   301.39   522.58   270.41   440.49   at least 200
zero_row_sharing, 0.0143   0.0111   0.4679   0.0114   0.3147   -4 to 4
mV
tracking_error,   -0.0100  -0.0187  -0.0051  -0.0111  -0.0134  -0.1 to 0.1
step
dip_of_q, mV      92.94    88.82    130.49   109.48   78.04    at least 0
================= ======== ======== ======== ======== ======== ============

Every row is met at every corner. The area is signoff's stretch row
cell_area, 19.39345 um2. The fault low_vdd_cim, whose SG13G2 patch lowers the
record's ratio to 0.40, was caught by hold_snm_vs_6t at -81.56 mV at sf_cold
in the same run. The cells with Metal1 0.18 um from the rail (19.198 um2)
gave the same rows within 0.2 mV. The earlier run at the hand start point of the
record (commit 2cc9be1, 15.84 um2, wiring 6.73, 6.47 and 25.18 fF) gave the
figures below.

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

That run's verdict was FAIL only because the pending rows of these six spec
rows no longer matched a failure.

6. Read port on whole cells
===========================

The read port was run on the schematic by ``python -m temsa.readruns --kit
sg13g2`` (through ``make doc``, output in ``doc/readport_sg13g2.txt``) on the
tree of the commit that brought in the engine's record, with the benches of
section 7 of the SKY130 8T bitcell datasheet.

======== ========= ======= ======== ========= ========= ========
corner   window ps step mV matched  tied gate least Q V dip mV
======== ========= ======= ======== ========= ========= ========
tt       221       76.4    -0.015   +1.39     0.854     28
ss_cold  252       65.7    -0.032   +1.57     0.801     33
ff_hot   243       77.8    -0.006   +1.16     0.934     63
sf_cold  220       69.3    -0.017   +1.12     0.820     62
fs_hot   323       57.6    -0.022   +1.80     0.736     10
======== ========= ======= ======== ========= ========= ========

The matched replica tracks the array cell within 0.04 step at every corner.
A replica with M7's gate tied to VDDC leads by 1.1 to 1.8 steps, less than on
SKY130 because Q dips less with the shorter and narrower M7. The dip of Q
clears its bound on the schematic at every corner, by 10 mV at fs_hot.

1,000 read stacks at ss_cold on the mismatch sections gave a sigma of
1.982 % of the mean current (15.18 uA), with a sampling error of 2.2 %, which
is 0.204 step at k = 7 against the budget of 0.2. The hand sum of the
threshold, size and mobility terms of the kit's model gives 2.047 %, and the
samples lie 3 % under it.

The narrow read pull-down fault (array M7 0.15 um wide, replica 0.30 um) was
worked out by hand and run at every corner with the whole-cell bench.

======== ======= ============= ============= ============
corner   step mV half width mV DC share mV   fault run mV
======== ======= ============= ============= ============
tt       76.4    38.2          43.6          52.9
ss_cold  65.7    32.8          35.9          42.7
ff_hot   77.8    38.9          46.3          57.5
sf_cold  69.3    34.7          38.7          45.2
fs_hot   57.6    28.8          34.6          43.5
======== ======= ============= ============= ============

As on SKY130, the step does not fall below 40 mV at any corner (least
42.7 mV at ss_cold), because the narrow M7 pulls Q down less. The hand
estimates from the width and from the DC current share both lie under
40 mV at most corners, so the fault needs the whole-cell run, not the hand
figure.

The held comparator inputs (R12 of the review table, same bench as on
SKY130 with the kit's switches of 1.0/0.15 um and 20 fF held per side) move
by 135 to 174 uV from the opening of the switches to a clock 100 ps later,
against 1 mV. The drifts read from the waves and by ngspice meas agree within
5 uV.

7. Bench time
=============

Each bench runs once per corner and loads the models once. The times below
are wall-clock seconds of the extracted decks of the sign-off run of section
5 before the rail spacing was widened, each run again alone three times with
the kit's start-up file, one ngspice
process with one thread per run, and the median taken. They were run right
after the engine benchmark, with no other job on the machine.

======== ======= =======
corner   short   sharing
======== ======= =======
tt       0.88    6.83
ss_cold  0.89    6.94
ff_hot   0.92    7.54
sf_cold  0.93    7.02
fs_hot   0.86    7.15
======== ======= =======

The PSP models of SG13G2 load in about 0.1 s, against 3.5 to 6 s for SKY130's,
but each device takes longer to evaluate, so the sharing bench with its 34
cells takes about 1.7 times as long as on SKY130.
