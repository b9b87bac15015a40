.. ----------------------------------------------------------------------------
.. bitcell_sky130.rst   SKY130 8T bitcell datasheet
.. ----------------------------------------------------------------------------

=====================
SKY130 8T bitcell
=====================

1. Design
=========

bitcell_8t is a decoupled-read 8T cell on sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8. The storage core (M1 to M6) is written through WBL
and WBLB with VDDC at VDD, and holds its state at VDD_cim, which is the ratio
in the sizing record times the corner's vdd. The read port discharges RBL
through M7 (gate Q) and M8 (gate RWL) when the cell stores 1 and its row is
active. M7 sits on RBL and M8 on VSS, so the node between them is pulled to
VSS by every active row and never shares charge with RBL.

The netlist, the benches and the layout are generated from
``sizing/sky130.toml`` by ``cells/generate.py`` and ``python -m
temsa.layout``. Device names follow Fig. 3(b) of the reference paper.

replica_8t is the timing replica of the column. It has the devices and sizes
of bitcell_8t with QB tied to VSS, so its own M4 holds Q at VDDC as in an
array cell storing 1, and the gate of its M7 dips with Q when RWL rises. It
has the same ports. Its schematic is generated beside the array cell from the
same record, and its layout is drawn by the same generator with QB strapped
to VSS, in the same outline.

2. Ports
========

The ports are listed in the order of the subcircuit.

====== ========= ===================================================
port   layer     function
====== ========= ===================================================
WBL    met2      write bitline, Q side
WBLB   met2      write bitline, QB side
RBL    met3      read bitline
WWL    met1      write wordline
RWL    met1      read wordline
VDDC   met1/met2 core supply, also ties the n-well
VSS    met1/met2 ground, also ties the substrate
====== ========= ===================================================

Q and QB are labelled on met1 so that a bench can force them on the extracted
netlist (``xdut.q``). The replica labels Q only, because its QB is VSS.

3. Layout
=========

The cell is drawn by ``temsa/layout/bitcell_8t.py`` on the project's own
device primitives, with the logic rules of the kit and no SRAM exception. The
storage core lies on the left and the read port on the right, as one
diffusion column that runs up the cell: the VSS contact, M8, M7 and the RBL
contact. M7 is contacted on its left side from the li strap of Q, and M8 on
the RWL rail from under the wide end of M7. In the core the n row carries
WBLB, M5, QB, M1, VSS, M3, Q, M6 and WBL, and the p row above it QB, M2,
VDDC, M4 and Q. The write wordline contacts lie beside the narrow access
diffusion, the cross-coupled gates are contacted in the band between the
rows, and the n-well tap sits in that band left of the p row. The substrate
tap lies under the n row and is joined on li to the VSS contacts of the core
and the read column.

The cell box is the tiling pitch. Rows alternate mirrored about the
horizontal edges, which carry the VSS rail at the bottom and the VDDC rail at
the top. Each cell draws its half of a rail, 0.30 um of met1, so a rail
shared by two rows is 0.60 um wide and centred on the edge. The met2 tracks
WBLB, VDDC, VSS and WBL and the met3 track RBL run from edge to edge and join
by abutment. The taps are not shared. A tap that met the edge would need its
implant, and the n-well tap its well, beyond the cell box, so each cell
carries its own taps. The left and right edges also abut a mirrored
neighbour.

RBL is shielded from RWL, which rises under every active row while a row
storing 0 must leave RBL alone. The RBL track (met3, 0.30 um) runs over a
strip of met2 tied to VSS, which spans the cell from 0.14 um right of the WBL
track to the right edge and from the bottom edge to 0.14 um under the via
stack of RBL's contact near the top. The strip joins the VSS rail through a
via at the bottom edge and merges with that of the mirrored row. Two more
shapes keep Magic's extraction from finding a path around the strip. A VSS
stub of met3 lies 0.30 um left of RBL across the RWL band, tied through via2
to a met2 flag of the VSS track, because the extractor spreads the fringe of
a met3 edge over 8 um and would otherwise reach the RWL rail through the gaps
between the met2 tracks. The li strap of Q runs on over M7's gate under the
RBL contact, so that the contact's li faces Q rather than the M8 contact on
RWL. The coupling of RBL to the other nets of one extracted bitcell_8t is
listed below, with RBL on met2 before the shield and on met3 after it.

========= ============== =============
net       met2 RBL, aF   met3 RBL, aF
========= ============== =============
RWL       46.2           0
tail      4.2            0
WWL       55.5           15.5
WBL       247.4          60.0
Q         101.9          103.2
VDDC      103.3          98.9
VSS       241.4          674.8
total     801            960
========= ============== =============

Magic reports no coupling of RBL to RWL or to the tail after the shield.
The RBL tracks of two mirrored neighbours lie 1.24 um apart.

The table gives the outline of both cells and what sets it.

========= ======== ====================================================
dimension size, um set by
========= ======== ====================================================
width     3.67     core n row (four contacted gates, widened by the step
                   from the 0.42 um access devices to the 0.84 um
                   pull-downs and by the cross-coupled gate contacts),
                   difftap.3 to the read column, M7's 0.84 um width, its
                   poly end cap and half of poly.2
height    3.395    read column: contact, M8 (0.30), width step (0.325),
                   M7 (1.93) and contact, with half of difftap.3 at each
                   end; the core needs 3.39
area      12.46    -
========= ======== ====================================================

The core's height is the substrate tap and the RWL rail under the n row
(poly.6 holds the n gates 0.30 um from the tap), the n row, the band with the
two cross-coupled gate contacts, which overlap in x and so stand two pads and
poly.2 apart, the p row, and the end caps of the p gates with half of poly.2
to the mirrored row.

bitcell_stack is one column of four rows: bitcell_8t, bitcell_8t mirrored,
replica_8t and replica_8t mirrored, on the cell pitch. It shares WBL, WBLB,
RBL, VDDC and VSS and keeps WWL0 to WWL3 and RWL0 to RWL3 apart. Its GDS
holds the rows flattened, and its schematic places the two cells. It is
listed for sign-off to check the abutment of the rows.

4. Sizing
=========

The sizing was written by the refinement (``python -m temsa.refine --kit
sky130``, seed 130), which kept the first-order core and sized the read port
on a bench of whole cells and on mismatch samples of the read stack. The run
and its search are described in the document Sizing refinement on SKY130. The
table gives the drawn sizes.

====== ====== ========= ==========================
device type   W / L, um function
====== ====== ========= ==========================
M1, M3 nfet   0.84/0.15 pull-down
M2, M4 pfet   0.42/0.15 pull-up
M5, M6 nfet   0.42/0.15 write access
M7     nfet   0.84/1.93 read pull-down, sets most of the read current
M8     nfet   0.42/0.30 read access switch
====== ====== ========= ==========================

The VDD_cim ratio is 0.780, so VDD_cim is 1.404 V at 1.80 V, and the
detector swing of the column is 0.25 vdd. The read stack carries 23.6 uA at
tt, 17.7 uA at ss_cold, 26.7 uA at ff_hot and 12.8 uA at fs_hot (schematic,
DC with RBL at vdd, from the same run). Two read-port budgets are missed by
the chosen sizing and stay open (section 6).

5. Measurements
===============

The short bench draws the hold butterfly (VDDC at VDD_cim, WWL low) and the
6T read butterfly (WWL, WBL, WBLB and VDDC at vdd) in one DC sweep, forcing Q
and then QB of separate copies of the cell. The write margin comes from two
more copies whose low write bitline falls from vdd to -0.25 vdd in 1 us,
starting from the old state, and is the bitline level at which the storage
node passes vdd / 2. The lesser of the two write directions is reported. The
figures are computed by ``temsa.snm`` and ``temsa.write_margin`` in the post
script ``benches/short_post.py``.

The sharing bench holds sixteen cells that store 0 on a 40 fF RBL, which is
precharged to vdd by a kit pfet released at 0.5 ns. RWL rises at 1 ns and
stays high. The change of RBL is read from the foot of the wordline edge to
the opening of the isolation switches, one loop delay after the detector's
trip on a replica line, before the wordlines fall.

6. Results
==========

The figures below are from ``signoff run signoff/cim_column_sky130.toml`` on
the layout of section 3, on the netlist that Magic extracted from it
(parasitics "c"). bitcell_8t, replica_8t and bitcell_stack pass drc, lvs and
pex.

================ =========== ======= ========== =========
row              limit       worst   corner     state
================ =========== ======= ========== =========
hold_snm         120 mV      451.7   sf_cold    met
hold_snm_vs_6t   0 mV        62.3    fs_hot     met
write_margin     200 mV      378.9   fs_hot     met
zero_row_sharing +-4 mV      -1.17   ff_hot     met
tracking_error   +-0.1 step  -0.053  sf_cold    met
dip_of_q         0 mV        44.3    tt         met
================ =========== ======= ========== =========

The cell measures 3.67 um by 3.395 um (12.46 um2), and the wiring capacitance
is 7.59 fF for bitcell_8t, 7.33 fF for replica_8t and 28.83 fF for
bitcell_stack. With RBL on met2 across the RWL rail, the same outline had
6.65 fF, 6.39 fF and 25.08 fF, write_margin was 380.2 mV, and RBL rose by
19.0 to 25.0 mV in the zero-row figure. The former drawing of the same
sizing, with the read port in a band under the core, measured 4.41 um by
6.325 um (27.89 um2) with 7.17 fF of wiring, and its rows were 451.7 mV,
62.3 mV, 379.4 mV and -34.5 mV at the same corners. With the former read port
(M7 1.68/9.79, M8 0.42/0.15, ratio 0.725) the cell measured 12.27 um by
7.165 um (87.91 um2), and the rows were 421.7 mV at sf_cold, 13.6 mV at
fs_hot, 374.3 mV at fs_hot and -55.1 mV at ff_hot.

The sharing row is a project row, not part of the specification. Charge
sharing through the read port is gone, because M7 sits on RBL. With RBL
shielded from RWL, the zero-row figure is -0.20 mV at tt, +0.01 mV at
ss_cold, -1.17 mV at ff_hot, +0.00 mV at sf_cold and -0.76 mV at fs_hot.

The fault low_vdd_cim (the record's ratio lowered to 0.60) was caught by
hold_snm_vs_6t in the same run, at -100.05 mV at fs_hot.

7. Read port on whole cells
===========================

The read port was run on the schematic by ``python -m temsa.readruns --kit
sky130`` (through ``make doc``, output in ``doc/readport_sky130.txt``) on the
tree of the commit that brought in the resized record. Eight bitcell_8t
storing 1 discharge RBL and eight replica_8t discharge TBL, each line loaded
by 40 fF and precharged by a kit pfet released before RWL rises in 20 ps. A
third line carries eight replicas whose M7 gate is tied to VDDC. The detector
trips when TBL falls by 0.25 vdd, and the step is the fall of RBL 100 ps
later over eight. The tracking error is RBL less the replica line at the trip,
in that step, and the dip column gives the least level of Q less VDD_cim / 2
and less half the hold SNM.

======== ========= ======= ======== ========= ========= ========
corner   window ps step mV matched  tied gate least Q V dip mV
======== ========= ======= ======== ========= ========= ========
tt       399       102.8   -0.020   +5.26     0.970     -32
ss_cold  560       80.5    -0.077   +9.56     0.886     -18
ff_hot   361       118.1   -0.006   +3.44     1.067     1
sf_cold  568       78.8    -0.076   +12.46    0.829     -29
fs_hot   565       78.2    -0.010   +3.58     0.932     61
======== ========= ======= ======== ========= ========= ========

The matched replica tracks the array cell within 0.08 step at every corner,
against the budget of 0.1 step. A replica with a tied gate leads the array
cell by 3.4 to 12.5 steps, because its M7 keeps its full gate drive while the
array cell's Q dips, which is finding R11 of the design review. The dip of Q
misses its budget at tt, ss_cold and sf_cold, by up to 32 mV at tt, and is
listed in ``signoff/pending``.

The read-port mismatch was taken from 1,000 read stacks at ss_cold on the
kit's mismatch sections (RBL and RWL at vdd, M7's gate at VDD_cim, seeds 130
and 131 in two halves). The results are listed below.

======================================== ==========
figure                                   value
======================================== ==========
mean current                             17.71 uA
sigma of the current                     1.208 %
sampling error of that sigma             2.2 %
3 sigma at k = 7                         0.124 step
the same at sigma plus 3 sampling errors 0.133 step
hand sigma from the model's mismatch     1.052 %
======================================== ==========

Both lie under the budget of 0.2 step. The hand sigma adds the threshold
sigma of M7 and M8 from the kit's mismatch parameter, each times the current's
sensitivity to its gate in a DC run without mismatch. The samples lie 15 %
over it, inside the 20 % that the check allows.

8. Bench time
=============

Each bench runs once per corner and loads the models once. The times below
are wall-clock seconds of the extracted decks of the sign-off run on the
former drawing, each run again alone three times, one ngspice process with
one thread per run, and the median taken. The machine was otherwise idle.

======== ======= =======
corner   short   sharing
======== ======= =======
tt       0.79    1.03
ss_cold  0.76    1.20
ff_hot   0.71    1.14
sf_cold  0.71    0.93
fs_hot   0.67    1.05
======== ======= =======
