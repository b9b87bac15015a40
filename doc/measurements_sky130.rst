.. ----------------------------------------------------------------------------
.. measurements_sky130.rst   cell measurements and their checks, SKY130
.. ----------------------------------------------------------------------------

===================================
SKY130 cell measurements and checks
===================================

1. Measurements
===============

The cell figures of the Table I study are measured by ``temsa.measure`` in one
ngspice process per call, with the models loaded once and every measurement
of every cell and supply in one control block. Each measurement has its own
copy of the cell and its own supply sources.

=============== ==============================================================
figure          definition
=============== ==============================================================
read SNM        butterfly with the read path on (WWL for the 6T, RWL for the
                8T and 10T), supplies at the cell's supply
hold SNM        butterfly with every wordline low
write margin    noise on the low write bitline, ramped down from the supply
                in 10 us from the old state, lesser of both directions
access time     read wordline at 50 % to a 100 mV drop below the precharge
                level on a 40 fF bitline, one cell discharging, the precharge
                released before the wordline rises
leakage power   supply power of one cell in hold, both states averaged
=============== ==============================================================

The access copy holds its bitline (RBL of the 8T and 10T, both write bitlines
of the 6T) at the cell's supply through a kit pfet of 1/0.15 um. Its gate
rises to the supply from 0.49 to 0.5 ns, and the read wordline rises from
1.00 to 1.01 ns. The release lifts the bitline by its gate charge (12 mV on
the 8T at 1.305 V and 20 mV on the 6T at 1.8 V, tt and 27 C), so the
precharge level is read where the wordline leaves ground, at 1 % of the
supply. The bitline must start within 1 mV of the supply and stay within
50 mV of it until that point.

2. Checks
=========

Each kind of figure is compared at one point with a second simulation or a
hand calculation by ``temsa.checks``. The figures below are those of the
tests in ``tests/test_checks.py`` at tt and 27 C, with the 8T and 10T at
1.404 V (VDD_cim of the sizing record) and the 6T at 1.80 V, run on the tree
of the commit that brought in the resized read port.

================ ======================================== ======== =========== ===========
figure           second figure                            cell     measured    second
================ ======================================== ======== =========== ===========
access time      C 0.1 V / I from the simulated current   6T       31.67 ps    27.71 ps
access time      C 0.1 V / I from the simulated current   8T       502 ps      185 ps
access time      C 0.1 V / I from the simulated current   10T      591 ps      239 ps
leakage          sum of single-device runs                8T       13.227 pW   13.227 pW
write margin     transient write one 10 mV step either    8T       417.9 mV    418.9 mV
                 side
hold SNM         Seevinck's method, noise at both inputs  8T       598.9 mV    599.2 mV
================ ======================================== ======== =========== ===========

The access-time check misses on the 8T and 10T, and both tests stay in as
listed misses. When RWL rises, M7's channel charge pulls Q down by about
0.4 V, and the minimum M4 restores it over some 0.3 ns, so the read current
builds up slowly and the drop takes 2.5 to 2.7 times C 0.1 V / I. The leakage
check uses the same models as the measurement, so it mainly confirms the
bookkeeping of terminals and states. The read-port figures of the whole-cell
bench and the read-stack sigma have their own checks, described in the
document Sizing refinement on SKY130 (section 4).

The final operating point of the measurement gives Newton 2,000 iterations
before ngspice falls back to gmin stepping. With the resized read port the
fallback had left every copy of a deck at the metastable point (the 10T at
VDD_cim, and the 6T beside the 8T and 10T in Table I).

3. First-order sizing
=====================

``python -m temsa.first_order --kit sky130`` extracts threshold, linear and
saturation transconductance and subthreshold slope from DC sweeps of the kit's
models at every corner, and gives beta, gamma, the read-port current and a
start point with bounds for every width and length. Its output is kept in
``doc/first_order_sky130.txt``. The predicted read current of M7 and M8 lies
within 2.6 % of a direct simulation at every corner, and the model's read SNM
rises by 47 mV per unit beta from beta 2 to 3 against 55 mV in simulation,
both read from that output. The read port has no current window. Its bounds
are two to four minimum widths and up to 20 minimum lengths for M7, up to
three minimum widths and two minimum lengths for M8, and a VDD_cim ratio from
the overdrive floor of M7 at ss_cold up to 1. The starts of the read port and
of the ratio are taken from the record, because the first-order model has no
hold SNM and no whole-cell bench.

4. Table I
==========

``temsa table1 --kit sky130`` gives the comparison in the form of Table I of
the reference paper, kept in ``doc/table1_sky130.rst``. At tt and 27 C the 8T
reaches the 6T read SNM at 0.966 V, a ratio of 0.537. The VDD_cim of the
sizing record is higher (0.780) because the bitcell rows must hold at all five
corners, where fs_hot sets the floor near 0.725, and the read port's dip of Q
pulled the ratio higher still. With the resized read port the 8T access time
at the equal-SNM supply fell from 13.6 ns to 1.63 ns at 27 C.
