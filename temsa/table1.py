# ----------------------------------------------------------------------------
# table1.py   equal-SNM supplies and the Table I comparison
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from temsa import measure
from temsa.kits import KitError, get_kit
from temsa.record import ROOT, RecordError, load_kit
from temsa.spice import SpiceError

CELLS = ("bitcell_6t", "bitcell_8t", "bitcell_10t")
LABELS = {"bitcell_6t": "6T", "bitcell_8t": "8T", "bitcell_10t": "10T"}

# Conditions of the study, process corner and temperature
CONDITIONS = (("tt", 100.0), ("tt", 27.0))

# Scan of the lowered supplies, a fixed count of points from the floor to vdd
SCAN_FLOOR = 0.30
SCAN_POINTS = 76

# Table I of the reference paper (32 nm, 100 C), printed as context only
PAPER = {
    "bitcell_6t":  (0.90, 0.296, 0.432, 32.7),
    "bitcell_8t":  (0.42, 0.110, 17.9, 1.99),
    "bitcell_10t": (0.42, 0.109, 31.3, 1.96),
}


class Table1Error(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    supply: float
    snm: float
    figures: object


@dataclass(frozen=True)
class Table:
    kit: str
    process: str
    temp: float
    target_snm: float
    rows: tuple


def scan_supplies(vdd, floor=SCAN_FLOOR, points=SCAN_POINTS):
    step = (vdd - floor) / (points - 1)
    return [round(floor + index * step, 6) for index in range(points)]


def equal_snm_supply(snm_by_supply, target):
    """Lowest supply at which the hold SNM reaches target, interpolated.

    The scan must bracket the target: an SNM above target at the floor or
    below it at the top raises, because the crossing is then unknown.
    """
    supplies = sorted(snm_by_supply)
    if len(supplies) < 2:
        raise Table1Error("the supply scan needs at least two points")
    values = [snm_by_supply[supply] for supply in supplies]
    if values[0] >= target:
        raise Table1Error(f"hold SNM {values[0]*1e3:.1f} mV at {supplies[0]} V already reaches "
                          f"{target*1e3:.1f} mV, lower the scan floor")
    for index in range(1, len(supplies)):
        if values[index] >= target:
            low, high = supplies[index - 1], supplies[index]
            fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
            return low + fraction * (high - low)
    raise Table1Error(f"hold SNM stays under {target*1e3:.1f} mV up to {supplies[-1]} V")


def run_condition(record, process, temp, folder):
    folder = Path(folder)
    vdd = record.vdd
    reference = measure.measure_cells(record, process, temp, [("bitcell_6t", vdd)],
                                      folder / "reference")[("bitcell_6t", vdd)]
    target = reference.read_snm

    lowered = [cell for cell in CELLS if cell != "bitcell_6t"]
    scan = measure.hold_snm_scan(record, process, temp, lowered, scan_supplies(vdd), folder / "scan")
    supplies = {"bitcell_6t": vdd}
    for cell in lowered:
        curve = {supply: snm for (name, supply), snm in scan.items() if name == cell}
        supplies[cell] = round(equal_snm_supply(curve, target), 4)

    points = [(cell, supplies[cell]) for cell in CELLS]
    figures = measure.measure_cells(record, process, temp, points, folder / "figures")
    rows = []
    for cell in CELLS:
        entry = figures[(cell, supplies[cell])]
        snm = entry.read_snm if cell == "bitcell_6t" else entry.hold_snm
        rows.append(Row(cell, supplies[cell], snm, entry))
    return Table(record.kit.name, process, temp, target, tuple(rows))


def format_table(table):
    lines = [
        f"Table I on {table.kit}, {table.process} at {table.temp:g} C, "
        f"equal SNM of {table.target_snm*1e3:.1f} mV",
        "",
        f"{'cell':<5} {'supply V':>9} {'SNM mV':>8} {'write margin V':>15} "
        f"{'access time ns':>15} {'leakage nW':>11}",
    ]
    for row in table.rows:
        figures = row.figures
        lines.append(
            f"{LABELS[row.cell]:<5} {row.supply:>9.3f} {row.snm*1e3:>8.1f} "
            f"{figures.write_margin:>15.3f} {figures.access_time*1e9:>15.3f} "
            f"{figures.leakage_power*1e9:>11.3f}")
    return "\n".join(lines)


def format_paper():
    lines = [
        "Reference paper, Table I (32 nm, 100 C, SNM 115 mV), context only",
        "",
        f"{'cell':<5} {'supply V':>9} {'write margin V':>15} {'access time ns':>15} {'leakage nW':>11}",
    ]
    for cell in CELLS:
        supply, margin, access, leakage = PAPER[cell]
        lines.append(f"{LABELS[cell]:<5} {supply:>9.2f} {margin:>15.3f} {access:>15.3f} {leakage:>11.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="temsa table1",
                                     description="6T at vdd, 8T and 10T at equal hold SNM, as in Table I")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", help="run folder, default build/table1/KIT")
    parser.add_argument("--doc", help="also write the tables to this file")
    arguments = parser.parse_args(argv)
    try:
        get_kit(arguments.kit)
        record = load_kit(arguments.kit)
        folder = Path(arguments.folder) if arguments.folder else ROOT / "build" / "table1" / arguments.kit
        tables = [run_condition(record, process, temp, folder / f"{process}_{temp:g}C")
                  for process, temp in CONDITIONS]
    except (KitError, RecordError, SpiceError, measure.MeasureError, Table1Error, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    text = "\n\n".join([format_table(table) for table in tables] + [format_paper()])
    print(text)
    if arguments.doc:
        write_doc(Path(arguments.doc), tables, arguments.kit)
    return 0


def write_doc(path, tables, kit_name):
    title = f"Table I on {kit_name}"
    blocks = [
        ".. " + "-" * 76,
        f".. {path.name}   Table I comparison on {kit_name}",
        ".. " + "-" * 76,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        f"Generated by ``temsa table1 --kit {kit_name} --doc {path.as_posix()}``; do not edit.",
        "",
        "The 6T is measured at the kit's nominal supply. The 8T and 10T supplies are",
        "lowered until their hold SNM equals the 6T read SNM, found on a scan of",
        f"{SCAN_POINTS} supplies from {SCAN_FLOOR:.2f} V to vdd and interpolated. Access time",
        f"is taken on a {measure.BITLINE_FF:g} fF bitline with one cell discharging, and leakage",
        "power is the supply power of one cell in hold, both states averaged.",
        "",
    ]
    for number, table in enumerate(tables, 1):
        heading = f"{number}. {table.process} at {table.temp:g} C"
        blocks += [heading, "=" * len(heading), "",
                   "The table below was printed by the run named above.", "", "::", ""]
        blocks += ["   " + line for line in format_table(table).splitlines()]
        blocks.append("")
    heading = f"{len(tables) + 1}. Reference paper"
    blocks += [heading, "=" * len(heading), "",
               "The 32 nm figures of the reference paper are given as context only.", "", "::", ""]
    blocks += ["   " + line for line in format_paper().splitlines()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(blocks) + "\n")


if __name__ == "__main__":
    sys.exit(main())
