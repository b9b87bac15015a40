.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ----------------------------------------------------------------------------

==========================================
Design review of the column plan: coverage
==========================================

1. Findings of the first review
===============================

Each finding of the design review of the CIM column plan is owed a test or a
run that shows its fix holds. The tables below give each finding's severity,
its fix or the reason for none, the test or run that covers it, and its state.
A finding is open while the part that it concerns is not built, and its open
item stands in ``signoff/pending``. Severity is high where the column would
give a wrong count or no decision, medium where a budget, a check or a fault
would not hold, and low where only run time is at stake.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 38 22

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - R1
     - high
     - REFBL on two reference columns, 2k + 1 cells, REF[6:0]
     - pattern bench, counts k and k + 1 for every k and count 16 at k = 7
     - open, column not built
   * - R2
     - high
     - 6T read SNM taken with VDDC and both write bitlines at the corner's
       vdd, hold SNM at VDD_cim, core frozen before the VDD_cim search
     - short bench (cells ``xrq`` and ``xrb`` at vdd, ``xhq`` and ``xhb`` at
       VDD_cim), row hold_snm_vs_6t at all five corners in ``signoff run``;
       the refinement sizes the core first at 1.80 V and varies only M7, M8
       and the ratio after it (``tests/test_refine.py``, the port step and
       the short search)
     - done for the bitcell
   * - R3
     - high
     - detector swing from 0.25 to 0.4 VDD, eight steps within VDD / 2
     - short bench rbl_step and the offset design run at the count-8 common
       mode; the engine holds the largest step under vdd / 16 at every
       corner on whole cells (118.1 mV at ff_hot against 123.8 mV); the
       comparator's design run at ss_cold and ff_hot takes its k = 7 common
       mode at vdd less 7.5 steps of vdd / 16 (section 4 of the StrongARM
       comparator datasheet)
     - engine part done; open: at ss_cold, sf_cold and fs_hot the
       comparator does not decide at that common mode; at ss_cold (0.861 V)
       it decides only from about 1.0 V, with its held inputs 85 to 155 mV
       under the lines, because both halves of each switch are near
       threshold there; column not built
   * - R4
     - medium
     - loop under 15 % of the window at ff_hot, M7 100 mV over threshold at
       ss_cold
     - the refinement keeps M7 110 mV over threshold at ss_cold (595 mV in
       its run); the loop is an estimate of 100 ps until the column's own
       loop is simulated
     - M7 part done; loop open, column not built
   * - R5
     - medium
     - M7 at least twice the minimum width (0.84 um on SKY130), so that the
       narrow read pull-down fault breaks rbl_step
     - the fault worked out by hand and run on the schematic at every
       corner with the whole-cell bench (``python -m temsa.readruns``,
       section 7 of the SKY130 8T bitcell datasheet): 55.3 to 93.3 mV,
       against 39.1 to 59.1 mV from the width ratio alone, because a narrow
       M7 also pulls Q down less
     - open: the step stays above 40 mV at every corner, so the fault would
       not be caught at the present sizing; its [[fault]] entry comes with
       the column
   * - R6
     - medium
     - Q and QB labelled in bitcell_8t and Q in replica_8t, HP and HN in
       strongarm, RBL, TBL and REFBL in cim_column, every patch fault with a
       build, the comparator's input units at 0.50 um, over twice the
       minimum
     - ``tests/test_layout.py`` and ``tests/test_layout_strongarm.py`` read
       the labels from the built GDS; the short and sharing benches force
       and probe ``xhq.q`` and ``xa0.q`` on the extracted netlists in
       ``signoff run``; the short-input fault rebuilds the netlist and the
       layout with ``make cells layout``
     - cells and comparator done; column labels open
   * - R7
     - medium
     - agreement check after both sign-off runs, failing on a missing report
     - agreement check with reports in tests/cases
     - open, not built
   * - R8
     - medium
     - searches read by measurements that cannot miss
     - the short and sharing benches write whole curves, and ``temsa.snm``,
       ``temsa.write_margin`` and ``temsa.readport`` compute the figures, so
       no ngspice measurement can miss; the tests give missing, garbled and
       glitched curves, which fail; the engine scores a candidate with no
       hold eye or no trip as infeasible (``tests/test_refine.py``)
     - done for the bitcell and the engine; offset search open
   * - R9
     - medium
     - energy budget at ff_hot with every switching node
     - short bench energy_pj at every corner
     - open, column not built
   * - R10
     - low
     - pattern test in a bench of its own
     - configuration lists ``pattern`` apart from ``short``, and bench times
       are kept in the bitcell datasheet
     - open, column not built

2. Findings of the second round
===============================

The second round concerns the read port and the read sequence, and each of
its findings came from a simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 38 22

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - R11
     - high
     - replica_8t keeps its storage core with QB on VSS, drawn by the same
       generator in the same outline; the engine scores the read port on
       whole cells
     - row tracking_error of the sharing bench (eight bitcell_8t storing 1
       against eight replica_8t, within 0.1 step) on the extracted cells in
       ``signoff run``, which CI runs; the whole-cell design run of
       ``python -m temsa.readruns`` adds a line of replicas with M7's gate
       tied to VDDC, which leads by 3.4 to 12.5 steps
     - met, -0.053 step at sf_cold on the extracted cells
   * - R12
     - high
     - two equal isolation switches open at the detector's trip, the
       comparator decides on the held inputs, RWL is released after the
       switches open
     - design run of ``python -m temsa.readruns`` on the schematic (count
       8 on RBL, the k = 7 reference on REFBL, CMOS switches of 1.0/0.15 um,
       20 fF held per side standing in for the comparator): the held inputs
       move by 8 to 27 uV from the switches' opening to a clock 100 ps
       later, at every corner, against 1 mV
     - design run done; the strongarm cell now carries the switches
       (1.5 / 0.15 and 3.0 / 0.15 um) and a 40 fF held capacitor per side,
       and the offset bench drives it through them; at ss_cold and the k = 7
       common mode the switches do not bring the held nodes to the lines
       within the 1.3 ns sampling window (R3), and the loop with falling
       lines comes with the cim_column issue
   * - R13
     - high
     - M7 and M8 sized against the read-port mismatch first; the tracking
       error and the dip of Q bound M7's gate area from above
     - the engine's 200 samples per candidate at ss_cold, and 1,000 samples
       in the design run, 1.208 % of the mean current (0.124 step at
       k = 7), checked against a hand sigma of 1.052 %; row dip_of_q of the
       sharing bench on the extracted cells
     - mismatch met; dip_of_q met on the extracted cells (44.3 mV clear at
       tt) while the schematic misses by 31.9 mV; the plan's M8 wider than
       the minimum is not taken, as the budget is met without it
   * - R14
     - medium
     - offset and read-port mismatch add in quadrature, the reference error
       whole: 9 mV plus the root sum of 15 and 12 mV gives 28.2 mV against
       30 mV on SKY130, and 7.5 mV plus that of 12 and 10 mV gives 23.1 mV
       against 25 mV on SG13G2
     - plan arithmetic; the offset row of ``signoff run`` on the extracted
       comparator and the column's mismatch run at k = 7 of the cim_column
       issue measure the terms
     - offset met: 15.3 mV at tt in ``signoff run`` against the limit of
       20 mV, 0.3 mV over the design target of 15 mV that the budget needs,
       after the latch nfets, reset pfets and tail were resized (sections 2
       and 4 of the StrongARM comparator datasheet); 20.4 mV at ff_hot in the
       design run; the column's term is not built yet
   * - R15
     - low
     - 40 samples at tt at both common modes, each flip point from one
       transient on a slow ramp; ss_cold and ff_hot as a design run
     - offset bench, 40 samples at tt in ``signoff run``, about 6 s of one
       core per sample on the extracted comparator (section 7 of the
       StrongARM comparator datasheet); ss_cold and ff_hot from ``signoff
       sim ... --corner``
     - done; the row is met

3. Findings of the third round
==============================

The third round concerns the comparator's working window, its front end on
falling lines and the step fault. Its findings came from schematic probes of
the first comparator and read port.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 38 22

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - R16
     - high
     - the comparator's window floor is a measured figure per corner, and
       the k = 7 level stays 50 mV over it, which bounds the largest step
     - ``python -m temsa.frontend`` on falling lines per corner and level
       (section 8 of the StrongARM comparator datasheet); the band itself in
       the read-port band issue
     - floor measured: 1.40 to 1.58 V on the schematic with the present
       switches; band open
   * - R17
     - medium
     - the narrow read pull-down fault has two entries, spec:rbl_step and
       the short bench's decision_errors row
     - both entries on the extracted column
     - open, column not built (``signoff/pending``)
   * - R18
     - medium
     - runs set beside a signoff sample start ngspice as signoff does
     - ``tests/test_comparator_runs.py`` reproduces signoff's schematic
       sample of seed 1 at both common modes to 1 uV, and repeats the ramp
       against bisection on that sample
     - done; the ramp against bisection stays a listed miss at both common
       modes
   * - R19
     - high
     - a floor target of 0.65 VDD (1.05 V) at ss_cold and sf_cold, reached
       on the named devices; counts 7 and 8 at k = 7 through the comparator
       at the cold corners before the band is fixed
     - ``python -m temsa.frontend`` floors at ss_cold and sf_cold; the run
       of 7 and 8 array cells against 15 reference cells
     - open: floors of 1.52 and 1.53 V with the present switches, 1.00 and
       0.95 V with the studied bootstrapped switch; the run of 7 and 8 cells
       is not built
   * - R20
     - medium
     - the floor is the lowest level from which every level up to VDD
       decides right, in steps of 10 mV, on a sequence that copies the
       column
     - ``temsa.frontend.floor`` takes the unbroken run from the top of a
       10 mV scan on falling lines (``tests/test_frontend.py``, including a
       bad level above good ones)
     - done
   * - R21
     - medium
     - the offset bench takes k = 7 at VDD less 7.5 times the record's step
       at tt, written from the record
     - offset bench in ``signoff run``
     - open: the bench still takes 7.5 steps of vdd / 16, and the record
       holds no step at tt
   * - R22
     - medium
     - the energy budget counts the held nodes in every line
     - short bench energy_pj on the column at ff_hot
     - open, column not built; the comparator alone draws 398 fJ at ff_hot
       (section 5 of the StrongARM comparator datasheet)
   * - R23
     - low
     - the short bench's project row decision_errors takes the second
       narrow read pull-down entry, and no fault targets the pattern bench
     - configuration of the column's faults
     - open, column not built
   * - R24
     - high
     - the held-input gain is a design figure of at least 0.9 at every
       corner and level, the floor counts only levels that meet it, and the
       front end is a bootstrapped nfet switch with equal line loads
     - ``python -m temsa.frontend``, gain per corner and level, compared
       with the switch's resistance and the held capacitance by hand at
       ss_cold and 1.3 V (``tests/test_frontend.py``)
     - gain measured: at least 0.9 only from 1.40 to 1.58 V with the
       present switches; a bootstrapped switch studied on the schematic
       holds 0.9 down to 0.93 to 1.00 V but leaves 1.8 to 3.1 mV of held
       offset with unequal line loads (sections 8 and 9 of the StrongARM
       comparator datasheet); not drawn
   * - R25
     - high
     - the read wordlines stay high until the switches have opened
     - the column's control sequence
     - open, column not built
   * - R26
     - medium
     - none in the read port; the front end must follow the falling lines
     - as R24
     - open with R24
   * - R27
     - high
     - equal line loads, a switch sized to the held node with its energy in
       the comparator's share, and an own check of every device's largest
       terminal voltage at ff_hot
     - ``python -m temsa.overvoltage`` (``tests/test_overvoltage.py``),
       applied by ``python -m temsa.comparator_runs`` at ff_hot
     - check built; the present comparator reaches 2.44 V on OP and ON at
       the clock edge, open in ``signoff/pending``; bootstrapped switch not
       built

4. Cases of the outside review and of the bitcell work
======================================================

The outside review of the plan gave four cases, and the first bitcell gave
one finding of its own (B1). The table says how the plan now handles each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 38 22

   * - case
     - severity
     - fix
     - test or run
     - state
   * - 1
     - high
     - Active rows that store 0 shared the charge of the node between M7
       and M8 with RBL. M7 is now on RBL and M8 on VSS.
     - row zero_row_sharing of the sharing bench (sixteen rows storing 0 on
       40 fF, within 4 mV, read at the opening of the switches before the
       wordlines fall) on the extracted cells; the pattern bench must also
       evaluate counts k and k + 1 with every zero row active
     - met, -1.17 mV at ff_hot, with RBL on met3 over a VSS shield (46 aF
       from RWL to RBL on met2 gave -25.0 mV); pattern bench open
   * - 2
     - medium
     - Comparator kickback moved RBL twice as far as REFBL. The isolation
       switches of R12 keep the kickback on the held side, where both inputs
       see the same switch and held capacitance, which replaces the clocked
       REFBL dummy.
     - offset bench through the switches and their held capacitance, from
       40 fF and 80 fF lines, in ``signoff run``
     - done for the comparator; the kickback moves the held nodes by 132 to
       488 mV and their difference by under 8 mV (schematic, nominal
       models), and the bitlines are not on the bench
   * - 3
     - high
     - Read-port mismatch was missing from the decision margin. It is the
       mismatch budget of R13 (0.2 step at k = 7) inside the half step of
       R14.
     - the engine's and the design run's mismatch samples (R13); the
       column's run with read-port mismatch samples at k = 7, counts 7 and
       8, at ss_cold, cim_column issue
     - read stack done; column run not built yet, rule in the pattern row
       of ``signoff/pending``
   * - 4
     - medium
     - Comparator offset was never checked near VDD. It is taken at the
       k = 0 and k = 7 common modes and the worse is reported.
     - offset bench at both common modes in ``signoff run``, the worse of
       the two per sample
     - done at tt; the k = 0 common mode sets most samples of the row,
       which is met at 15.3 mV
   * - B1
     - high
     - RBL was lifted by the wordline edge through a long M7 (9.79 um). M7
       was shortened to 1.93 um, RBL is read before the wordlines fall, and
       the matched replica tracks the kick of the rows storing 1 (R11 to
       R13).
     - sharing bench on the extracted cells (zero_row_sharing and
       tracking_error); access-time check of ``tests/test_checks.py``
     - zero-row drift and tracking met; the access time misses its hand
       check (502 ps against 185 ps) and is listed in ``signoff/pending``
