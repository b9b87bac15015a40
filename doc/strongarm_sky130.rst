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
latch_n    6.0    0.30   cross-coupled nfets
latch_p    1.5    0.30   cross-coupled pfets
reset      2.0    0.30   precharge of DP, DN, OP and ON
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

The reset pfets and the latch nfets were enlarged last. With the reset at
its first size of 1.0 / 0.15 um the schematic's sigma at k = 0 was 5.26 mV,
and at 2.0 / 0.30 um it fell to 3.07 mV while the sigma at k = 7 stayed at
2.60 mV. The larger reset also lowers the latch's share at k = 0. A 20 mV
source in series with the gate of one latch nfet moved the k = 0 offset by
14 mV with the first reset and by 6 mV with the second (nominal models, the
offset bench, whose ramp reads in 2 mV steps). On the extracted cell the
same source moved it by 10 mV, and the latch nfets were widened from 3.0 to
6.0 um on the extracted runs below.

Each sizing below was run with 40 mismatch samples of the schematic at tt on
the offset bench (``signoff sim ... offset --schematic --samples 40``,
decisions every 2 ns unless stated), with the figure of the specification's
row (the mean's magnitude plus three sigma) at each common mode. Sizes not
named are those of the first record, which differs from the table above only
in its latch nfets (3.0 / 0.30 um) and reset pfets (1.0 / 0.15 um).

=================================================== ======= ========= =========
sizing                                              samples k = 0, mV k = 7, mV
=================================================== ======= ========= =========
input 2.5, tail 4.0 / 0.15, latch_n 1.5, hold 2.0   12      53.4 [1]_
input 2.5, latch_n 1.5, hold 2.0                    16      27.4      14.7
latch_n 1.5                                         40      21.2      10.6
input 5.0, hold 5.0, latch_n 1.5                    40      19.7      10.1
the first record                                    40      17.6      12.7
switches 3.0 / 6.0                                  40      22.5      11.9
switches 3.0 / 6.0, tail 0.8, input 4.0 / 0.4       40      24.7      15.2
latch_n 3.0 / 0.5                                   40      18.9      19.5
switches 4.0 / 8.0                                  40      26.2      11.3
switches 4.0 / 8.0, hold 2.0                        40      26.9      66.5
the first record, decisions every 3 ns              40      17.4      8.8
the first record, final bench [2]_                  40      17.3      8.3
latch_n 3.0 / 0.5, final bench                      40      18.3      8.2
latch_n 4.0 / 0.5, final bench                      40      18.2      8.1
tail 0.6 / 0.5, final bench                         40      15.9      8.2
tail 0.6 / 0.8, final bench                         40      14.7      8.2
the first record, present bench [3]_                40      17.0      8.2
latch_n 6.0                                         40      16.7      8.0
latch_n 6.0, input 6.0                              40      14.4      6.6
reset 1.0 / 0.3                                     40      13.2      8.4
reset 2.0 / 0.15                                    40      12.7      8.2
reset 2.0 / 0.3                                     40      10.1      8.1
reset 2.0 / 0.5                                     40      9.2       8.2
reset 3.0 / 0.3                                     40      9.4       8.1
reset 4.0 / 0.3                                     40      9.4       8.3
reset 2.0 / 0.3, input 5.0                          40      8.9       7.3
reset 2.0 / 0.3, latch_n 4.0 / 0.5                  40      11.0      8.0
reset 2.0 / 0.3, latch_n 6.0 (the record)           40      10.2      8.0
=================================================== ======= ========= =========

.. [1] the worse of the two common modes in each sample, as the row takes it
.. [2] decisions every 4 ns, the fine and coarse ramp and the line-differential
   reading of section 4
.. [3] the bench of section 4, whose transients step by at most 10 ps; every
   row below it uses that bench

The schematic's rows keep the netlist's device order and draw alike for a
seed (rows that change only the reset read the same k = 7 range, -5.45 to
+4.63 mV), so a change of 1 mV between them is the sizing's. The extracted
netlist numbers its devices in the order of the layout, so each drawn sizing
below draws other values for the same seed, and forty samples carry about
11 % of sampling error in sigma. Each sizing was drawn by the generator,
extracted and run with 40 samples at tt (``signoff sim ... offset --samples
40``, the bench of section 4). Sizes not named are those of the first record.
The last column is the row's figure, taken on the worse of the two common
modes in each sample.

=================================================== ========= ========= =========
sizing, extracted                                   k = 0, mV k = 7, mV row, mV
=================================================== ========= ========= =========
the first record (``signoff run``, section 4)       19.1      12.1      20.4
reset 2.0 / 0.3                                     18.3      9.5       19.2
reset 2.0 / 0.5                                     15.4      10.2      16.7
reset 2.0 / 0.3, input 5.0                          17.0      10.2      18.1
reset 2.0 / 0.3, tail 0.8 / 0.5                     17.5      10.0      17.9
reset 2.0 / 0.3, latch_n 4.0 / 0.5                  15.2      8.8       15.3
reset 2.0 / 0.3, latch_n 6.0 (the record)           12.5      8.7       13.4
reset 2.0 / 0.3, latch_n 6.0 / 0.4                  14.2      9.6       15.0
reset 2.0 / 0.3, latch_n 8.0                        13.0      12.0      16.5
reset 2.0 / 0.3, latch_n 6.0, latch_p 3.0           15.4      11.5      16.1
reset 2.0 / 0.5, latch_n 6.0                        11.6      8.6       12.9
=================================================== ========= ========= =========

The record takes the reset at 2.0 / 0.3 um rather than 2.0 / 0.5 um. The two
differ by less than the sampling error on the extracted cell, and the shorter
device puts 2.4 um2 of gate on CLK for the four reset pfets instead of
4.0 um2.

Wider switches raise the mean at k = 0, because the pfet's channel charge
splits between the held node and a line of 80 fF on one side and 40 fF on the
other. A smaller held capacitor lets the pair's channel charge pull the held
nodes further at the clock, which slows the decision at k = 7 until it runs
past the clock phase.

3. Layout
=========

The cell is drawn by ``temsa/layout/strongarm.py`` on the project's own
device primitives and measures 8.92 um by 30.215 um (269.5 um2). It is
five device rows, from the bottom: the input pair in its guard ring, the tail with the latch nfets and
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
within 0.033 fF, and their totals within 0.022 fF (extracted netlist of the
``signoff run`` of section 4). The layout's first draft
had 0.70 and 0.54 fF from CLK to OP and ON and 0.73 and 0.16 fF from OUTB to
OP and from OUT to ON, which gave the extracted comparator -4.66 mV of offset
at k = 0 with nominal models, against +0.56 mV on the schematic. The
balanced cell of the first record gave +2.00 mV at k = 0 and +0.62 mV at
k = 7 (bisection, tt). With the mirrored net names swapped in the extracted
netlist the same run gave +2.78 and +1.75 mV, so the layout's own asymmetry
was about 0.4 to 0.6 mV. Most of the rest comes from equal couplings of INP
and INN (to SAMPLEB and to the held nodes) meeting the bench's unequal lines,
80 fF against 40 fF. The present cell reads +2.72 mV at k = 0 and +0.90 mV
at k = 7 on the offset bench with nominal models, in the ramp's 2 mV steps.
The bisection and the swapped run were not repeated for it.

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

========= ====== ========= ========== ============== ==============
corner    mode   mean, mV  sigma, mV  mean + 3 sigma range, mV
========= ====== ========= ========== ============== ==============
tt        k = 0  +1.55     3.65       12.5           -5.3 to +10.7
tt        k = 7  -0.10     2.86       8.7            -5.1 to +8.9
tt        worse  +0.83     4.20       13.4           -5.3 to +10.7
ss_cold   k = 0  +0.18     3.22       9.8            -5.8 to +8.2
ss_cold   k = 7  +277.5    11.1       310.7 [4]_     +252 to +283
ff_hot    k = 0  +4.05     3.43       14.4           -3.3 to +12.7
ff_hot    k = 7  -3.30     2.92       12.1           -9.3 to +4.7
ff_hot    worse  +0.13     6.47       19.5           -9.3 to +12.7
========= ====== ========= ========== ============== ==============

.. [4] 38 samples; in two the comparator did not set OUT before the ramp's
   end at +300 mV, so the measurement is empty and the run gives no value

At tt the row gives 13.4 mV against the limit of 20 mV and the design target
of 15 mV, so it is met, and the figure is the one ``signoff run`` prints. The
k = 0 common mode still sets it, for the reason of section 2, and the
extracted wiring raises its sigma from 3.09 mV on the schematic to 3.65 mV.
At ff_hot the two common modes have means of opposite sign, so the worse of
the two in each sample spreads wider than either and the design run gives
19.5 mV. At ss_cold and k = 7 the decisions come only far up the coarse ramp,
because the held nodes do not reach the lines there (section 9).

The first record read 20.4 mV in ``signoff run``, unmet, with a sigma of
6.30 mV at k = 0 against 5.37 mV on the schematic. Before the latch and
reset were resized, two attempts on its extracted cell did not close it. The
first draft of the layout had a mean of -4.65 mV at k = 0, which the balanced
couplings of section 3 took to +0.24 mV while the sigma grew from 4.81 to
6.09 mV (both with the earlier reading below). A tail of 0.6 / 0.8 um, which
gives 14.9 mV on the schematic, left the extracted comparator without a
decision at k = 7 (+74 mV in every sample). An earlier form of the bench read
the flip as the ramp's nominal level less half a step, on a 2 mV ramp that
ended at 40 mV, and gave 19.4 mV for the same layout. It could not read the
short-input fault, whose 40 samples all read the ramp's end, so the bench now
reads the line differential itself.

The spread at k = 7, where the pair sets it, is compared with the pair's
threshold mismatch by hand, 2.80 mV for two units of 4.0 / 0.50 um a side.
The 40 extracted samples of ``signoff run`` give 2.86 mV (1.02 of it), and ``tests/test_comparator_runs.py``
requires 12 samples of the schematic at k = 7 to lie within 0.6 to 1.6 of
the hand figure. The ramp itself is compared with a bisection of 12 static
runs at the mismatch sample of seed 1 (design run, schematic, tt). Both
start ngspice as signoff does, so they draw signoff's own sample, and
``tests/test_comparator_runs.py`` requires the ramp to reproduce the
figures that ``signoff sim ... --schematic`` prints for that sample
(+2.576 and +0.676 mV) to 1 uV. At k = 0 the ramp reads +2.58 mV against
+3.74 mV, and at k = 7 +0.68 mV against +2.45 mV, 1.17 and 1.78 mV apart,
past the ramp's half step of 1 mV. The test keeps both common modes, with a
bound of 1.1 mV, as listed misses. The ramp reads low at both, by less than
a sixth of the row's figure. The two benches differ in their history (a
slow ramp against one forced decision and two at the level), and the cause
was not traced. On a plain start, which drew another sample, the first
record gave +4.60 against +4.24 mV and +2.65 against +3.76 mV.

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
tt      k = 0 1.772     +30.4      -419     864          269
tt      k = 7 0.956     +0.9       -116     1573         222
ss_cold k = 0 1.595     +14.0      -337     1264         187
ss_cold k = 7 0.861     -60.0      -48      none         63
ff_hot  k = 0 1.949     +43.7      -468     754          398
ff_hot  k = 7 1.052     +9.4       -154     1147         353
======= ===== ========= ========== ======== ============ ==========

The switch column is the held node less its line just before the clock, and
the kick column the move of the held node after the clock. Both are common to
the two sides within 1.5 mV and 5 mV, except at ss_cold and k = 7, where the
held nodes have not reached the lines (section 9). The energy counts VDD
only, not the drivers of CLK and SAMPLE.

The larger latch nfets and reset pfets of the present record load OP, ON, DP
and DN more than the first record's did. The first record took 756 ps and
1153 ps to decide at tt (k = 0 and k = 7) and 222 fJ and 332 fJ at tt and
ff_hot (k = 0), so the resizing for the offset row cost 14 to 40 % of decision
time and 20 to 34 % of energy. The slowest decision, 1573 ps at tt and k = 7,
leaves 0.7 ns of the 2.3 ns clock phase. At ff_hot the comparator alone draws
398 fJ, twice the plan's 0.2 pJ share of the evaluation energy, which was
already exceeded with the first record.

The held-input error is compared with channel charge over the held
capacitance. At the opening, each switch half gives half its channel charge
to the held node, holes from the pfet and electrons from the nfet, over the
held capacitor and the two input units (8.3 fF/um2, thresholds of 0.45 V).
At the clock, the pair's channels form from the held node, Cox W L of a side
times the held level less the tail node and a threshold, over the held
capacitor and that side. At tt and k = 0 the run gives +30.4 mV against
+33.8 mV, and -419 mV against -554 mV, within the 0.6 to 1.6 that
``tests/test_comparator_runs.py`` allows. At k = 7 the two switch halves
nearly cancel and the hand figure loses its meaning. The decision time and the
energy are read a second time by ngspice meas on the same run (the test
requires 2 ps and 2 %).

The same design run repeats the static bench at ff_hot with no differential
and writes every node of the cell, and the project's overvoltage check
(``python -m temsa.overvoltage``) takes the largest gate-source, gate-drain,
gate-bulk and drain-source voltage of every device over the three decisions
against 1.98 V, the specification's highest corner supply. The worst of each
is given below at the k = 0 common mode.

===== ====== ======= ======= ==================================================
pair  device peak, V at, ns  where
===== ====== ======= ======= ==================================================
vgs   XBN2   2.438   1.560   ON above VDD just after the clock edge
vgd   XBN2   2.438   1.560   the same node
vgb   XLN2   2.438   1.560   the same node, gate of the latch nfet
vds   XG2    2.140   1.942   OUT to G1 in the output latch
===== ====== ======= ======= ==================================================

When CLK rises, the reset pfets turn off and their channel charge and
overlap carry the edge onto OP and ON, which float at VDD at that moment and
are pushed to 0.46 V above it. The first record's smaller reset pfets gave
2.31 V, so the check fails with either. It is open in ``signoff/pending``
under the design review (R27).
``tests/test_comparator_runs.py`` compares the run at one point with a hand
figure: the reset pfets and the tail see exactly the corner's supply from
gate to source, because CLK swings from 0 V to vdd.

6. Faults
=========

The short-input fault (``tests/faults/short_comparator_input.patch``) draws
XA1 at 0.15 um in the netlist and in the layout, and ``make cells layout``
rebuilds both. Worked out by hand, the HP side then has (0.50 / 0.15 + 1) / 2
= 2.17 times the strength of the HN side, and the square law at the pair's
overdrive of the nominal run gives -256 mV at k = 0 and -92 mV at k = 7. A
bisection of the schematic with nominal models at tt gives -120.6 mV and
-42.3 mV, because velocity saturation holds the short unit's current well
under the ratio of lengths. Both lie far past the 20 mV limit, and the
first form of the offset bench, whose ramp ended at 40 mV, read -41 mV at
k = 0 and -39 to -41 mV at k = 7 in each of 40 samples of the schematic
(``signoff sim`` with the patch applied). signoff refused that as a catch,
because 40 equal values show no mismatch acting, and the coarse ramp and the
line-differential reading of section 4 were added for it. In ``signoff run``
the fault is caught by the offset row, which reads -120.7 mV with the patch
against 13.4 mV without it (40 samples of the extracted comparator at tt).

The removed-guard-ring fault (``tests/faults/removed_guard_ring.patch``)
drops the ring's sides from the generator. DRC and LVS still pass with it,
and only the project's guard-ring check (Guard-ring check on SKY130) fails.
In ``signoff run`` the fault is caught.

7. Bench time
=============

One mismatch sample of the offset bench, both common modes on the extracted
comparator of the present record, took 5.8 s (tt), 6.3 s (ss_cold) and 5.7 s
(ff_hot) of one core, from the decks of the first sample of each run of
section 4, run alone by ngspice on one pinned core. The 40 samples at tt then
take about 2 minutes of a 2-core machine, and the short-input fault repeats
them. The transients step by at most 10 ps. With 2 ps a sample of the first
record took 48.8 s and read within 6 uV of it.

8. Front end on falling lines
=============================

The design run ``python -m temsa.frontend --kit sky130`` (output in
``doc/strongarm_sky130_frontend.txt``, written by ``make doc``) runs the
comparator on a sequence that copies the column. The lines and the held
nodes start at vdd with the comparator in reset. A current on each line,
REFBL on 80 fF and RBL on 40 fF, brings it to its level at the opening of the
switches 500 ps later and keeps it falling until the clock, 100 ps after the
opening. Short runs before each decision trim REFBL's current until the lines
land 5 mV apart at the opening, with either sign. Every level from 10 mV
under vdd down to half of vdd is run in 10 mV steps with nominal models, on
the schematic and on the extracted netlist of section 4.

The held-input gain is the held differential just before the clock over the
line differential at the opening, from the two signs, and the held offset is
what is left of the held differential when the two signs are averaged. A
level is right when both signs part OP and ON within the clock phase and set
OUT the right way, from an OUT that starts on the wrong side. The floor is
the lowest level from which every level up to vdd is right with a gain of at
least 0.9. The floors and the largest held offset over the levels above them
are given below.

======== ===== ============ ============ ============== ==============
corner   vdd   floor, sch.  floor, ext.  offset, sch.   offset, ext.
======== ===== ============ ============ ============== ==============
tt       1.80  1.56 V       1.48 V       1.69 mV        3.93 mV
ss_cold  1.62  1.52 V       1.46 V       1.65 mV        4.59 mV
ff_hot   1.98  1.58 V       none         1.77 mV        -
sf_cold  1.62  1.53 V       1.47 V       1.72 mV        4.60 mV
fs_hot   1.62  1.40 V       none         1.20 mV        -
======== ===== ============ ============ ============== ==============

With the present CMOS switches every floor is set by the gain. Below it the
held nodes lag further behind the falling lines (at ss_cold on the schematic,
98 mV at 1.3 V and 544 mV at 1.0 V), because the nfet half turns off as the
line falls and the pfet half's resistance rises. The floor target of 1.05 V
at ss_cold and sf_cold is not met, and the held offset, 1.2 to 1.8 mV on the
schematic and 3.4 to 4.6 mV on the extracted cell, is over the 1 mV target.

The extracted cell has no floor at ff_hot and fs_hot, because it is wrong at
the top of the window. At ff_hot it leaves OUT low on +5 mV from 1.91 to
1.97 V, although the held differential is +8.1 mV at 1.97 V, so its own
offset there is larger than that. At fs_hot the positive run from 1.59 to
1.61 V does not part OP and ON within the 2.28 ns clock phase, and 1.58 V
takes 2.27 ns. The extracted
cell of the first record fails the same way at ff_hot, while at fs_hot it
decided from 1.61 V in 2.25 ns and from 1.59 V in 2.08 ns (same run, six
levels), so the larger latch nfets and reset pfets cost the top of the
window at fs_hot its last 0.1 ns. The k = 0 level at fs_hot, 1.595 V, lies
in that range.

The gain is compared with a hand figure at one point. At ss_cold and 1.3 V
the run gives 0.527. The switch's two halves carry 1 mV with 3.13 kOhm in a
DC run at that level, and with the held capacitance of 73 fF by hand the RC
follows the 500 ps ramp with a gain of 0.594, so the run's lag is 1.17 of
the hand lag. ``tests/test_frontend.py`` requires 0.6 to 1.6, and reads a
behavioural front end of set gain within 0.02.

9. Open items
=============

At ss_cold the comparator does not decide at the k = 7 common mode of the
largest step (0.861 V). The present record sets OUT there only at +252 to
+283 mV of line differential, and in two of 40 samples not within the ramp
(section 4). Both halves of each switch are near threshold at that level.
With the first record the held nodes stayed 85 to 155 mV under the lines from
0.86 to 1.0 V after the 1.3 ns sampling window (extracted netlist, static
bench), and the pair, at a held level of about 0.80 V after the kick, did not
part OP and ON within the 2.3 ns clock phase. It decided from about 1.0 V
(1.9 ns) and 1.05 V (1.1 ns). The record's own read port gives a step of
80.5 mV at ss_cold (Sizing refinement on SKY130), which puts the k = 7
reference at 1.016 V, at the edge of that range. The attempts below were run
with the first record on the schematic at ss_cold, 0.861 V and 5 mV of input.

================================================= ================ ========
attempt                                           held less line   decides
================================================= ================ ========
the first record                                  -76 / -59 mV     no
switches 4.0 / 0.15 and 8.0 / 0.15 um             -70 / -50 mV     no
the first record with low-threshold switches      -5 / -3 mV       no
switches 4.0 and 8.0 um, hold 2.0 / 1.2 um        -71 / -55 mV     no
================================================= ================ ========

Low-threshold switches (nfet_01v8_lvt, pfet_01v8_lvt at 0.35 um) bring the
held nodes to the lines, but the pair still does not decide, so a fix needs
both such switches and a pair that works near 0.8 V at -40 C. It is left
open in ``signoff/pending`` under the design review (R3).

The design run at ff_hot gives 19.5 mV (section 4), inside the limit of the
offset row but above the design target of 15 mV.

At ff_hot, OP and ON rise to 2.44 V when the clock turns the reset pfets off,
and 32 of the 35 devices see more than 1.98 V between two terminals at some
moment of the static bench (section 5).
