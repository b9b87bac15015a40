# TEMSA

TEMSA (Two-kit Equal-Margin Sizing Assistant) is a Python package that sizes decoupled-read SRAM cells, following the method of Comparative BTI Reliability Analysis of SRAM Cell Designs in Nano-Scale CMOS Technology (Section III). The 6T cell is judged at nominal supply, and the 8T and 10T core supplies are lowered until their hold SNM equals the 6T read SNM. The sizing is proven on a compute-in-memory column of sixteen 8T cells, laid out and signed off on SKY130 and, later, on SG13G2.

The first blocks, the 8T bitcell and its timing replica, are built for each kit from its sizing record (sizing/sky130.toml, sizing/sg13g2.toml) into netlists, benches and layouts, together with a four-row stack that shows how the two cells abut in a column. The SG13G2 layouts place the kit's SG13_dev PCells. The first-order sizing, the sizing refinement and the Table I comparison run on both kits by the same commands:

    temsa first-order --kit sky130
    temsa size --kit sky130
    temsa first-order --kit sg13g2
    temsa size --kit sg13g2
    temsa table1 --kit sky130
    temsa table1 --kit sg13g2

`temsa size` writes the sizing record; each committed record was written by it with seed 130, as the documents Sizing refinement on SKY130 and Sizing refinement on SG13G2 in doc/ describe. It scores the read port on a bench of whole cells (eight bitcell_8t against eight replica_8t) and on mismatch samples of the read stack. `temsa size --kit sky130 --benchmark 12` compares the persistent ngspice engine with a fresh process per evaluation, and `python -m temsa.readruns --kit sky130` repeats the read-port runs of the record for the datasheet.

The column's StrongARM comparator, with its isolation switches and held capacitors, is built on SKY130 from its own record (sizing/strongarm_sky130.toml) into a netlist, the offset bench and a layout whose input pair sits in a closed substrate guard ring. `python -m temsa.guardring build/gds/sky130/strongarm.gds` is the project's own check of that ring, and `python -m temsa.comparator_runs --kit sky130` repeats the comparator's design runs for its datasheet (doc: StrongARM comparator on SKY130). `python -m temsa.overvoltage` reads a transient of a cell and reports the largest gate-source, gate-drain, gate-bulk and drain-source voltage of every device against the kit's highest corner supply; the comparator's design run applies it at ff_hot. `python -m temsa.frontend --kit sky130` runs the comparator on falling lines, as the column presents them, and gives the held-input gain and the window floor per corner and level.

`make doc` writes these outputs to doc/. The rest of the column is not built yet, and signoff/pending lists every open item.

## 1. Tools

The project needs the tools below on PATH. They are not installed by pip.

| tool | use |
|---|---|
| signoff | the project's sign-off command (drc, lvs, pex and the specification rows) |
| ngspice | bench simulation |
| magic, netgen | extraction and LVS, called by signoff |
| klayout | DRC, called by signoff |

The process kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2). SG13G2 runs copy the kit's ngspice start-up file into each run folder and set PDK=ihp-sg13g2 themselves. Only `signoff run` ending in the line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending, which is not a sign-off.

## 2. Set-up

The Python packages are numpy, scipy, optuna, jinja2, klayout and, for the tests, pytest. All of them are taken from PyPI.

To build every netlist and layout and run sign-off on a fresh machine:

    python3 -m venv .venv && . .venv/bin/activate && pip install -e . && make signoff

To run the tests on a fresh machine:

    python3 -m venv .venv && . .venv/bin/activate && pip install -e '.[test]' && python -m pytest -q -rx

CI runs `.ci/run`, which installs what it uses, runs the tests, builds the netlists and layouts, runs the own layout checks (LU.b and wide-line spacing on SG13G2, the guard ring on SKY130) and runs `signoff run` on signoff/cim_column_sky130.toml and signoff/cim_column_sg13g2.toml.

## 3. Layout of the repository

The folders are used as follows.

| path | contents |
|---|---|
| sizing/ | sizing records, one per kit, and the comparator's record |
| temsa/ | measurements, record reader, netlist writer and layout generators |
| cells/ | cell templates, the generator and the generated netlists per kit |
| benches/ | bench templates, generated benches per kit and their post scripts |
| signoff/ | sign-off configurations, locked limits and the open items |
| tests/ | pytest tests, tests/cases for inputs written here |
| doc/ | design notes and the review table |

Generated netlists and benches are committed, and CI fails when they differ from a fresh run of the generator. Layouts go to build/gds/KIT and are never committed.
