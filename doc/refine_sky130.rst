.. ----------------------------------------------------------------------------
.. refine_sky130.rst   sizing refinement of the SKY130 8T bitcell
.. ----------------------------------------------------------------------------

===============================
Sizing refinement on SKY130
===============================

1. Method
=========

``temsa size --kit sky130`` (``python -m temsa.refine``) is stage two of the
sizing engine. It starts from the record and from the bounds that the
first-order stage prints, and runs two steps.

1. The 6T core (M1 to M6) is sized as a 6T at 1.80 V. The variables are beta
   (at or above the first-order floor of 2), the access width and the pull-up
   width. A core is feasible when its write margin is 20 mV over the
   specification's limit at all five corners, and the search takes the least
   area. The core is then frozen (design review R2).
2. Only W and L of M7 and M8 and the VDD_cim / VDD ratio vary. The objective
   is the least ratio at which hold_snm and hold_snm_vs_6t are 10 mV over their
   limits at all five corners, with M7 at least four minimum widths (R5), the
   read current at tt inside 3 to 10 uA with 5 % of the window kept at each
   end, and M7 at least 110 mV over threshold at ss_cold (R4). Among feasible
   candidates the least area wins.

Each step runs an optuna TPE search with a fixed seed and a bounded count of
trials, then a bounded scipy Powell search limited by a count of evaluations.
Step two ends with a descent on the size and ratio grid, bounded by a count of
steps. Every candidate is scored at all five corners. One ngspice process per
corner loads the models once and takes each candidate by alterparam and reset;
the processes run in parallel, one thread each, in their own run folders. A
candidate without a hold eye or with a failed write is infeasible. A run that
errors or prints an unparsed line fails the evaluation, and that corner's
process is started again. The benches in the engine are those of the short
sign-off bench, on the schematic.

2. Run
======

The record ``sizing/sky130.toml`` was written by ``python -m temsa.refine
--kit sky130`` (seed 130, 5 cores, 16 and 12 core trials and iterations, 60
and 100 port trials and iterations, 40 grid steps) on the tree of the commit
that added this document. It scored 24 core and 159 port candidates in 183
evaluations with no restart, in 3 min 30 s of wall time.

The core did not move: beta 2 with minimum access and pull-up widths was the
least area and wrote at every corner. The port step shortened M7 and lowered
the ratio.

============== ========== ==========
value          start      refined
============== ========== ==========
M1, M3 W/L     0.84/0.15  0.84/0.15
M2, M4 W/L     0.42/0.15  0.42/0.15
M5, M6 W/L     0.42/0.15  0.42/0.15
M7 W/L         1.68/12.00 1.68/9.79
M8 W/L         0.42/0.15  0.42/0.15
VDD_cim / VDD  0.760      0.725
============== ========== ==========

At the nominal 1.80 V, VDD_cim went from 1.368 V to 1.305 V. At the lowest
corner supply (1.62 V) it is 1.175 V, and at the highest (1.98 V) 1.435 V.

The run printed the figures below for the refined candidate (schematic).

======== ======== ========== ======== ======= =============
corner   hold mV  excess mV  write mV read uA M7 over Vt mV
======== ======== ========== ======== ======= =============
tt       563.4    146.8      627.7    9.64    782
ss_cold  512.3    93.3       479.9    7.45    579
ff_hot   556.4    184.5      750.3    10.61   1010
sf_cold  421.7    85.5       683.7    9.21    630
fs_hot   429.8    13.6       376.4    5.12    705
======== ======== ========== ======== ======= =============

fs_hot binds: the hold SNM there is 13.6 mV over the 6T read SNM, and the
next ratio step down (0.720) leaves less than the 10 mV guard. The read current
at tt sits at the top of its window less the guard, so M7 is as short as the
window allows at this ratio.

3. Sign-off on the rebuilt cell
===============================

The netlist, the benches and the layout were rebuilt from the record (``make
cells layout``) and ``signoff run signoff/cim_column_sky130.toml`` was run on
the tree of the commit that added this document. bitcell_8t passes drc, lvs
and pex, and the three bitcell rows are met at all five corners on the
extracted netlist.

================ ========= ======= =========
row              limit     worst   corner
================ ========= ======= =========
hold_snm         120 mV    421.69  sf_cold
hold_snm_vs_6t   0 mV      13.60   fs_hot
write_margin     200 mV    374.30  fs_hot
================ ========= ======= =========

The cell shrank from 14.48 um by 7.165 um (103.75 um2) to 12.27 um by
7.165 um (87.91 um2), and its wiring capacitance from 14.47 fF to 12.95 fF.
The fault low_vdd_cim was caught by hold_snm_vs_6t at -100.05 mV at fs_hot.

4. Read-port kick
=================

The shorter M7 reduces, but does not remove, the lift of RBL through M7's
channel charge (finding B1 of the review table). The refine run gives a lift
of 385 mV for one stored-1 cell on a precharged 40 fF RBL at tt, where the
same bench gave 535 mV for the 12 um M7 at 0.76. The sharing row moved from
-58.7 mV to -55.1 mV at ff_hot on the extracted cell (values from the sign-off
run above: tt -25.4, ss_cold -9.0, ff_hot -55.1, sf_cold -11.7, fs_hot
-38.5 mV), against a project limit of 4 mV either side.

The search cannot go further within the plan. With W / L set by the read
window at VDD_cim, M7's gate area is W squared over W / L, which is least at
the least width, and R5 fixes that width at four minimum widths. The refined
gate area is 16.4 um2 (1.68 um by 9.79 um) against 20.2 um2 before. Closing
the row needs a decision on the plan: a larger bitline load, a lower VDD_cim
with a new 6T reference, a keeper on RBL, or the read wordline raised before
the precharge switch opens. The row stays open in ``signoff/pending``.

5. Benchmark
============

``python -m temsa.refine --kit sky130 --benchmark 12`` scored twelve
candidates around the record (drawn with seed 130) at the five corners on 5
cores, first on the persistent engine and then with a fresh ``ngspice -b``
process per corner and candidate, which loads the models each time. It was run
once on the tree of the commit that added this document.

============ ======== =====================
engine       seconds  evaluations per minute
============ ======== =====================
persistent   15.5     46.5
fresh        68.7     10.5
============ ======== =====================

The persistent engine made 4.43 times as many evaluations per minute (63.6
per minute after its first evaluation, which carries the model loads). The
figures of both engines were equal to 0.001 mV. This is one run, not a timed
test, and it was not repeated.
