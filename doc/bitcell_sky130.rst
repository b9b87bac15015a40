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

2. Ports
========

The ports are listed in the order of the subcircuit.

====== ========= ===================================================
port   layer     function
====== ========= ===================================================
WBL    met2      write bitline, Q side
WBLB   met2      write bitline, QB side
RBL    met2      read bitline
WWL    met1      write wordline
RWL    met1      read wordline
VDDC   met1      core supply, also ties the n-well
VSS    met1/met2 ground, also ties the substrate
====== ========= ===================================================

Q and QB are labelled on met1 so that a bench can force them on the extracted
netlist (``xdut.q``).

3. Sizing
=========

The sizing is the first-order start of the column plan, not yet refined. The
table gives the drawn sizes.

====== ====== ========= ==========================
device type   W / L, um function
====== ====== ========= ==========================
M1, M3 nfet   0.84/0.15 pull-down
M2, M4 pfet   0.42/0.15 pull-up
M5, M6 nfet   0.42/0.15 write access
M7     nfet   1.68/12.0 read pull-down, sets the read current
M8     nfet   0.42/0.15 read access switch
====== ====== ========= ==========================

The VDD_cim ratio is 0.76. It was chosen from a schematic scan of the short
bench at ratios 0.60 to 0.80 in steps of 0.04 at the five corners (a design
run whose deck added an alterparam loop, not committed). fs_hot set the floor,
with the hold SNM 9 mV over the 6T read SNM at 0.72, so 0.76 was taken. M7's
length was set by a DC probe of M7 and M8 at that VDD_cim, which gave 9.2 uA
at tt, 7.4 uA at ss_cold, 9.9 uA at ff_hot and 4.9 uA at fs_hot.

4. Measurements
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
precharged to vdd through a switch that opens at 0.5 ns. Every RWL is pulsed
from 1 ns to 4 ns, and the change of RBL is read at 5 ns, after the wordlines
have fallen, as the column's comparator would see it.

5. Results
==========

The figures below are from ``signoff run signoff/cim_column_sky130.toml`` on
the commit that added this document, on the netlist that Magic extracted from
the generated layout (parasitics "c"). The cell passes drc, lvs and pex.

================ ========= ======= ========== =========
row              limit     worst   corner     state
================ ========= ======= ========== =========
hold_snm         120 mV    440.7   sf_cold    met
hold_snm_vs_6t   0 mV      44.9    fs_hot     met
write_margin     200 mV    372.5   fs_hot     met
zero_row_sharing +-4 mV    -58.7   ff_hot     unmet
================ ========= ======= ========== =========

The cell measures 14.48 um by 7.165 um (103.75 um2), set mostly by the 12 um
channel of M7. Its wiring capacitance is 14.47 fF.

The sharing row is a project row, not part of the specification. Charge
sharing through the read port is gone, because M7 now sits on RBL. A design
run of an earlier form of the bench (wordlines left high, RBL set by an
initial condition, schematic, tt) gave 0.03 mV with the cell as drawn, and
291 mV on a copy with M7 and M8 exchanged and the inner nodes started at 0 V
(not committed). RBL still rises after the wordline pulse, by 10 to 59 mV on
the extracted cell. Each wordline edge kicks the node between M7 and M8, and
the kit's model carries that kick to RBL through the 20 um2 gate of the 12 um
long M7. A one-cell schematic design run at fs_hot (2.5 fF, a sixteenth of the
bitline) gave 159, 78, 17 and 2 mV for M7 lengths of 12, 4, 1 and 0.15 um, so
the read port has to be resized in the refinement of M7 and M8, and the row
stays open until then.

The fault low_vdd_cim (the record's ratio lowered to 0.60) was caught by
hold_snm_vs_6t in the same run, at -100.05 mV at fs_hot.

6. Bench time
=============

Each bench runs once per corner and loads the models once. The times below
are wall-clock seconds of the extracted decks of the sign-off run above, each
run again alone three times in one ngspice process with one thread, and the
median taken.

======== ======= =======
corner   short   sharing
======== ======= =======
tt       1.57    0.70
ss_cold  1.55    0.68
ff_hot   2.07    0.69
sf_cold  2.09    0.71
fs_hot   1.74    0.73
======== ======= =======
