.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ----------------------------------------------------------------------------

==========================================
Design review of the column plan: coverage
==========================================

1. Findings of the first review
===============================

Each finding of the design review of the CIM column plan is owed a test or a
run that shows its fix holds. The table below names that test or run and its
state. A finding is open while the part that it concerns is not built, and its
open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - finding
     - fix
     - test or run
     - state
   * - R1
     - REFBL on two reference columns, 2k + 1 cells, REF[6:0]
     - pattern bench, counts k and k + 1 for every k and count 16 at k = 7
     - open, column not built
   * - R2
     - 6T read SNM taken with VDDC and both write bitlines at the corner's
       vdd, hold SNM at VDD_cim, core frozen before the VDD_cim search
     - short bench (cells ``xrq`` and ``xrb`` at vdd, ``xhq`` and ``xhb`` at
       VDD_cim), row hold_snm_vs_6t at all five corners in ``signoff run``
     - bench built and run; the refinement sizes the core first at 1.80 V
       and varies only M7, M8 and the ratio after it
       (``tests/test_refine.py``, the port step and the short search)
   * - R3
     - detector at 0.6 VDD, eight steps within VDD / 2
     - short bench rbl_step and the offset design check at the count-8
       common mode
     - open, column not built
   * - R4
     - loop under 15 % of the window at ff_hot, M7 100 mV over threshold at
       ss_cold
     - sizing refinement scores the ratio at every corner and keeps M7
       110 mV over threshold at ss_cold (579 mV in its run); the loop budget
       at ff_hot waits for the column benches
     - M7 part built; loop open, column not built
   * - R5
     - M7 at least four times the minimum width (1.68 um on SKY130)
     - sizing record; the narrow read pull-down fault against rbl_step, with
       its hand calculation and schematic run per corner
     - width in the record; fault open, column not built
   * - R6
     - Q and QB labelled in bitcell_8t, RBL, TBL and REFBL in cim_column,
       every patch fault with a build
     - ``tests/test_layout.py`` reads the labels from the built GDS, and the
       short bench forces ``xhq.q`` on the extracted netlist in ``signoff run``
     - bitcell done; column labels open
   * - R7
     - agreement check after both sign-off runs, failing on a missing report
     - agreement check with reports in tests/cases
     - open, not built
   * - R8
     - searches read by measurements that cannot miss
     - the short bench writes whole curves and the write-margin ramp, and
       ``temsa.snm`` and ``temsa.write_margin`` compute the figures, so no
       ngspice measurement can miss; ``tests/test_write_margin.py`` and
       ``tests/test_snm.py`` give missing, garbled and glitched curves, which
       fail
     - done for the bitcell; engine and offset bisection open
   * - R9
     - energy budget at ff_hot with every switching node
     - short bench energy_pj at every corner
     - open, column not built
   * - R10
     - pattern test in a bench of its own
     - configuration lists ``pattern`` apart from ``short``
     - open, column not built

2. Cases of the second review
=============================

Four cases came from a second reading of the plan. Each was taken as far as
the parts that exist allow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - case
     - finding
     - run and outcome
     - state
   * - 1
     - An active row that stores 0 shares the charge of the node between M7
       and M8 with RBL when M8 sits on RBL, and is counted.
     - Sixteen rows storing 0 on a 40 fF RBL at tt (schematic design run).
       With M8 on RBL, RBL fell 291 mV. With M7 on RBL and M8 on VSS, as
       bitcell_8t is now drawn, it fell 0.03 mV. The bench ``sharing`` keeps
       the case as row zero_row_sharing of the project's configuration
       (within 4 mV, a tenth of the least step), read after the wordline
       pulse. On the extracted cell RBL rises 10 to 59 mV, carried by the
       long channel of M7 (see the bitcell datasheet).
     - charge sharing fixed in the cell; the row is unmet until the read
       port is resized, and the column's pattern bench must also evaluate k
       and k + 1 with every zero row active (open)
   * - 2
     - Comparator kickback moves RBL twice as far as REFBL.
     - The REFBL dummy must be a clocked copy of the input device, and the
       offset bench must drive the comparator from floating C_RBL and
       C_REFBL.
     - not built yet, rule in the comparator_offset row of
       ``signoff/pending``
   * - 3
     - Read-port mismatch is missing from the decision margin.
     - The half-step budget must hold 3-sigma read-port mismatch, M7's area
       must be sized from it, and the column must be run with mismatch
       samples at k = 7, counts 7 and 8, at ss_cold.
     - not built yet, rule in the pattern row of ``signoff/pending``
   * - 4
     - Comparator offset is never checked near VDD.
     - Offset must be measured at the k = 0 and k = 7 common modes at every
       corner of the locked file, and the worse reported as offset_mv.
     - not built yet, rule in the comparator_offset row of
       ``signoff/pending``

3. Findings of the bitcell work
===============================

One finding came from the runs of the bitcell and the Table I study. It is not
part of either review and has no fix yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - finding
     - case
     - run and outcome
     - state
   * - B1
     - The read pull-down M7 is long (12 um at 1.68 um wide in the
       first-order sizing, 9.79 um after the refinement) to hold the read
       current at 3 to 10 uA with its gate at VDD_cim. When RWL turns M8 on,
       the node between M7 and M8 falls, the channel of M7 fills partly from
       its drain, and RBL is lifted.
     - Three attempts are recorded. First, M7 was put on RBL and M8 on VSS,
       which removed charge sharing (case 1) but left the kick. Second, the
       sharing bench was given a switched precharge and a read after the
       wordline pulse, as the comparator sees it: sixteen stored-0 rows lift
       RBL by 10 to 59 mV on the extracted cell. Third, the refinement
       shortened M7 to the least length that the read window allows at the
       least VDD_cim: 9 to 55 mV (ff_hot worst), and one stored-1 cell on
       40 fF at tt lifts RBL by 385 mV instead of 535 mV. At 1.305 V, tt and
       27 C the access time is 5.9 ns against 0.43 ns from the read current
       (``tests/test_checks.py``). The lift scales with M7's gate area, which
       is least at the least width, and R5 fixes that width, so the plan as
       it stands cannot close the row.
     - open, listed in ``signoff/pending`` under the sharing row and the
       access-time check; it needs a decision on the plan (bitline load,
       VDD_cim, a keeper or the wordline timing)
