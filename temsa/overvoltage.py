# ----------------------------------------------------------------------------
# overvoltage.py   terminal voltages of every MOS device in a transient
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from temsa.devices import DeviceError, load_corners
from temsa.kits import KitError
from temsa.spicedata import SpiceDataError, read_wrdata

RULE      = "overvoltage"
GROUND    = ("0", "gnd")
SG13_MOS  = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS     = (("gs", "gate", "source"),
             ("gd", "gate", "drain"),
             ("gb", "gate", "bulk"),
             ("ds", "drain", "source"))
TERMINALS = ("drain", "gate", "source", "bulk")

# Differences of two seven-digit readings can land a few ulp above a limit
# that they meet exactly, so a peak fails only above limit + TOLERANCE.
TOLERANCE = 1e-9    # V


class OvervoltageError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    line: int


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple
    path: Path


@dataclass(frozen=True)
class Peak:
    pair: str
    value: float    # V, magnitude
    time: float     # s


@dataclass(frozen=True)
class DeviceStress:
    device: Device
    peaks: tuple    # one Peak per entry of PAIRS

    @property
    def worst(self):
        return max(self.peaks, key=lambda peak: peak.value)


@dataclass(frozen=True)
class Report:
    limit: float
    devices: tuple

    @property
    def worst(self):
        return max(self.devices, key=lambda stress: stress.worst.value)

    def above(self, stress):
        return [peak for peak in stress.peaks if peak.value > self.limit + TOLERANCE]

    @property
    def failing(self):
        return [stress for stress in self.devices if self.above(stress)]

    @property
    def passes(self):
        return not self.failing


# ============================================================================
# Netlist
# ============================================================================

def is_mos(model):
    model = model.lower()
    return "nfet" in model or "pfet" in model or model in SG13_MOS


def _statements(path, text):
    """(line number, tokens) of every statement, continuations joined."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|(?:^|\s)\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise OvervoltageError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
            continue
        statements.append((number, line))

    # "W = 1" and "{a + b}" become single tokens
    parsed = []
    for number, line in statements:
        line = re.sub(r"\s*=\s*", "=", line)
        line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line)
        parsed.append((number, line.split()))
    return parsed


def _definitions(path, statements):
    """{name: (line, ports, body)} of every .subckt in the file."""
    definitions = {}
    current = None
    for number, tokens in statements:
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise OvervoltageError(f"{path}:{number}: .subckt inside .subckt {current[0]}, "
                                       "nested definitions are not read")
            if len(tokens) < 2:
                raise OvervoltageError(f"{path}:{number}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            current = (tokens[1], number, tuple(ports), [])
        elif keyword == ".ends":
            if current is None:
                raise OvervoltageError(f"{path}:{number}: .ends without .subckt")
            name, line, ports, body = current
            if name.lower() in definitions:
                raise OvervoltageError(f"{path}:{line}: .subckt {name} is defined twice")
            definitions[name.lower()] = (line, ports, body)
            current = None
        elif current is not None:
            current[3].append((number, tokens))
    if current is not None:
        raise OvervoltageError(f"{path}:{current[1]}: .subckt {current[0]} has no .ends")
    return definitions


def _device(path, number, tokens, definitions):
    name = tokens[0]
    positional = []
    for index, token in enumerate(tokens[1:], 1):
        if "=" in token or token.lower() == "params:":
            if any("=" not in rest and rest.lower() != "params:" for rest in tokens[index:]):
                raise OvervoltageError(f"{path}:{number}: unparsed line '{' '.join(tokens)}', "
                                       "a node follows the parameters")
            break
        positional.append(token)
    if not positional:
        raise OvervoltageError(f"{path}:{number}: unparsed line '{' '.join(tokens)}', no model")

    model, nodes = positional[-1], [node.lower() for node in positional[:-1]]
    if model.lower() in definitions:
        raise OvervoltageError(f"{path}:{number}: {name} calls subcircuit {model}, "
                               "hierarchy is not flattened here, so the cell must be flat")
    if not is_mos(model):
        raise OvervoltageError(f"{path}:{number}: {name} has unknown model '{model}', "
                               f"neither an nfet or pfet nor {' or '.join(SG13_MOS)}")
    if len(nodes) != 4:
        raise OvervoltageError(f"{path}:{number}: unparsed line '{' '.join(tokens)}', "
                               f"{len(nodes)} nodes where a MOS device has drain, gate, source and bulk")
    return Device(name, model, *nodes, number)


def read_netlist(path, cell):
    """The flat subcircuit cell of a SPICE file with its MOS devices.

    Capacitors are skipped, so extracted netlists can be read. Any other
    line in the cell fails, because a resistor or a source would change
    the node voltages that the devices see.
    """
    path = Path(path)
    if not path.is_file():
        raise OvervoltageError(f"{path}: netlist not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OvervoltageError(f"{path}: unreadable netlist ({error})") from None

    definitions = _definitions(path, _statements(path, text))
    if cell.lower() not in definitions:
        known = ", ".join(sorted(definitions)) or "none"
        raise OvervoltageError(f"{path}: no .subckt {cell} (defined: {known})")
    line, ports, body = definitions[cell.lower()]

    devices = []
    seen = set()
    for number, tokens in body:
        kind = tokens[0][0].lower()
        if kind == "c":
            continue
        if kind not in "xm":
            raise OvervoltageError(f"{path}:{number}: unparsed line '{' '.join(tokens)}', "
                                   "the cell may hold only MOS devices and capacitors")
        device = _device(path, number, tokens, definitions)
        if device.name.lower() in seen:
            raise OvervoltageError(f"{path}:{number}: device {device.name} appears twice")
        seen.add(device.name.lower())
        devices.append(device)
    if not devices:
        raise OvervoltageError(f"{path}:{line}: .subckt {cell} holds no MOS device")
    return Subcircuit(cell, ports, tuple(devices), path)


# ============================================================================
# Instance and node columns
# ============================================================================

def parse_instance(text, subcircuit):
    """(prefix, {port: bench net}) of a bench instance line of subcircuit.

    The subcircuit name at the end of the line and any parameters after it
    are optional.
    """
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    while tokens and "=" in tokens[-1]:
        tokens.pop()
    if not tokens or not tokens[0].lower().startswith("x"):
        raise OvervoltageError(f"instance '{text}' is not a subcircuit call (X...)")
    prefix, nets = tokens[0].lower(), [net.lower() for net in tokens[1:]]
    ports = subcircuit.ports

    if len(nets) == len(ports) + 1:
        if nets[-1] != subcircuit.name.lower():
            raise OvervoltageError(f"instance '{text}' calls {tokens[-1]}, not {subcircuit.name}")
        nets.pop()
    if len(nets) < len(ports):
        missing = " ".join(ports[len(nets):])
        raise OvervoltageError(f"instance '{text}' connects {len(nets)} nets to the {len(ports)} "
                               f"ports of {subcircuit.name}, so {missing} map to nothing")
    if len(nets) > len(ports):
        raise OvervoltageError(f"instance '{text}' connects {len(nets)} nets to the {len(ports)} "
                               f"ports of {subcircuit.name}")
    return prefix, dict(zip(ports, nets))


def column(net, prefix, connections):
    """wrdata column of a net of the cell, or None for ground."""
    if net in connections:
        net = connections[net]
        return None if net in GROUND else f"v({net})"
    return None if net in GROUND else f"v({prefix}.{net})"


def needed_columns(subcircuit, prefix, connections):
    """{column: (device, terminal)} of the first terminal that reads each column."""
    needed = {}
    for device in subcircuit.devices:
        for terminal in TERMINALS:
            name = column(getattr(device, terminal), prefix, connections)
            if name is not None:
                needed.setdefault(name, (device, terminal))
    return needed


def read_waves(path, needed):
    """(time, {column: values}) of a transient wrdata table."""
    try:
        table = read_wrdata(path)
    except SpiceDataError as error:
        raise OvervoltageError(str(error)) from None
    scale = next(iter(table))
    if scale.lower() != "time":
        raise OvervoltageError(f"{path}: scale is '{scale}', a transient's is 'time'")
    lookup = {name.lower(): values for name, values in table.items()}

    missing = [f"{name} ({terminal} of {device.name})"
               for name, (device, terminal) in needed.items() if name not in lookup]
    if missing:
        raise OvervoltageError(f"{path}: no column {', '.join(missing)}")
    return table[scale], {name: lookup[name] for name in needed}


# ============================================================================
# Check
# ============================================================================

def _peak(pair, difference, time):
    index = int(numpy.argmax(numpy.abs(difference)))
    return Peak(pair, float(abs(difference[index])), float(time[index]))


def stress(subcircuit, prefix, connections, time, waves):
    """DeviceStress of every device from the node waves."""
    zero = numpy.zeros_like(time)
    found = []
    for device in subcircuit.devices:
        levels = {}
        for terminal in TERMINALS:
            name = column(getattr(device, terminal), prefix, connections)
            levels[terminal] = zero if name is None else waves[name]
        peaks = tuple(_peak(pair, levels[first] - levels[second], time)
                      for pair, first, second in PAIRS)
        found.append(DeviceStress(device, peaks))
    return tuple(found)


def check(netlist, cell, instance, waves, limit):
    """Report of the terminal voltages of every MOS device of cell in waves.

    Raises OvervoltageError when the check cannot run.
    """
    limit = float(limit)
    if not numpy.isfinite(limit) or limit <= 0:
        raise OvervoltageError(f"limit {limit} V is not a positive voltage")
    subcircuit = read_netlist(netlist, cell)
    prefix, connections = parse_instance(instance, subcircuit)
    time, levels = read_waves(waves, needed_columns(subcircuit, prefix, connections))
    return Report(limit, stress(subcircuit, prefix, connections, time, levels))


def kit_limit(kit_name):
    """Highest corner supply of the kit's specification, in V."""
    try:
        corners = load_corners(kit_name)
    except (KitError, DeviceError) as error:
        raise OvervoltageError(str(error)) from None
    return max(corner.vdd for corner in corners)


# ============================================================================
# Command line
# ============================================================================

def table(report):
    """Text lines of every device's four peaks, the worst device and the verdict."""
    names = max(len("device"), *(len(stress.device.name) for stress in report.devices))
    models = max(len("model"), *(len(stress.device.model) for stress in report.devices))
    header = f"{'device':<{names}}  {'model':<{models}}"
    for pair, _, _ in PAIRS:
        header += f"  {'v' + pair + ' V':>8}  {'at s':>10}"
    lines = [header + "  above"]

    for stress in report.devices:
        line = f"{stress.device.name:<{names}}  {stress.device.model:<{models}}"
        for peak in stress.peaks:
            line += f"  {peak.value:8.4f}  {peak.time:10.4g}"
        above = " ".join(peak.pair for peak in report.above(stress)) or "-"
        lines.append(f"{line}  {above}")

    worst = report.worst
    lines.append(f"worst {worst.device.name} v{worst.worst.pair} {worst.worst.value:.4f} V "
                 f"at {worst.worst.time:.4g} s, limit {report.limit:.4f} V")
    failing = len(report.failing)
    if failing:
        lines.append(f"{failing} of {len(report.devices)} devices above the limit")
    lines.append(f"{RULE} {'passes' if report.passes else 'fails'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m temsa.overvoltage",
                                     description="terminal voltages of every MOS device in a transient "
                                                 "against the kit's highest corner supply")
    parser.add_argument("--kit", required=True, help="kit whose specification gives the limit")
    parser.add_argument("--netlist", required=True, help="SPICE file holding the cell")
    parser.add_argument("--cell", required=True, help="flat subcircuit to check")
    parser.add_argument("--instance", required=True,
                        help="the bench's instance line, for example \"xdut inp inn sample clk out "
                             "outb vdd 0 strongarm\"")
    parser.add_argument("--waves", required=True, help="wrdata table of the transient")
    arguments = parser.parse_args(argv)

    try:
        limit = kit_limit(arguments.kit)
        report = check(arguments.netlist, arguments.cell, arguments.instance, arguments.waves, limit)
    except OvervoltageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(report)))
    return 0 if report.passes else 1


if __name__ == "__main__":
    sys.exit(main())
