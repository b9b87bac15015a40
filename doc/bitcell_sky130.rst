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
DC with RBL at vdd, from the same run). Two of the engine's read-port
budgets, both scored on the schematic, are missed by the chosen sizing and
stay open (section 7).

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

The sharing bench holds three lines of 40 fF, each precharged to vdd by a
kit pfet released at 0.5 ns, under one read wordline that rises at 1 ns and
stays high. The first carries sixteen bitcell_8t storing 0, the second eight
bitcell_8t storing 1 and the third eight replica_8t. The detector trips when
the replica line has fallen by the record's swing (0.25 vdd), and the
isolation switches open one loop delay (100 ps) later, before the wordlines
fall. The post script ``benches/sharing_post.py`` reads three figures from
the waves.

================= ==========================================================
figure            definition
================= ==========================================================
rbl_drop_mv       fall of the zero-row line from the foot of the wordline
                  edge (1 % of vdd) to the opening of the switches
tracking_steps    array line less the detector's level at the trip, in
                  steps (the array line's fall at the opening over eight)
dip_clear_mv      least level of Q in the first array cell after RWL rises,
                  less VDD_cim / 2 and half the hold SNM of the same cell
================= ==========================================================

The hold SNM of the last row is drawn in the same deck by a DC butterfly at
VDD_cim, so that each corner's bound comes from that corner. The 50 % point of
the wordline edge is not used for the zero-row figure, because the edge kicks
RBL for some 30 ps and that point would read the kick rather than the level
before it.

6. Results
==========

The figures below are from ``signoff run signoff/cim_column_sky130.toml`` on
the tree of the commit that took the zero-row row off ``signoff/pending``,
with the layout of section 3, on the netlist that Magic extracted from it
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

The three sharing rows are project rows, not part of the specification.
Charge sharing through the read port is gone, because M7 sits on RBL. With
RBL shielded from RWL, the zero-row figure is -0.20 mV at tt, +0.01 mV at
ss_cold, -1.17 mV at ff_hot, +0.00 mV at sf_cold and -0.76 mV at fs_hot. The
tracking error lies between -0.053 and -0.007 step. The dip of Q clears its
bound by 44.3 mV at tt and more elsewhere, while the same bench on the
schematic misses it by up to 31.9 mV (section 7). The extracted storage node
carries the drain junctions of M3, M4 and M6 and its wiring, which the
schematic leaves out, and Q falls by some 75 mV less.

The cell is compared below with two cells of the kit's SRAM library, whose
sizes are read from their LEF abstracts. Both are drawn under the SRAM rule
exceptions, which the logic rules used here do not allow, and M7 of
bitcell_8t alone is 0.84 um by 1.93 um.

=============== ==================================== ============ =========
cell            name                                 size, um     area, um2
=============== ==================================== ============ =========
this 8T cell    bitcell_8t (logic rules)             3.67 x 3.395 12.46
OpenRAM 8T cell sky130_fd_bd_sram__openram_dp_cell   3.12 x 1.975 6.16
kit 6T cell     sky130_fd_bd_sram__sram_sp_cell      1.20 x 1.58  1.90
=============== ==================================== ============ =========

The OpenRAM cell is its dual-port cell, eight devices with two access pairs.
The area of bitcell_8t is signoff's stretch row cell_area, 12.45965 um2, in
the run above.

The fault low_vdd_cim (the record's ratio lowered to 0.60) was caught by
hold_snm_vs_6t in the same run, at -100.05 mV at fs_hot.

7. Read port on whole cells
===========================

The read port was run on the schematic by ``python -m temsa.readruns --kit
sky130`` (through ``make doc``, output in ``doc/readport_sky130.txt``) on the
tree of the commit that brought in the revised sharing bench. Eight bitcell_8t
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
array cell's Q dips, which is finding R11 of the design review. On the
schematic the dip of Q misses its budget at tt, ss_cold and sf_cold, by up to
32 mV at tt, which the engine's budget records in ``signoff/pending``
(temsa:sizing:refine). On the extracted cells the row dip_of_q is met
(section 6).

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

The narrow read pull-down fault draws M7 of bitcell_8t at the kit's minimum
width (0.42 um) and leaves replica_8t at 0.84 um, so the window is set as
before and only the array cells' current falls. By hand the step falls with
the width, to half, or with the DC current of a stack with the minimum M7
over that of the drawn stack (0.54 to 0.59, because M8 in series takes part
of the drive). The whole-cell bench was then run at every corner with the
narrowed array cells, in the same run of readruns.

======== ======= ============= ============= ============
corner   step mV half width mV DC share mV   fault run mV
======== ======= ============= ============= ============
tt       102.8   51.4          57.2          81.4
ss_cold  80.5    40.2          43.5          72.3
ff_hot   118.1   59.1          69.2          93.3
sf_cold  78.8    39.4          45.4          89.7
fs_hot   78.2    39.1          42.4          55.3
======== ======= ============= ============= ============

The step does not fall below 40 mV at any corner. The least is 55.3 mV at
fs_hot. A minimum-width M7 has half the gate area, so Q dips less when RWL
rises and the narrowed cell keeps more of its drive than the DC share says.
At sf_cold, where the dip is deepest, its step exceeds that of the drawn
cell. The fault as planned would therefore not fail rbl_step at the present
sizing. Its [[fault]] entry comes with the column, and the finding is kept
under R5 in the review table.

The held comparator inputs of finding R12 were run on a design bench in the
same run. RBL carries count 8 (eight bitcell_8t storing 1) and REFBL the
k = 7 reference (fifteen replica_8t on twice the load), beside the timing
line. Each line joins its held node through a CMOS switch (nfet and pfet of
1.0/0.15 um), and each held node carries 20 fF, which stand in for the held
capacitor and the comparator's input and are counted in the line's load. The
switches start to open one loop delay after the trip of the whole-cell run
at the same corner and are off 20 ps later, when RWL falls. The held nodes
are read then and 100 ps later, where the comparator would be clocked.

======== ========== ============ ============ ==============
corner   held RBL V held REFBL V RBL drift uV REFBL drift uV
======== ========== ============ ============ ==============
tt       1.289      1.359        -12.6        -12.4
ss_cold  1.276      1.310        -11.8        -11.5
ff_hot   1.289      1.397        -11.3        -16.7
sf_cold  1.287      1.320        -8.1         -7.8
fs_hot   1.183      1.232        -24.7        -27.1
======== ========== ============ ============ ==============

Both held inputs stay within 27 uV of their value from the opening of the
switches to the clock at every corner, against the 1 mV of the review. The
drifts were read from the waves and again by ngspice meas in the same run,
and the two readings agree within 5 uV. The held levels themselves lie some
0.3 to 0.5 V above the lines at the start of the opening, because a switch
of this size cannot follow a line that falls at about 3 V/ns near 1 V, where
both of its devices have little overdrive. The switches and the held
capacitor are sized with the comparator.

8. Bench time
=============

Each bench runs once per corner and loads the models once. The times below
are wall-clock seconds of the extracted decks of the sign-off run of section
6, each run again alone three times, one ngspice process with one thread per
run, and the median taken. The machine carried a load of about one other
process. The sharing bench now holds 34 extracted cells and a 4 ns transient
at 2 ps, where it held sixteen cells at 10 ps before.

======== ======= =======
corner   short   sharing
======== ======= =======
tt       0.81    3.97
ss_cold  0.74    3.74
ff_hot   0.69    4.39
sf_cold  0.59    4.40
fs_hot   0.58    4.57
======== ======= =======
