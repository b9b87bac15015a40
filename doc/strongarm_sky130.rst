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
tail       1.5    0.50   clocked tail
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
in its tail (1.0 / 0.50 um), latch nfets (3.0 / 0.30 um) and reset pfets
(1.0 / 0.15 um).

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
reset 2.0 / 0.3, latch_n 6.0                        40      10.2      8.0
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
reset 2.0 / 0.3, latch_n 6.0                        12.5      8.7       13.4
reset 2.0 / 0.3, latch_n 6.0 / 0.4                  14.2      9.6       15.0
reset 2.0 / 0.3, latch_n 8.0                        13.0      12.0      16.5
reset 2.0 / 0.3, latch_n 6.0, latch_p 3.0           15.4      11.5      16.1
reset 2.0 / 0.5, latch_n 6.0                        11.6      8.6       12.9
reset 2.0 / 0.3, latch_n 4.0                        15.8      9.7       17.5
reset 1.5 / 0.3, latch_n 6.0                        13.7      10.6      14.8
reset 2.0 / 0.3, latch_n 6.0, tail 1.5 (the record) 12.6      10.7      15.3
=================================================== ========= ========= =========

The reset is taken at 2.0 / 0.3 um rather than 2.0 / 0.5 um. The two differ
by less than the sampling error on the extracted cell, and the shorter device
puts 2.4 um2 of gate on CLK for the four reset pfets instead of 4.0 um2. The
tail was widened last, from 1.0 to 1.5 um, because the larger latch and reset
left the top of the window at fs_hot without a decision within the clock
phase (section 8). A smaller reset or latch did not win that back: with
reset 1.5 / 0.3 um or latch_n 4.0 um the positive runs at 1.60 and 1.61 V
still did not decide, while the wider tail decided from 1.61 V in 1.92 ns
(extracted, front-end run of section 8 at four levels).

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
80 fF against 40 fF. The present cell reads +0.65 mV at k = 0 and -3.11 mV
at k = 7 on the offset bench with nominal models, in the ramp's 2 mV steps,
against +0.59 and +1.05 mV by bisection on the schematic (section 5). The
bisection and the swapped run were not repeated for it.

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
is vdd less 7.5 steps of the largest step (vdd / 16), 0.531 vdd. At
0.531 vdd the comparator does not decide within the clock phase at ss_cold,
sf_cold and fs_hot, so the offset bench fails there.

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
tt        k = 0  +1.31     3.75       12.6           -5.4 to +10.6
tt        k = 7  -2.41     2.77       10.7           -7.1 to +6.9
tt        worse  -0.51     4.92       15.3           -7.1 to +10.6
ss_cold   k = 0  -0.38     3.67       11.4           -8.0 to +8.1
ss_cold   k = 7  +233.3    15.8       280.7          +193 to +253
ff_hot    k = 0  +4.02     3.86       15.6           -3.3 to +12.7
ff_hot    k = 7  -3.27     2.86       11.9           -9.3 to +4.7
ff_hot    worse  +0.46     6.63       20.4           -9.3 to +12.7
========= ====== ========= ========== ============== ==============

At tt the row gives 15.3 mV against the limit of 20 mV and the design target
of 15 mV, so it is met, and the figure is the one ``signoff run`` prints. The
k = 0 common mode sets most samples' worse value, for the reason of section
2. At ff_hot the two common modes have means of opposite sign, so the worse
of the two in each sample spreads wider than either, and the design run gives
20.4 mV, over the limit that the row holds at tt. Before the tail was widened
the same run gave 19.5 mV. At ss_cold and k = 7 the decisions come only far
up the coarse ramp, because the held nodes do not reach the lines there
(section 9).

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
The 40 extracted samples of ``signoff run`` give 2.77 mV (0.99 of it), and ``tests/test_comparator_runs.py``
requires 12 samples of the schematic at k = 7 to lie within 0.6 to 1.6 of
the hand figure. The ramp itself is compared with a bisection of 12 static
runs at the mismatch sample of seed 1 (design run, schematic, tt). Both
start ngspice as signoff does, so they draw signoff's own sample, and
``tests/test_comparator_runs.py`` requires the ramp to reproduce the
figures that ``signoff sim ... --schematic`` prints for that sample
(+4.578 and +0.6688 mV) to 1 uV. At k = 0 the ramp reads +4.58 mV against
+4.14 mV, within the test's bound of 1.1 mV. At k = 7 it reads +0.67 mV
against +2.51 mV, 1.84 mV apart, past the ramp's half step of 1 mV, and the
test keeps that case as a listed miss. The ramp reads low there by about an
eighth of the row's figure. The two benches differ in their history (a slow
ramp against one forced decision and two at the level), and the cause was
not traced. Before the tail was widened, the same sample read 1.17 and
1.78 mV apart, and on a plain start, which draws another sample, the first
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
tt      k = 0 1.772     +30.3      -456     743          276
tt      k = 7 0.956     +1.0       -133     1336         230
ss_cold k = 0 1.595     +13.9      -370     1245         192
ss_cold k = 7 0.861     -59.9      -55      none         70
ff_hot  k = 0 1.949     +43.7      -500     630          405
ff_hot  k = 7 1.052     +9.3       -184     956          353
======= ===== ========= ========== ======== ============ ==========

The switch column is the held node less its line just before the clock, and
the kick column the move of the held node after the clock. The switch step is
common to the two sides within 1.5 mV. The kick is common within 3.2 mV
except at ff_hot and k = 0, where the decision comes 630 ps after the clock
and the reading, 570 ps after it, already carries its kickback (16.4 mV), and
at ss_cold and k = 7, where the held nodes have not reached the lines
(section 9). The energy counts VDD only, not the drivers of CLK and SAMPLE.

The larger latch nfets and reset pfets load OP, ON, DP and DN more than the
first record's did, and the wider tail draws more current. The first record
took 756, 1153, 1095, 646 and 820 ps to decide in the order of the table and
drew 222 fJ at tt and k = 0 and 332 fJ at ff_hot and k = 0. The present
record's decisions take 0.98 to 1.17 times as long and draw 1.22 to 1.34
times the energy. Of the corners in the table (tt, ss_cold and ff_hot), the
slowest decision, 1336 ps at tt and k = 7, leaves 0.9 ns of the 2.3 ns clock
phase. The run does not cover sf_cold and fs_hot, where at k = 7 the
comparator does not decide within the clock phase. At ff_hot the comparator
alone draws 405 fJ, twice the plan's 0.2 pJ share of the evaluation energy,
which the first record also exceeded.

The held-input error is compared with channel charge over the held
capacitance. At the opening, each switch half gives half its channel charge
to the held node, holes from the pfet and electrons from the nfet, over the
held capacitor and the two input units (8.3 fF/um2, thresholds of 0.45 V).
At the clock, the pair's channels form from the held node, Cox W L of a side
times the held level less the tail node and a threshold, over the held
capacitor and that side. At tt and k = 0 the run gives +30.3 mV against
+33.8 mV, and -456 mV against -591 mV, within the 0.6 to 1.6 that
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
vgs   XBN2   2.442   1.550   ON above VDD just after the clock edge
vgd   XBN2   2.442   1.552   the same node
vgb   XLN2   2.442   1.550   the same node, gate of the latch nfet
vds   XG2    2.151   1.846   OUT to G1 in the output latch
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
overdrive of the nominal run gives -270 mV at k = 0 and -95 mV at k = 7. A
bisection of the schematic with nominal models at tt gives -149.8 mV and
-47.1 mV, because velocity saturation holds the short unit's current well
under the ratio of lengths. Both lie far past the 20 mV limit, and the
first form of the offset bench, whose ramp ended at 40 mV, read -41 mV at
k = 0 and -39 to -41 mV at k = 7 in each of 40 samples of the schematic
(``signoff sim`` with the patch applied). signoff refused that as a catch,
because 40 equal values show no mismatch acting, and the coarse ramp and the
line-differential reading of section 4 were added for it. In ``signoff run``
the fault is caught by the offset row, which reads -135.9 mV with the patch
against 15.3 mV without it (40 samples of the extracted comparator at tt).
Every sample flips within the same 30 mV step of the coarse ramp, near
-136 mV at k = 0 and -46 mV at k = 7, so the samples read within 0.1 mV of
each other.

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
tt       1.80  1.56 V       1.49 V       1.69 mV        3.93 mV
ss_cold  1.62  1.52 V       1.45 V       1.65 mV        4.59 mV
ff_hot   1.98  1.58 V       none         1.77 mV        -
sf_cold  1.62  1.53 V       1.47 V       1.73 mV        4.59 mV
fs_hot   1.62  1.40 V       1.32 V       1.19 mV        3.41 mV
======== ===== ============ ============ ============== ==============

With the present CMOS switches every floor is set by the gain. Below it the
held nodes lag further behind the falling lines (at ss_cold on the schematic,
98 mV at 1.3 V and 544 mV at 1.0 V), because the nfet half turns off as the
line falls and the pfet half's resistance rises. The floor target of 1.05 V
at ss_cold and sf_cold is not met, and the held offset, 1.2 to 1.8 mV on the
schematic and 3.4 to 4.6 mV on the extracted cell, is over the 1 mV target.

The extracted cell has no floor at ff_hot, because it is wrong at the top of
the window. It leaves OUT low on +5 mV from 1.92 to 1.97 V, although the held
differential is +8.1 mV at 1.97 V, so its own offset there is larger than
that. The extracted cell of the first record fails the same way. Before the
tail was widened, the present latch and reset also left the positive run at
fs_hot from 1.59 to 1.61 V without a decision within the 2.28 ns clock phase,
where the first record had decided in 2.08 to 2.25 ns. The k = 0 level at
fs_hot, 1.595 V, lies in that range. With the 1.5 um tail the same levels
decide in 1.80 to 1.92 ns.

The gain is compared with a hand figure at one point. At ss_cold and 1.3 V
the run gives 0.527. The switch's two halves carry 1 mV with 3.13 kOhm in a
DC run at that level, and with the held capacitance of 73 fF by hand the RC
follows the 500 ps ramp with a gain of 0.594, so the run's lag is 1.17 of
the hand lag. ``tests/test_frontend.py`` requires 0.6 to 1.6, and reads a
behavioural front end of set gain within 0.02.

9. Bootstrapped switch study
============================

A bootstrapped nfet switch was studied on the schematic as the front end of
the plan, with the comparator of the first record (tail 1.0 / 0.50 um) and
its held capacitors. Each line's switch (XSW, 1.5 / 0.15 um) has its gate G
lifted with the line by a bootstrap capacitor, an nfet of 3.0 / 1.2 um in
inversion (about 30 fF), which SAMPLE low charges to vdd between its top
plate T and bottom plate B. When SAMPLE rises, XBL joins B to the line and
XTG joins T to G, so G sits one capacitor voltage above the line at every
level. When SAMPLE falls, XGD discharges G into SAMPLE and XBG grounds B.
The switch and the devices on B sit in isolated p-wells in deep n-well, with
their bulk on the held node or on B, and the pfets on T have their n-well on
T, so no gate sees more than the capacitor's voltage from its bulk in steady
state. The devices of one line are listed below, widths and lengths in um.

====== ==== =========== ====================================================
device type W / L       use
====== ==== =========== ====================================================
XSW    nfet 1.5 / 0.15  switch, bulk on the held node
XCB    nfet 3.0 / 1.2   bootstrap capacitor between T and B
XBL    nfet 0.42 / 0.15 bottom plate to the line, gate G
XBG    nfet 0.42 / 0.15 bottom plate to VSS, two inverters after SAMPLEB
XTC    pfet 0.42 / 0.15 top plate to VDD while G is low
XTG    pfet 0.42 / 0.15 top plate to G, gate P
XPF    nfet 0.42 / 0.15 holds P on B once G is up
XPS    nfet 0.42 / 0.15 pulls P to B when SAMPLE rises
XPR    pfet 0.42 / 0.15 lifts P to VDD while SAMPLE is low
XGD    nfet 2.0 / 0.15  discharges G into SAMPLE, gate on VDD
====== ==== =========== ====================================================

The study ran a copy of the front-end sequence of section 8 that starts with
SAMPLE low, so that the capacitors charge, holds the lines at vdd through
ideal precharge switches until 0.7 ns and counts the held node in the line
currents by a fit to the level (about 46 fF, against 73 fF by hand). The
lines then land 5 to 25 mV above the nominal level, so the floors below can
be up to 25 mV low. The overvoltage check and the charge were taken over the
second of two 4 ns cycles at ff_hot. The study's deck is not kept in the
repository, so its figures are a probe that the front-end issue must repeat
with committed benches. The attempts are given below, the floors and gains at
the cold corners and, for attempt B, at the other corners too.

======= ================================= ============ ============ ========== ========= =======
attempt change                            ss_cold      sf_cold      held       worst at  energy
                                          floor, gain  floor, gain  offset     ff_hot    per
                                                                                         cycle
======= ================================= ============ ============ ========== ========= =======
A       XGD 0.84 um, XTG 0.84 um, XBG on  1.05 V,      1.00 V,      2.2 to     2.85 V    0.130
        SAMPLEB (four or five levels)     0.937        0.948        2.6 mV     (XGD vds) pJ
B       as listed (full scan)             1.00 V,      0.95 V,      1.8 to     2.63 V    0.159
                                          0.934        0.943        3.1 mV     (XGD vds) pJ
C       B with G discharged by an         tt: 1.30 V,  -            3.5 mV     2.39 V    0.192
        inverter of its own (tt, three    gain 1.06                                      pJ
        levels)
D       B with 80 fF on both lines        1.00 V,      0.95 V,      0.01 mV    -         -
        (five levels)                     0.935        0.945
======= ================================= ============ ============ ========== ========= =======

Attempt B's floor is 0.93 V at tt, 0.95 V at fs_hot and under 0.99 V at
ff_hot, with a least gain of 0.902 at fs_hot and 0.930 to 0.943 elsewhere,
so it reaches the floor target of 1.05 V at both cold corners on the named
devices. Under the floor the gain is still over 0.9, and the comparator does
not decide within the clock phase at a held level near 0.95 V. Three things
are still open. The held offset with the record's unequal line loads is 1.8
to 3.1 mV, because the line currents keep running after the opening and RBL
speeds up 2.1 times and REFBL 1.6 times as each switch lets go of its held
node, and it vanishes with equal loads (attempt D). XGD sees G, still near
the line plus vdd, against a SAMPLE that has already fallen, 2.63 V across
its channel, so it needs a protected discharge path. The 20 ps edges at
1.98 V lift small inner nodes 20 to 260 mV above the rail, which the
record's own switches and buffers show in the same run (2.09 V). The energy
column counts the switches, their drivers, the charge drawn through SAMPLE
and the extra charge that the precharge returns to the lines, and attempt B
adds about 0.11 pJ per cycle to the record's switches (0.048 pJ in the same
run).

10. Open items
==============

At ss_cold, sf_cold and fs_hot the comparator does not decide within the
clock phase at the k = 7 common mode of the largest step (0.531 vdd, 0.861 V
at ss_cold). At ss_cold the present record sets OUT only at +193 to +253 mV
of line differential (section 4), and both halves of each switch are near
threshold at that level.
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

The design run at ff_hot gives 20.4 mV (section 4), over the limit that the
offset row holds at tt, and the row itself gives 15.3 mV at tt, 0.3 mV over
the design target that the half-step budget needs.

At ff_hot, OP and ON rise to 2.44 V when the clock turns the reset pfets off,
and 33 of the 35 devices see more than 1.98 V between two terminals at some
moment of the static bench (section 5).

On falling lines the floor lies at 1.40 to 1.58 V on the schematic and 1.32
to 1.49 V on the extracted cell, against the target of 1.05 V at the cold
corners, and the extracted cell is wrong near vdd at ff_hot (section 8). The
bootstrapped switch of section 9 reaches the floor target on the schematic
but not the held offset or the terminal voltages, and it is not drawn.
