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
   is the least ratio at which every row below is met at all five corners,
   then the least area.

The rows of the second step and their guards are listed below. The read-port
rows are budgets of the column (TEMSA Architecture, section 2.4), not rows of
the specification.

====================== ============================================ ==========
row                    bound                                        guard
====================== ============================================ ==========
hold_snm               specification floor                          10 mV
hold_snm_vs_6t         specification floor                          10 mV
write_margin           specification floor                          20 mV
M7 width               at least two minimum widths                  none
M7 overdrive           100 mV over threshold at ss_cold             10 mV
least step             60 mV, the SKY130 design target              5 mV
largest step           vdd / 16 at the corner's vdd                 5 mV
tracking error         0.1 step either side                         0.02 step
dip of Q               least Q at least half the hold SNM over      10 mV
                       VDD_cim / 2
narrow M7 step         under 40 mV at one corner at least           5 mV
read-port mismatch     0.2 step at 3 sigma, k = 7                   0.02 step
====================== ============================================ ==========

The read port is scored on a bench of whole cells at every corner, in the
same ngspice process as the hold and 6T butterflies and the write ramps. Eight
bitcell_8t storing 1 discharge one line and eight replica_8t a second, each
line loaded by 40 fF and precharged to vdd by a kit pfet of 1/0.15 um that is
released 0.5 ns before the shared read wordline rises in 20 ps. The detector
trips when the timing line falls to (1 - swing) vdd, and the isolation
switches open a loop delay later. The step is the fall of the array line
from vdd at that instant over eight, and the tracking error is the array line
less the timing line at the trip, in that step. The loop delay is an
estimate of 100 ps at every corner (three gate delays at tt) until the
column's own loop is simulated. A slower loop at ss_cold only raises the
least step, and a faster one at ff_hot only lowers the largest, so one value
errs on the safe side at both ends. The swing is chosen for each candidate as
the least one from 0.25 to 0.40 vdd, in steps of 0.01, that gives every
corner a step of 65 mV. The dip of Q is read on an array cell. The narrow M7
step is the step times the read current of a stack with M7 at the minimum
width over that of the drawn stack, both in DC with RBL at vdd.

The read-port mismatch is taken from 200 read stacks in DC at ss_cold on the
kit's mismatch sections (``ss_mm``), RBL and RWL at vdd and the gate of M7 at
VDD_cim. Two ngspice processes hold 100 stacks each and set their seeds (130
and 131) before every reset, because ngspice draws new mismatch at each one.
Every candidate therefore sees the same samples. The sigma of the current over
its mean is taken to the step error at k = 7 by 3 times sqrt(8 + 15 / 4).

When no candidate meets every read-port row, the engine takes the one that
meets the specification rows and misses the others by the least summed share
of their scales, and prints and records the misses. A candidate that misses a
specification row is never taken.

Each step runs an optuna TPE search with a fixed seed and a bounded count of
trials, then a bounded scipy Powell search limited by a count of evaluations.
Step two ends with a descent on the size and ratio grid, bounded by a count of
steps. One ngspice process per corner loads the models once and takes each
candidate by alterparam and reset, and drops its plots after each one. The
seven processes run in parallel, one thread each, in their own run folders. A
candidate without a hold eye or with a failed write is infeasible. A run that
errors or prints an unparsed line fails the evaluation, and that corner's
process is started again.

2. Run
======

The record ``sizing/sky130.toml`` was written by ``python -m temsa.refine
--kit sky130`` (seed 130, 7 cores, 16 and 12 core trials and iterations, 60
and 100 port trials and iterations, 40 grid steps) on the tree of the commit
that added this section. It scored 24 core and 157 port candidates in 181
evaluations with no restart, in 20 min 41 s of wall time.

The core did not move: beta 2 with minimum access and pull-up widths was the
least area and wrote at every corner. The port step cut M7 to two minimum
widths and about a fifth of its length, lengthened M8 and raised the ratio.

============== ========== ==========
value          start      refined
============== ========== ==========
M1, M3 W/L     0.84/0.15  0.84/0.15
M2, M4 W/L     0.42/0.15  0.42/0.15
M5, M6 W/L     0.42/0.15  0.42/0.15
M7 W/L         1.68/9.79  0.84/1.93
M8 W/L         0.42/0.15  0.42/0.30
VDD_cim / VDD  0.725      0.780
detector swing none       0.25 vdd
============== ========== ==========

At the nominal 1.80 V, VDD_cim went from 1.305 V to 1.404 V. The run printed
the figures below for the chosen candidate (schematic). The step, the tracking
error and the least level of Q are those at the chosen swing, and the narrow
share is the read current with M7 at the minimum width over the drawn one.

======== ======= ========= ======== ======= ========= ======= ======= ======
corner   hold mV excess mV write mV read uA window ps step mV track   narrow
======== ======= ========= ======== ======= ========= ======= ======= ======
tt       598.9   182.2     631.0    23.60   399       102.8   -0.020  0.556
ss_cold  543.2   124.2     487.3    17.71   560       80.5    -0.077  0.541
ff_hot   587.3   215.4     754.3    26.74   361       118.1   -0.006  0.586
sf_cold  451.7   115.5     691.8    22.83   568       78.8    -0.076  0.576
fs_hot   478.5   62.3      379.6    12.81   565       78.2    -0.010  0.542
======== ======= ========= ======== ======= ========= ======= ======= ======

The read-port rows of the same candidate are listed below.

===================== =================== ===============================
row                   worst               bound
===================== =================== ===============================
least step            78.2 mV, fs_hot     at least 65 mV
largest step          5.6 mV under        under vdd / 16 less 5 mV
                      vdd / 16, ff_hot
tracking error        -0.077 step,        0.08 step either side
                      ss_cold
dip of Q              Q least 31.9 mV     at least 10 mV over the floor
                      under the floor, tt
narrow M7 step        42.4 mV, fs_hot     under 35 mV at one corner
read-port mismatch    0.121 step (sigma   at most 0.18 step
                      1.17 %), ss_cold
M7 overdrive          595 mV, ss_cold     at least 110 mV
===================== =================== ===============================

No candidate met every read-port row, so the engine took the one with the
least summed shortfall, which misses two. The dip of Q misses its budget (the
least level of Q at least half the hold SNM over VDD_cim / 2) at tt, where Q
falls from 1.404 V to 0.970 V. The step with M7 at the minimum width stays at
42.4 mV at fs_hot, over the 40 mV that the narrow read pull-down fault needs.
The engine takes that step from the DC current share. The fault run on whole
cells (``python -m temsa.readruns``, section 6 of the SKY130 8T bitcell
datasheet) gives 55.3 mV at fs_hot and more at the other corners, because a
narrow M7 also pulls Q down less when RWL rises, so the DC share understates
the fault's step.
The hold SNM rows no longer bind: at 0.780 the hold SNM at fs_hot is 62.3 mV
over the 6T read SNM, and the ratio was raised because Q then sits higher
against the dip floor.

The engine scores the dip on the schematic, whose devices carry no drain
areas. On the extracted cells of the sign-off run the storage node also
carries the junctions of M3, M4 and M6 and its wiring, and the least level of
Q clears its bound at every corner (44.3 mV at tt), so the project row
dip_of_q is met there while the engine's budget is not.

The two misses pull against each other. With the swing at its floor of
0.25 vdd, the step at the slow corners is 50.6 mV from the swing and the rest
from the 100 ps loop, so the least step cannot fall much under 78 mV without a
lower read current. With M7 at two minimum widths, M8 in series keeps the
current share of a minimum M7 at 0.54 or more, which leaves 42 mV. A lower
current needs a longer M7, and a wider M7 needs a longer one for the same
current, and both deepen the dip of Q. Two more runs from the refined record
(``--seed 131`` and ``--seed 132``, each with 120 and 150 port trials and
iterations and 60 grid steps, written to a scratch record) took different
paths through the box and both ended at M7 0.84/1.90 with M8 0.42/0.30 and
ratio 0.78, with a dip of Q 30.1 mV under the floor, a narrow step of 42.7 mV
and the largest step exactly at its guard. The record of the seed 130 run was
kept. The rows stay open in ``signoff/pending``. They
are budgets of the column, and their real bound comes with the column's own
loop, detector and line load.

3. Sign-off on the rebuilt cell
===============================

The netlists, the benches and the layout were rebuilt from the record (``make
cells layout``) and ``signoff run signoff/cim_column_sky130.toml`` was run on
the tree of the commit that added this section. bitcell_8t passes drc, lvs
and pex, and the three bitcell rows are met at all five corners on the
extracted netlist.

================ ========= ======= =========
row              limit     worst   corner
================ ========= ======= =========
hold_snm         120 mV    451.67  sf_cold
hold_snm_vs_6t   0 mV      62.30   fs_hot
write_margin     200 mV    379.37  fs_hot
================ ========= ======= =========

The cell shrank from 12.27 um by 7.165 um (87.91 um2) to 4.41 um by 6.325 um
(27.89 um2), and its wiring capacitance from 12.95 fF to 7.17 fF. The fault
low_vdd_cim, whose patch now moves the ratio from 0.780 to 0.60, was caught by
hold_snm_vs_6t at -100.05 mV at fs_hot. The sharing row, which still reads RBL
after the wordline pulse, moved from -55.1 mV to -34.5 mV at ff_hot and stays
open.

4. Read-port figures against a second method
============================================

``python -m temsa.readruns --kit sky130`` (run by ``make doc``, output kept in
``doc/readport_sky130.txt``) repeats the whole-cell bench of the record at
every corner with a third line of eight replicas whose M7 gate is tied to
VDDC, draws 1,000 read stacks at ss_cold, and compares two kinds of figure
that sign-off does not simulate with a second method.

- The read-stack sigma of the samples is compared with a hand sum: the
  threshold sigma of each device from the kit's mismatch parameter
  (3.356 mV um over the square root of W L, times the model's geometry
  factor) times the sensitivity of the read current to that device's gate,
  taken from a DC run without mismatch. The two must agree within 20 %.
- The tracking error, the step and the least level of Q of the engine's run
  at tt are read again by ngspice ``meas`` statements on a fresh run of the
  same bench, within 0.02 step, 1 % and 2 mV.

5. Benchmark
============

``python -m temsa.refine --kit sky130 --benchmark 12`` scored twelve
candidates around the record (drawn with seed 130) at the five corners and on
the mismatch samples, on 7 cores, first on the persistent engine and then with
a fresh ``ngspice -b`` process per corner, per mismatch half and per
candidate, which loads the models each time. It was run once, alone on the
machine, on the tree of the commit that added this section.

============ ======== ======================
engine       seconds  evaluations per minute
============ ======== ======================
persistent   84.7     8.5
fresh        152.3    4.7
============ ======== ======================

The persistent engine made 1.80 times as many evaluations per minute (9.3 per
minute after its first evaluation, which carries the model loads). The
figures of both engines were equal to 0.001 mV, and the read-stack sigma to
0.0001 % of the mean, because both set the same seeds before drawing the
samples. The ratio fell from 4.43 on the former scoring, because the
whole-cell transient and the reset of the 400 mismatch devices now take most
of each evaluation. This is one run, not a timed test, and it was not
repeated.
