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

The sizing was written by the refinement (``python -m temsa.refine --kit
sky130``, seed 130), which kept the first-order core and shortened M7; the run
and its search are described in the document Sizing refinement on SKY130. The
table gives the drawn sizes.

====== ====== ========= ==========================
device type   W / L, um function
====== ====== ========= ==========================
M1, M3 nfet   0.84/0.15 pull-down
M2, M4 pfet   0.42/0.15 pull-up
M5, M6 nfet   0.42/0.15 write access
M7     nfet   1.68/9.79 read pull-down, sets the read current
M8     nfet   0.42/0.15 read access switch
====== ====== ========= ==========================

The VDD_cim ratio is 0.725, so VDD_cim is 1.305 V at 1.80 V (1.368 V at the
first-order ratio of 0.76). The refinement took the least ratio at which both
hold SNM rows clear their limits by 10 mV at all five corners; fs_hot binds,
with the hold SNM 13.6 mV over the 6T read SNM. M7's length then holds the
read current of M7 and M8 at 9.64 uA at tt, 7.45 uA at ss_cold, 10.61 uA at
ff_hot and 5.12 uA at fs_hot (schematic, from the same run).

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
the tree of the commit that brought in the refined record, on the netlist that Magic extracted from
the generated layout (parasitics "c"). The cell passes drc, lvs and pex.

================ ========= ======= ========== =========
row              limit     worst   corner     state
================ ========= ======= ========== =========
hold_snm         120 mV    421.7   sf_cold    met
hold_snm_vs_6t   0 mV      13.6    fs_hot     met
write_margin     200 mV    374.3   fs_hot     met
zero_row_sharing +-4 mV    -55.1   ff_hot     unmet
================ ========= ======= ========== =========

The cell measures 12.27 um by 7.165 um (87.91 um2), set mostly by the
9.79 um channel of M7. Its wiring capacitance is 12.95 fF. Before the
refinement (M7 12 um long, ratio 0.76), in the sign-off run on the commit
before it, the cell measured 14.48 um by 7.165 um (103.75 um2), and the rows were 440.7 mV at sf_cold, 44.9 mV at fs_hot,
372.5 mV at fs_hot and -58.7 mV at ff_hot.

The sharing row is a project row, not part of the specification. Charge
sharing through the read port is gone, because M7 now sits on RBL. A design
run of an earlier form of the bench (wordlines left high, RBL set by an
initial condition, schematic, tt) gave 0.03 mV with the cell as drawn, and
291 mV on a copy with M7 and M8 exchanged and the inner nodes started at 0 V
(not committed). RBL still rises after the wordline pulse, by 9 to 55 mV on
the extracted cell. Each wordline edge kicks the node between M7 and M8, and
the kit's model carries that kick to RBL through the 16 um2 gate of the
9.79 um long M7. A one-cell schematic design run at fs_hot (2.5 fF, a
sixteenth of the bitline, M7 at the first-order sizing) gave 159, 78, 17 and
2 mV for M7 lengths of 12, 4, 1 and 0.15 um. The refinement shortened M7 as
far as the read window allows at the least VDD_cim, and the row stays open
(finding B1 of the review table).

The fault low_vdd_cim (the record's ratio lowered to 0.60) was caught by
hold_snm_vs_6t in the same run, at -100.05 mV at fs_hot. The core is the same
as before the refinement, so the figure is the same.

6. Bench time
=============

Each bench runs once per corner and loads the models once. The times below
are wall-clock seconds of the extracted decks of the sign-off run above, each
run again alone three times, one ngspice process with one thread per run, and
the median taken. The machine was otherwise idle.

======== ======= =======
corner   short   sharing
======== ======= =======
tt       0.69    0.96
ss_cold  0.73    1.08
ff_hot   0.79    1.18
sf_cold  0.65    0.98
fs_hot   0.68    1.03
======== ======= =======
