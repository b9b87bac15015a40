# ----------------------------------------------------------------------------
# measure.py   cell measurements in one ngspice run per corner
# ----------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from temsa.netlist import CELLS, render
from temsa.series import finite_series
from temsa.snm import butterfly_snm
from temsa.spice import model_header, run
from temsa.spicedata import WRDATA_SETUP, read_wrdata
from temsa.write_margin import least_write_margin, write_margin

# ---- Fixed counts ----------------------------------------------------------
# DC sweeps run the forcing source from 0 to 1 and scale it by each copy's own
# supply, so every point has the same 501 steps whatever its supply.
SWEEP_STEP      = 0.002          # fraction of the supply
# The write ramp takes 10 us. A 1 us ramp put the 8T write margin 10 mV under
# the DC write level, because Q carries the gate of the long M7.
RAMP_STOP       = 10e-6          # s, write ramp from the supply down
RAMP_STEP       = 10e-9          # s
RAMP_FLOOR      = -0.25          # end of the ramp, fraction of the supply
WORDLINE_DELAY  = 1e-9           # s, read wordline held low
WORDLINE_RISE   = 10e-12         # s, 0 to 100 %, also the precharge release edge
WORDLINE_START  = 0.01           # fraction of the supply, wordline off ground
PRECHARGE_OFF   = 0.5e-9         # s, precharge gate reaches the supply
PRECHARGE_WIDTH = 1.0            # um, at the kit's least length
ACCESS_STOP     = 200e-6         # s, access transient
ACCESS_STEP     = 200e-9         # s, largest step, so at least 1000 steps
ACCESS_RELTOL   = 1e-4
OP_ITERATIONS   = 2000           # Newton iterations of the final operating point
ACCESS_DROP     = 0.1            # V, bitline drop that ends the access time
BITLINE_FF      = 40.0           # fF, read bitline estimate of the column
# The precharge device holds the bitline at the supply until its release,
# which then lifts the bitline through its gate charge, by 12 mV on the 8T at
# 1.305 V (tt, 27 C) and by up to 27 mV on the 6T at 1.98 V (ff, 125 C). The
# drop is therefore taken from the level at the wordline's start.
PRECHARGE_SLACK = 1e-3           # V, bitline against the supply at time 0
LEVEL_SLACK     = 0.05           # V, bitline against the supply until the wordline
STATE_SLACK     = 0.1            # fraction of the supply, stored-state check
READ_BUMP_SLACK = 0.5            # fraction of the supply, 6T node under read

PORTS = {
    "bitcell_6t":  ("WBL", "WBLB", "WWL", "VDDC", "VSS"),
    "bitcell_8t":  ("WBL", "WBLB", "RBL", "WWL", "RWL", "VDDC", "VSS"),
    "bitcell_10t": ("WBL", "WBLB", "RBL", "WWL", "RWL", "VDDC", "VSS"),
}
INNER = {"bitcell_6t": ("q", "qb"), "bitcell_8t": ("q", "qb", "tail"),
         "bitcell_10t": ("q", "qb", "tail", "keep")}


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class CellFigures:
    """Figures of one cell at one supply, SI units.

    read_snm is taken while the cell is read through its own read port: the
    write wordline of the 6T, the read wordline of the 8T and 10T with RBL at
    the supply. core_read_snm has the write wordline on and both write
    bitlines at the supply (the 6T-style read of the core), equal to read_snm
    for the 6T. The access time and read current are taken on a fixed bitline
    load (bitline_load, in F) on RBL, or on each write bitline of the 6T.
    write_margins holds (write 0 into Q, write 1 into Q) and write_margin the
    lesser. The access time runs from the wordline's 50 % point to a drop of
    the bitline below its precharge level, the level where the wordline starts
    to rise after the precharge device has been released. The leakage is the
    mean over both stored states, and hold_voltages holds the inner node
    voltages of the two states (Q = 0 first).
    """
    cell: str
    supply: float
    bitline_load: float
    read_snm: float
    core_read_snm: float
    hold_snm: float
    write_margin: float
    write_margins: tuple
    access_time: float
    read_current: float
    leakage_power: float
    leakage_current: float
    hold_voltages: tuple = field(repr=False)


# ---- Pure computations -----------------------------------------------------

def _series(values, label):
    return finite_series(values, label, 2, MeasureError)


def _supply(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"supply must be a positive number, got {value!r}")
    return float(value)


def crossing(time, values, level, rising):
    """First time at which values passes level, linearly interpolated."""
    time = _series(time, "time")
    values = _series(values, "waveform")
    if time.size != values.size:
        raise MeasureError(f"{time.size} time points against {values.size} values")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise at every point")
    past = values >= level if rising else values <= level
    hits = numpy.nonzero(past)[0]
    if hits.size == 0:
        edge = "rise to" if rising else "fall to"
        raise MeasureError(f"waveform does not {edge} {level:.4g} V by {time[-1]:.4g} s")
    after = int(hits[0])
    if after == 0:
        return float(time[0])
    before = after - 1
    fraction = (values[before] - level) / (values[before] - values[after])
    return float(time[before] + fraction * (time[after] - time[before]))


def access_time(time, wordline, bitline, supply, drop=ACCESS_DROP):
    """Wordline 50 % point to a drop of the bitline below its precharge level.

    The precharge level is the bitline where the wordline leaves ground, by
    WORDLINE_START of the supply. The bitline must start at the supply, stay
    within LEVEL_SLACK of it until that point and must not pass the drop
    before the wordline's 50 % point.
    """
    supply = _supply(supply)
    time = _series(time, "time")
    bitline = _series(bitline, "bitline")
    if time.size != bitline.size:
        raise MeasureError(f"{time.size} time points against {bitline.size} bitline values")
    if abs(bitline[0] - supply) > PRECHARGE_SLACK:
        raise MeasureError(f"bitline starts at {bitline[0]:.4g} V, not precharged to {supply:.4g} V")

    # precharge level, and the worst point before it
    start = crossing(time, wordline, WORDLINE_START * supply, rising=True)
    held = numpy.append(bitline[time < start], numpy.interp(start, time, bitline))
    worst = float(held[numpy.argmax(numpy.abs(held - supply))])
    if abs(worst - supply) > LEVEL_SLACK:
        way = "falls" if worst < supply else "rises"
        raise MeasureError(f"bitline {way} to {worst:.4g} V before the wordline rises, more than "
                           f"{1e3 * LEVEL_SLACK:.4g} mV from the {supply:.4g} V precharge")
    level = float(held[-1])

    middle = crossing(time, wordline, 0.5 * supply, rising=True)
    end = crossing(time, bitline, level - drop, rising=False)
    if end <= middle:
        raise MeasureError(f"bitline falls {1e3 * drop:.4g} mV before the wordline rises")
    return end - middle


def leakage_power(states, supply):
    """Mean hold power over the stored states, in W.

    Each state maps its supply sources to their ngspice branch currents
    (positive into the source's + terminal), every source at the supply.
    """
    supply = _supply(supply)
    if len(states) != 2:
        raise MeasureError(f"leakage needs both stored states, got {len(states)}")
    powers = []
    for index, currents in enumerate(states):
        if not currents:
            raise MeasureError(f"state {index}: no supply currents")
        total = 0.0
        for name, current in currents.items():
            if isinstance(current, bool) or not isinstance(current, numbers.Real) \
                    or not math.isfinite(current):
                raise MeasureError(f"state {index}: current of {name} is {current!r}")
            total -= current
        if total <= 0:
            raise MeasureError(f"state {index}: the cell returns {-total:.4g} A to its supplies")
        powers.append(total * supply)
    return sum(powers) / len(powers)


def check_state(values, stored, supply, label, slack_fraction=STATE_SLACK):
    """Raises unless Q and QB sit near the rails of the stored bit."""
    high, low = (values["q"], values["qb"]) if stored else (values["qb"], values["q"])
    slack = slack_fraction * supply
    if high < supply - slack or low > slack:
        raise MeasureError(f"{label}: Q = {values['q']:.4g} V, QB = {values['qb']:.4g} V, "
                           f"not the stored {stored}")


# ---- Deck pieces -----------------------------------------------------------

def _check_cell(cell):
    if cell not in CELLS:
        raise MeasureError(f"unknown cell '{cell}' (known: {', '.join(CELLS)})")


def _value(number):
    return f"{number:.6g}"


def instance(name, cell, drive):
    """Instance x<name> of cell with its own sources, one per port.

    drive maps a port to a DC level, or to the text of a source or load.
    Ports left out are tied to their level as a number. VSS is ground.
    """
    lines = []
    nets = []
    for port in PORTS[cell]:
        if port == "VSS":
            nets.append("0")
            continue
        net = f"{name}_{port.lower()}"
        nets.append(net)
        level = drive[port]
        if isinstance(level, str):
            lines.append(level.replace("{net}", net).replace("{name}", f"{name}_{port.lower()}"))
        else:
            lines.append(f"v{name}_{port.lower()} {net} 0 dc {_value(level)}")
    lines.insert(0, f"x{name} {' '.join(nets)} {cell}")
    return lines


def _levels(cell, supply, write=0.0, read=0.0):
    levels = {"WBL": supply, "WBLB": supply, "WWL": write, "VDDC": supply}
    if "RBL" in PORTS[cell]:
        levels.update(RBL=supply, RWL=read)
    return levels


def _state(name, stored, supply, statement):
    high, low = ("q", "qb") if stored else ("qb", "q")
    return f"{statement} v(x{name}.{high})={_value(supply)} v(x{name}.{low})=0"


def _subcircuits(record, cells):
    return "\n".join(render(record, cell) for cell in dict.fromkeys(cells))


def _read_port(cell):
    return ("WWL", "WBL") if cell == "bitcell_6t" else ("RWL", "RBL")


# ---- Hold SNM scan ---------------------------------------------------------

def _scan_deck(record, process, temp, cells, labels):
    lines = [f"hold SNM scan of {', '.join(cells)}",
             model_header(record.kit.name, process, temp),
             f".param supply = {labels[0]}",
             _subcircuits(record, cells),
             "vsweep sweep 0 dc 0"]
    for index, cell in enumerate(cells):
        levels = {port: "{supply}" for port in ("WBL", "WBLB", "RBL", "VDDC")}
        levels.update(WWL=0.0, RWL=0.0)
        for side, node in (("q", "q"), ("b", "qb")):
            name = f"c{index}h{side}"
            drive = {port: ("v{name} {net} 0 dc " + value if isinstance(value, str) else value)
                     for port, value in levels.items()}
            lines += instance(name, cell, drive)
            lines.append(f"e{name} x{name}.{node} 0 sweep 0 {{supply}}")

    vectors = " ".join(f"v(xc{index}hq.q) v(xc{index}hq.qb) v(xc{index}hb.qb) v(xc{index}hb.q)"
                       for index in range(len(cells)))
    lines += [".control",
              *WRDATA_SETUP,
              f"foreach value {' '.join(labels)}",
              "alterparam supply = $value",
              "reset",
              f"dc vsweep 0 1 {SWEEP_STEP}",
              # wrdata expands $value only at the end of the file name
              f"wrdata hold_$value {vectors}",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def hold_snm_scan(record, process, temp, cells, supplies, folder):
    """Hold SNM (V) of each cell at each supply, VDDC at the supply.

    Both wordlines are low and every bitline sits at the supply. One ngspice
    process loads the models once and steps the supply with alterparam.
    """
    cells = list(cells)
    if not cells:
        raise MeasureError("no cells to scan")
    for cell in cells:
        _check_cell(cell)
    supplies = [_supply(value) for value in supplies]
    if not supplies:
        raise MeasureError("no supplies to scan")
    labels = [_value(value) for value in supplies]
    if len(set(labels)) != len(labels):
        raise MeasureError(f"supplies repeat: {', '.join(labels)}")

    folder = Path(folder)
    run(_scan_deck(record, process, temp, cells, labels), folder, record.kit)

    results = {}
    for supply, label in zip(supplies, labels):
        for index, cell in enumerate(cells):
            names = [f"v(xc{index}hq.q)", f"v(xc{index}hq.qb)",
                     f"v(xc{index}hb.qb)", f"v(xc{index}hb.q)"]
            data = read_wrdata(folder / f"hold_{label}", names)
            results[(cell, supply)] = butterfly_snm(*(data[name] for name in names)).snm
    return results


# ---- Cell measurements -----------------------------------------------------

def point_deck(prefix, cell, supply, load, kit):
    """Copies of one point and the control lines that read them out."""
    vdd = _value(supply)
    word, bitline = _read_port(cell)
    lines = []
    ics = []
    nodesets = []

    # butterflies, forced through the flattened inner node
    plans = [("h", _levels(cell, supply))]
    if cell == "bitcell_6t":
        plans.append(("r", _levels(cell, supply, write=supply)))
    else:
        plans.append(("r", _levels(cell, supply, read=supply)))
        plans.append(("c", _levels(cell, supply, write=supply)))
    butterflies = []
    for kind, levels in plans:
        for side, node in (("q", "q"), ("b", "qb")):
            name = f"{prefix}{kind}{side}"
            lines += instance(name, cell, levels)
            lines.append(f"e{name} x{name}.{node} 0 sweep 0 {vdd}")
        butterflies += [f"v(x{prefix}{kind}q.q)", f"v(x{prefix}{kind}q.qb)",
                        f"v(x{prefix}{kind}b.qb)", f"v(x{prefix}{kind}b.q)"]

    # write ramps, old state first
    ramp = (f"v{{name}} {{net}} 0 pwl(0 {vdd} {RAMP_STOP:g} "
            f"{_value(RAMP_FLOOR * supply)})")
    for name, port, stored in ((f"{prefix}w0", "WBL", 1), (f"{prefix}w1", "WBLB", 0)):
        drive = _levels(cell, supply, write=supply)
        drive[port] = ramp
        lines += instance(name, cell, drive)
        ics.append(_state(name, stored, supply, ".ic"))
        nodesets.append(_state(name, stored, supply, ".nodeset"))
    ramps = [f"v({prefix}w0_wbl)", f"v(x{prefix}w0.q)", f"v({prefix}w1_wblb)", f"v(x{prefix}w1.qb)"]

    # The 8T and 10T discharge RBL when Q is high. The 6T is read on the
    # side that stores 0, which is taken as Q, so WBL discharges.
    stored = 0 if cell == "bitcell_6t" else 1

    # read current, bitline held at the supply
    name = f"{prefix}ir"
    if cell == "bitcell_6t":
        lines += instance(name, cell, _levels(cell, supply, write=supply))
    else:
        lines += instance(name, cell, _levels(cell, supply, read=supply))
    nodesets.append(_state(name, stored, supply, ".nodeset"))

    # access, each bitline load precharged by a pfet released before the wordline
    # Once released, the pfet leaks into a bitline 100 mV down, 3 pA at tt and
    # 27 C and 5.5 nA at ff and 125 C. That is small against read currents of
    # microamps, though not near the least current the transient can time.
    name = f"{prefix}at"
    drive = _levels(cell, supply)
    drive[word] = (f"v{{name}} {{net}} 0 pwl(0 0 {WORDLINE_DELAY:g} 0 "
                   f"{WORDLINE_DELAY + WORDLINE_RISE:g} {vdd})")
    precharge = (f"x{{name}}_pc {{net}} {name}_pc {name}_vddc {name}_vddc {kit.pfet} "
                 f"{kit.geometry(f'{PRECHARGE_WIDTH:g}', f'{kit.min_length:g}')}")
    loaded = ("WBL", "WBLB") if cell == "bitcell_6t" else ("RBL",)
    for port in loaded:
        drive[port] = f"c{{name}} {{net}} 0 {load:g}f\n{precharge}"
    lines += instance(name, cell, drive)
    lines.append(f"v{name}_pc {name}_pc 0 pwl(0 0 {PRECHARGE_OFF - WORDLINE_RISE:g} 0 "
                 f"{PRECHARGE_OFF:g} {vdd})")
    ics.append(_state(name, stored, supply, ".ic"))
    nodesets.append(_state(name, stored, supply, ".nodeset"))
    access = [f"v({name}_{word.lower()})", f"v({name}_{bitline.lower()})"]

    # leakage, both stored states
    for state in (0, 1):
        name = f"{prefix}l{state}"
        lines += instance(name, cell, _levels(cell, supply))
        nodesets.append(_state(name, state, supply, ".nodeset"))

    # operating point figures
    echoes = []
    sources = [port.lower() for port in PORTS[cell] if port in ("WBL", "WBLB", "RBL", "VDDC")]
    names = {f"{prefix}ir_{bitline.lower()}": f"-i(v{prefix}ir_{bitline.lower()})"}
    for node in ("q", "qb"):
        names[f"{prefix}ir_{node}"] = f"v(x{prefix}ir.{node})"
    for state in (0, 1):
        for source in sources:
            names[f"{prefix}l{state}_{source}"] = f"i(v{prefix}l{state}_{source})"
        for node in INNER[cell]:
            names[f"{prefix}l{state}_{node}"] = f"v(x{prefix}l{state}.{node})"
    for vector, expression in names.items():
        echoes += [f"let {vector} = {expression}", f'echo "@{vector} = $&{vector}"']

    return {"prefix": prefix, "lines": lines, "ics": ics, "nodesets": nodesets, "butterflies": butterflies,
            "ramps": ramps, "access": access, "echoes": echoes, "figures": list(names)}


def _check_points(points):
    points = [(cell, _supply(supply)) for cell, supply in points]
    if not points:
        raise MeasureError("no points to measure")
    for cell, _ in points:
        _check_cell(cell)
    if len(set(points)) != len(points):
        raise MeasureError("points repeat")
    return points


def cells_deck(record, process, temp, points, bitline_ff=BITLINE_FF):
    """Deck text and the per-point pieces of measure_cells."""
    pieces = [point_deck(f"p{index}", cell, supply, bitline_ff, record.kit)
              for index, (cell, supply) in enumerate(points)]
    lines = [f"cell measurements of {len(points)} points",
             model_header(record.kit.name, process, temp),
             _subcircuits(record, [cell for cell, _ in points]),
             "vsweep sweep 0 dc 0"]
    for (cell, supply), piece in zip(points, pieces):
        lines.append(f"* ---- {cell} at {_value(supply)} V")
        lines += piece["lines"]
    lines += [line for piece in pieces for line in piece["ics"]]
    lines += [line for piece in pieces for line in piece["nodesets"]]

    def vectors(key):
        return " ".join(vector for piece in pieces for vector in piece[key])

    # The operating points run last, with gmin and abstol lowered to 1e-15.
    # At the default gmin of 1 pS the hold current of the 8T storing 1 came
    # out 45 % high at 1.37 V. Newton gets OP_ITERATIONS before ngspice falls
    # back to gmin stepping, which drops the nodesets and left every copy at
    # the metastable point (6T at 1.8 V beside an 8T with M7 0.84/1.93).
    lines += [".control",
              *WRDATA_SETUP,
              f"dc vsweep 0 1 {SWEEP_STEP}",
              f"wrdata butterflies.txt {vectors('butterflies')}",
              f"tran {RAMP_STEP:g} {RAMP_STOP:g} 0 {RAMP_STEP:g}",
              f"wrdata ramps.txt {vectors('ramps')}",
              f"option reltol={ACCESS_RELTOL:g}",
              f"tran {WORDLINE_RISE:g} {ACCESS_STOP:g} 0 {ACCESS_STEP:g}",
              f"wrdata access.txt {vectors('access')}",
              f"option gmin=1e-15 abstol=1e-15 itl1={OP_ITERATIONS}",
              "op"]
    lines += [line for piece in pieces for line in piece["echoes"]]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", pieces


def point_figures(folder, cell, supply, piece, figures, bitline_ff=BITLINE_FF):
    """CellFigures of one point from the files and figures of its run."""
    folder = Path(folder)
    prefix = piece["prefix"]
    bitline = _read_port(cell)[1]

    # butterflies
    data = read_wrdata(folder / "butterflies.txt", piece["butterflies"])
    columns = [data[name] for name in piece["butterflies"]]
    hold = butterfly_snm(*columns[0:4]).snm
    read = butterfly_snm(*columns[4:8]).snm
    core = butterfly_snm(*columns[8:12]).snm if len(columns) == 12 else read

    # write margins
    data = read_wrdata(folder / "ramps.txt", piece["ramps"])
    noise_zero, q_zero, noise_one, qb_one = (data[name] for name in piece["ramps"])
    margins = (write_margin(noise_zero, q_zero, supply), write_margin(noise_one, qb_one, supply))

    # access
    data = read_wrdata(folder / "access.txt", ["time"] + piece["access"])
    delay = access_time(*(data[name] for name in ["time"] + piece["access"]), supply)

    # read current
    # The 6T is read through its core, so its low node carries the read bump
    # and is only held to stay under half the supply.
    stored = 0 if cell == "bitcell_6t" else 1
    slack = READ_BUMP_SLACK if cell == "bitcell_6t" else STATE_SLACK
    check_state({node: figures[f"{prefix}ir_{node}"] for node in ("q", "qb")},
                stored, supply, f"read current copy of {cell}", slack)
    current = figures[f"{prefix}ir_{bitline.lower()}"]
    if current <= 0:
        raise MeasureError(f"{cell} at {supply:.4g} V: read current {current:.4g} A is not a discharge")

    # leakage
    sources = [port.lower() for port in PORTS[cell] if port in ("WBL", "WBLB", "RBL", "VDDC")]
    states = []
    voltages = []
    for state in (0, 1):
        nodes = {node: figures[f"{prefix}l{state}_{node}"] for node in INNER[cell]}
        check_state(nodes, state, supply, f"leakage copy of {cell}, state {state}")
        voltages.append(nodes)
        states.append({source: figures[f"{prefix}l{state}_{source}"] for source in sources})
    power = leakage_power(states, supply)

    return CellFigures(cell=cell, supply=supply, bitline_load=bitline_ff * 1e-15,
                       read_snm=read, core_read_snm=core, hold_snm=hold,
                       write_margin=least_write_margin(*margins), write_margins=margins,
                       access_time=delay, read_current=current,
                       leakage_power=power, leakage_current=power / supply,
                       hold_voltages=tuple(voltages))


def measure_cells(record, process, temp, points, folder, bitline_ff=BITLINE_FF):
    """CellFigures for each (cell, supply) point, in one ngspice run.

    Every point gets its own copies of the cell, one per measurement, each
    with its own sources. The bitline load is a fixed capacitor of bitline_ff
    fF (40 fF by default, the column's read bitline estimate) on RBL, and the
    same on each write bitline of the 6T. A pfet of the kit (1 um at the
    least length) precharges each loaded bitline to the supply. Its gate rises
    to the supply from 0.49 to 0.5 ns and the wordline from 1 to 1.01 ns. The
    access transient runs for 200 us with steps of at most 200 ns, enough for
    a read current down to 20 pA.
    """
    points = _check_points(points)
    if isinstance(bitline_ff, bool) or not isinstance(bitline_ff, numbers.Real) \
            or not bitline_ff > 0:
        raise MeasureError(f"bitline load must be a positive number of fF, got {bitline_ff!r}")
    folder = Path(folder)
    deck, pieces = cells_deck(record, process, temp, points, bitline_ff)
    expected = [name for piece in pieces for name in piece["figures"]]
    figures = run(deck, folder, record.kit, expected=expected)
    return {point: point_figures(folder, *point, piece, figures, bitline_ff)
            for point, piece in zip(points, pieces)}
