# ----------------------------------------------------------------------------
# netlist.py   cell netlists from the sizing record
# ----------------------------------------------------------------------------
from pathlib import Path

import jinja2

from temsa import comparator
from temsa.record import ROOT, RecordError, load_kit

TEMPLATES = ROOT / "cells" / "templates"
BENCH_TEMPLATES = ROOT / "benches" / "templates"
CELLS = ("bitcell_6t", "bitcell_8t", "bitcell_10t")
WRITTEN = CELLS + ("replica_8t", "bitcell_stack")
NEEDS = {"bitcell_10t": ("M9", "M10")}
BENCHES = ("short", "sharing")
COMPARATOR_KITS = ("sky130",)


def _number(value):
    return f"{value:.4g}"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader([str(TEMPLATES), str(BENCH_TEMPLATES)]),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(record, cell):
    missing = [name for name in NEEDS.get(cell, ()) if name not in record.devices]
    if missing:
        raise RecordError(f"{record.path}: {cell} needs [device.{missing[0]}]")
    devices = {
        name: {"model": record.model(name), "w": record.kit.size(_number(device.w)),
               "l": record.kit.size(_number(device.l))}
        for name, device in record.devices.items()
    }
    template = _environment().get_template(f"{cell}.spice.j2")
    return template.render(m=devices, record_name=f"sizing/{record.path.name}")


def render_strongarm(record, units=None):
    """Netlist of strongarm; units default to the record's input units."""
    kit = record.kit
    devices = {name: {"model": record.model(name),
                      "size": kit.geometry(_number(device.w), _number(device.l))}
               for name, device in record.devices.items()}
    units = comparator.input_units(record) if units is None else units
    rows = [{"name": unit.name, "gate": unit.gate, "drain": unit.drain,
             "size": kit.geometry(_number(unit.w), _number(unit.l))} for unit in units]
    template = _environment().get_template("strongarm.spice.j2")
    return template.render(m=devices, units=rows, record_name=f"sizing/{record.path.name}")


def render_bench(record, bench):
    template = _environment().get_template(f"{bench}.sp.j2")
    return template.render(ratio=f"{record.vdd_cim_ratio:.4g}", record_name=f"sizing/{record.path.name}",
                           pfet=record.kit.pfet, min_length=record.kit.size(_number(record.kit.min_length)),
                           precharge_width=record.kit.size("1"))


def _write(texts):
    written = []
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def write_cells(kit_name, folder=None):
    record = load_kit(kit_name)
    folder = Path(folder) if folder else ROOT / "cells" / kit_name
    # render all before writing any, so a bad record leaves no partial set
    texts = {folder / f"{cell}.spice": render(record, cell) for cell in WRITTEN}
    if kit_name in COMPARATOR_KITS:
        texts[folder / "strongarm.spice"] = render_strongarm(comparator.load_kit(kit_name))
    return _write(texts)


def render_offset(record, comparator_record):
    template = _environment().get_template("offset.sp.j2")
    return template.render(record_name=f"sizing/{record.path.name} and sizing/{comparator_record.path.name}",
                           **comparator.bench_values(record.detector_swing))


def write_benches(kit_name, folder=None):
    record = load_kit(kit_name)
    folder = Path(folder) if folder else ROOT / "benches" / kit_name
    texts = {folder / f"{bench}.sp": render_bench(record, bench) for bench in BENCHES}
    if kit_name in COMPARATOR_KITS:
        texts[folder / "offset.sp"] = render_offset(record, comparator.load_kit(kit_name))
    return _write(texts)
