.. ----------------------------------------------------------------------------
.. strongarm_sky130.rst   SKY130 StrongARM comparator datasheet
.. ----------------------------------------------------------------------------

==============================
StrongARM comparator on SKY130
==============================

1. Design
=========

strongarm is the comparator of the column together with its two isolation
switches. While SAMPLE is high, each CMOS switch joins a line (INP for REFBL,
INN for RBL) to its held node (HP, HN), which carries an nfet gate of
40 fF as held capacitor. SAMPLE falls at the detector's trip, both switches
open together, and the comparator is clocked on the held levels, so the
falling bitlines and the comparator's kickback do not reach each other.

The comparator is a StrongARM latch on sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8. CLK high turns on the tail. The input pair
discharges DP and DN, the cross-coupled nfets and pfets regenerate OP and ON,
and four pfets precharge DP, DN, OP and ON to VDD while CLK is low. OP and ON
drive inverters, so both see the same load whatever the output latch holds.
The inverters set a NOR latch, which holds OUT through the reset. OUT is high
when HP was above HN at the clock.

The netlist, the offset bench and the layout are generated from
``sizing/strongarm_sky130.toml`` by ``cells/generate.py`` and ``python -m
temsa.layout``.

The ports are listed in the order of the subcircuit.

====== ====== ===========================================================
port   layer  function
====== ====== ===========================================================
INP    met1   line side of the first switch, REFBL in the column
INN    met1   line side of the second switch, RBL in the column
SAMPLE met1   high closes both switches, an inner inverter drives the pfets
CLK    met1   high evaluates, low resets
OUT    met1   high when HP was above HN at the last clock
OUTB   met1   complement of OUT
VDD    met1   supply, also ties the n-wells
VSS    met1   ground, also ties the substrate and the guard ring
====== ====== ===========================================================

HP and HN are labelled on met1 in the top cell, so a bench can read the held
levels on the extracted netlist.

2. Sizing
=========

The record holds the devices below, widths and lengths in um. The input pair
is four units, two per side.

========== ====== ====== =====================================================
device     W      L      use
========== ====== ====== =====================================================
input      4.0    0.50   one unit of the pair, 4.0 um2 per side
tail       1.0    0.50   clocked tail
latch_n    3.0    0.30   cross-coupled nfets
latch_p    1.5    0.30   cross-coupled pfets
reset      1.0    0.15   precharge of DP, DN, OP and ON
switch_n   1.5    0.15   nfet half of each switch
switch_p   3.0    0.15   pfet half of each switch
hold       4.0    1.20   held capacitor, gate on HP or HN
logic_n    0.84   0.15   inverters and NOR latch
logic_p    0.84   0.15   inverters and NOR latch
========== ====== ====== =====================================================

``python -m temsa.comparator --kit sky130`` sizes the pair from the kit's
threshold mismatch (3.356 mV um over the square root of the gate area, with
the kit's geometry factor). Four fifths of the 15 mV design target, taken as
three sigma of the pair, gives a unit of 2.25 / 0.50 um. The unit was widened
and the tail made long because of the k = 0 common mode, where the held
inputs sit near VDD. There the pair leaves saturation before the latch nfets
turn on, and a threshold step on one latch nfet reaches the input as 0.6 to
1.2 of itself, against 0.1 to 0.2 at the k = 7 common mode (schematic, a
20 mV source in series with one gate at a time, tt). A wider pair and a
weaker tail lower the pair's overdrive and raise its gain ahead of the latch.

Each sizing below was run with 40 mismatch samples of the schematic at tt on
the offset bench (``signoff sim ... offset --schematic --samples 40``,
decisions every 2 ns unless stated), with the figure of the specification's
row (the mean's magnitude plus three sigma) at each common mode. Sizes not
named are those of the table above.

=================================================== ======= ========= =========
sizing                                              samples k = 0, mV k = 7, mV
=================================================== ======= ========= =========
input 2.5, tail 4.0 / 0.15, latch_n 1.5, hold 2.0   12      53.4 [1]_
input 2.5, latch_n 1.5, hold 2.0                    16      27.4      14.7
latch_n 1.5                                         40      21.2      10.6
input 5.0, hold 5.0, latch_n 1.5                    40      19.7      10.1
the record                                          40      17.6      12.7
switches 3.0 / 6.0                                  40      22.5      11.9
switches 3.0 / 6.0, tail 0.8, input 4.0 / 0.4       40      24.7      15.2
latch_n 3.0 / 0.5                                   40      18.9      19.5
switches 4.0 / 8.0                                  40      26.2      11.3
switches 4.0 / 8.0, hold 2.0                        40      26.9      66.5
the record, decisions every 3 ns                    40      17.4      8.8
the record, final bench [2]_                        40      17.3      8.3
latch_n 3.0 / 0.5, final bench                      40      18.3      8.2
latch_n 4.0 / 0.5, final bench                      40      18.2      8.1
tail 0.6 / 0.5, final bench                         40      15.9      8.2
tail 0.6 / 0.8, final bench                         40      14.7      8.2
=================================================== ======= ========= =========

.. [1] the worse of the two common modes in each sample, as the row takes it
.. [2] decisions every 4 ns, the fine and coarse ramp and the line-differential
   reading of section 4

Wider switches raise the mean at k = 0, because the pfet's channel charge
splits between the held node and a line of 80 fF on one side and 40 fF on the
other. A smaller held capacitor lets the pair's channel charge pull the held
nodes further at the clock, which slows the decision at k = 7 until it runs
past the clock phase.

3. Layout
=========

The cell is drawn by ``temsa/layout/strongarm.py`` on the project's own
device primitives and measures 8.92 um by 27.915 um (249.0 um2). It is five device rows, from the
bottom: the input pair in its guard ring, the tail with the latch nfets and
held capacitors, the switch nfets with the logic nfets, the reset and latch
pfets, and the switch pfets with the logic pfets. It is routed by hand on
li, met1 and met2.

The pair is one row of two diffusion islands, DP, XA1, TAIL, XB1, DN and DN,
XB2, TAIL, XA2, DP, in the order A B B A, so that both sides share one
centroid and DP and DN each get two equal drain regions. A dummy device of
the unit's size, with every terminal on VSS, stands on its own island at each
end. A closed ring of substrate tap, with li, mcon and a met1 VSS ring over
it, encloses the row and its dummies and nothing else. Every unit is drawn at
the length of its own record entry, so the short-input fault draws a legal
layout.

The two halves are mirrored about the vertical centre line. Nets that reach
more than one channel rise on met2 slots mirrored for the two halves, and
where a mirrored pair must cross in a channel its tracks lie between supply
shields. The extracted couplings of each mirrored pair (HP and HN, DP and DN,
OP and ON, OPB and ONB, OUT and OUTB, INP and INN) to any other net agree
within 0.033 fF, and their totals within 0.022 fF. The layout's first draft
had 0.70 and 0.54 fF from CLK to OP and ON and 0.73 and 0.16 fF from OUTB to
OP and from OUT to ON, which gave the extracted comparator -4.66 mV of offset
at k = 0 with nominal models, against +0.56 mV on the schematic. The drawn
cell gives +2.00 mV at k = 0 and +0.62 mV at k = 7 (bisection, tt). With the
mirrored net names swapped in the extracted netlist the same run gives
+2.78 and +1.75 mV, so the layout's own asymmetry is about 0.4 to 0.6 mV.
Most of the rest comes from equal couplings of INP and INN (to SAMPLEB and
to the held nodes) meeting the bench's unequal lines, 80 fF against 40 fF.

4. Offset
=========

The offset bench (``benches/sky130/offset.sp``, from
``benches/templates/offset.sp.j2``) drives INP and INN from 80 fF and 40 fF
lines, each through a resistor of 80 ps time constant, and lets the comparator
sample and decide every 4 ns (1.3 ns of sampling, clock 100 ps after the
opening, 2.3 ns of evaluation). The differential input rises by one level
per decision, in steps of 2 mV from -30 to +30 mV and of 30 mV from there out
to 300 mV either way, 49 decisions in all. It moves only after a decision's
opening, so each line settles on its level for a whole period. The ramp lies
between a first decision with INP pulled 0.4 V low and a last one with INN
pulled 0.4 V low, so OUT rises exactly once. The flip point is the mean of
the line differentials at the openings of the first decision that sets OUT
and of the one before it, which the deck reads with meas at set times. An
offset past 300 mV reads beyond 300 mV and never as a pass, and one that
never sets OUT leaves the measurement empty, which fails the run. One run of the deck is one mismatch sample, with a
transient at each common mode, and prints offset_k0_mv, offset_k7_mv and the
worse of the two as offset_mv. The common mode of k = 0 is vdd less half the
least step (the detector's swing over sixteen), 0.984 vdd, and that of k = 7
is vdd less 7.5 steps of the largest step (vdd / 16), 0.531 vdd.

``tests/test_offset_bench.py`` runs the bench on a behavioural comparator
with set offsets. It reads them within 1 mV on the fine ramp and within
15 mV on the coarse one, takes the worse of unequal offsets in either order,
reads an offset past either end of the ramp beyond 300 mV of its sign, and
fails when OUT never rises.

The row of the specification takes the mean's magnitude plus three sigma of
offset_mv over 40 samples at tt. The table gives the extracted comparator in
``signoff sim signoff/cim_column_sky130.toml offset --samples 40`` at tt and,
as a design run, at ss_cold and ff_hot.

========= ====== ========= ========== ============== ==========
corner    mode   mean, mV  sigma, mV  mean + 3 sigma range, mV
========= ====== ========= ========== ============== ==========
tt        k = 0  +0.24     6.30       19.1           -15 to +13
tt        k = 7  -2.12     3.33       12.1           -9 to +5
tt        worse  -0.56     6.61       20.4           -15 to +13
ss_cold   k = 0  -1.19     5.88       18.8           -15 to +11
ss_cold   k = 7  +236.3    14.9       281.1          +223 to +253
ff_hot    k = 0  +2.50     7.00       23.5           -13 to +17
ff_hot    k = 7  -3.38     3.14       12.8           -11 to +3
ff_hot    worse  +0.65     8.00       24.6           -13 to +17
========= ====== ========= ========== ============== ==========

At tt the row gives -20.39 mV against the limit of 20 mV and the design
target of 15 mV, so it is unmet and stands in ``signoff/pending`` with the
attempts of section 2 and below. The k = 0 common mode sets it, for the
reason of section 2, and the extracted wiring raises its sigma from 5.37 mV
on the schematic to 6.30 mV. Two attempts on the extracted comparator did not
close it. The first draft of the layout had a mean of -4.65 mV at k = 0,
which the balanced couplings of section 3 took to +0.24 mV while the sigma
grew from 4.81 to 6.09 mV (both with the earlier reading below). A tail of 0.6 / 0.8 um, which gives 14.9 mV on the schematic,
left the extracted comparator without a decision at k = 7 (+74 mV in every
sample). An earlier form of the bench read the flip as the ramp's nominal
level less half a step, on a 2 mV ramp that ended at 40 mV, and gave 19.4 mV
for the same layout. It could not read the short-input fault, whose 40
samples all read the ramp's end, so the bench now reads the line
differential itself. At ss_cold and k = 7 the decisions come only far up the
coarse ramp, because the held nodes do not reach the lines there
(section 8).

The spread at k = 7, where the pair sets it, is compared with the pair's
threshold mismatch by hand, 2.80 mV for two units of 4.0 / 0.50 um a side.
The 40 extracted samples give 3.33 mV (1.19 of it), and ``tests/test_comparator_runs.py``
requires 12 samples of the schematic at k = 7 to lie within 0.6 to 1.6 of
the hand figure. The ramp itself is compared with a bisection of 12 static
runs at the mismatch sample of seed 1 (design run, schematic, tt). At k = 0
the ramp reads +4.60 mV against +4.24 mV. At k = 7 it reads +2.65 mV against
+3.76 mV, 1.11 mV apart, which is past the ramp's half step of 1 mV by 0.11 mV.
``tests/test_comparator_runs.py`` keeps that case, with a bound of 1.1 mV, as
a listed miss. The two benches differ in their history (a slow ramp against
one forced decision and two at the level), and the cause was not traced.

5. Held inputs, decision time and energy
========================================

The design run ``python -m temsa.comparator_runs --kit sky130`` (output in
``doc/strongarm_sky130.txt``, written by ``make doc``) drives the schematic
with nominal models through the offset bench's lines and clocking, with a
static input 1 mV past the flip point that its own bisection finds. It reads
the held nodes at the opening of the switches, just before the clock and a
quarter of the clock phase after it, the time from the clock until OP and ON
are half of vdd apart, and the charge drawn from VDD over one decision.

======= ===== ========= ========== ======== ============ ==========
corner  mode  common, V switch, mV kick, mV decision, ps energy, fJ
======= ===== ========= ========== ======== ============ ==========
tt      k = 0 1.772     +30.4      -438     756          222
tt      k = 7 0.956     +0.9       -132     1153         176
ss_cold k = 0 1.595     +14.0      -352     1095         156
ss_cold k = 7 0.861     -87.4      -60      none         59
ff_hot  k = 0 1.949     +43.7      -488     646          332
ff_hot  k = 7 1.052     +9.3       -179     820          264
======= ===== ========= ========== ======== ============ ==========

The switch column is the held node less its line just before the clock, and
the kick column the move of the held node after the clock. Both are common to
the two sides within 1.5 mV and 8 mV, except at ss_cold and k = 7, where the
held nodes have not reached the lines (section 8). The energy counts VDD
only, not the drivers of CLK and SAMPLE.

The held-input error is compared with channel charge over the held
capacitance. At the opening, each switch half gives half its channel charge
to the held node, holes from the pfet and electrons from the nfet, over the
held capacitor and the two input units (8.3 fF/um2, thresholds of 0.45 V).
At the clock, the pair's channels form from the held node, Cox W L of a side
times the held level less the tail node and a threshold, over the held
capacitor and that side. At tt and k = 0 the run gives +30.4 mV against
+33.8 mV, and -438 mV against -572 mV, within the 0.6 to 1.6 that
``tests/test_comparator_runs.py`` allows. At k = 7 the two switch halves
nearly cancel and the hand figure loses its meaning. The decision time and the
energy are read a second time by ngspice meas on the same run (the test
requires 2 ps and 2 %).

6. Faults
=========

The short-input fault (``tests/faults/short_comparator_input.patch``) draws
XA1 at 0.15 um in the netlist and in the layout, and ``make cells layout``
rebuilds both. Worked out by hand, the HP side then has (0.50 / 0.15 + 1) / 2
= 2.17 times the strength of the HN side, and the square law at the pair's
overdrive of the nominal run gives -263 mV at k = 0 and -90 mV at k = 7. A
bisection of the schematic with nominal models at tt gives -129.9 mV and
-40.6 mV, because velocity saturation holds the short unit's current well
under the ratio of lengths. Both lie far past the 20 mV limit, and the
first form of the offset bench, whose ramp ended at 40 mV, read -41 mV at
k = 0 and -39 to -41 mV at k = 7 in each of 40 samples of the schematic
(``signoff sim`` with the patch applied). signoff refused that as a catch,
because 40 equal values show no mismatch acting, and the coarse ramp and the
line-differential reading of section 4 were added for it. In ``signoff run``
the fault cannot be counted yet, because the row it must break is unmet
without it (section 4), so it stands in ``signoff/pending``.

The removed-guard-ring fault (``tests/faults/removed_guard_ring.patch``)
drops the ring's sides from the generator. DRC and LVS still pass with it,
and only the project's guard-ring check (Guard-ring check on SKY130) fails.
In ``signoff run`` the fault is caught.

7. Bench time
=============

One mismatch sample of the offset bench, both common modes on the extracted
comparator, took 10.6 s (tt), 11.0 s (ss_cold) and 9.6 s (ff_hot) of one
core, from the decks of the first sample of each ``signoff sim`` run above,
run alone by ngspice. The 40 samples at tt then take about 3.5 minutes of a
2-core machine, and the short-input fault repeats them. The transients step
by at most 10 ps. With 2 ps the same sample took 48.8 s and read within
6 uV of it.

8. Open items
=============

At ss_cold the comparator does not decide at the k = 7 common mode of the
largest step (0.861 V). There both halves of each switch are near threshold,
and the held nodes stay 85 to 155 mV under the lines from 0.86 to 1.0 V
after the 1.3 ns sampling window (extracted netlist, static bench). The pair,
at a held level of about 0.80 V after the kick, then does not part OP and ON
within the 2.3 ns clock phase. It decides from about 1.0 V (1.9 ns) and
1.05 V (1.1 ns). The record's own read port gives a step of 80.5 mV at
ss_cold (Sizing refinement on SKY130), which puts the k = 7 reference at
1.016 V, at the edge of that range. The attempts below were run on the
schematic at ss_cold, 0.861 V and 5 mV of input.

================================================= ================ ========
attempt                                           held less line   decides
================================================= ================ ========
the record                                        -76 / -59 mV     no
switches 4.0 / 0.15 and 8.0 / 0.15 um             -70 / -50 mV     no
the record with low-threshold switches            -5 / -3 mV       no
switches 4.0 and 8.0 um, hold 2.0 / 1.2 um        -71 / -55 mV     no
================================================= ================ ========

Low-threshold switches (nfet_01v8_lvt, pfet_01v8_lvt at 0.35 um) bring the
held nodes to the lines, but the pair still does not decide, so a fix needs
both such switches and a pair that works near 0.8 V at -40 C. It is left
open in ``signoff/pending`` under the design review (R3).

The offset row itself is unmet at tt by 0.39 mV (section 4), and the
design run at ff_hot gives 24.6 mV.
