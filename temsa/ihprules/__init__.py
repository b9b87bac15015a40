# ----------------------------------------------------------------------------
# __init__.py   the project's own SG13G2 layout rule checks
# ----------------------------------------------------------------------------
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYER_MAP = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    box: tuple          # um, (left, bottom, right, top)
    text: str

    def __str__(self):
        left, bottom, right, top = self.box
        return (f"{self.rule}: ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um, "
                f"{self.text}")


def layer_map_path(path=None):
    if path is not None:
        return Path(path)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    return Path(LAYER_MAP.replace("$PDK_ROOT", root))


def read_layer_map(path, needed):
    """{name: (layer, datatype)} of the drawing layers named in needed.

    The map is a KLayout layer properties file, whose entries name a layer
    as NAME.drawing with its source as LAYER/DATATYPE.
    """
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: layer map not found")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: not a layer properties file ({error})") from None
    found = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or not name.endswith(".drawing"):
            continue
        numbers = source.split("@")[0].split("/")
        try:
            found[name[:-len(".drawing")]] = (int(numbers[0]), int(numbers[1]))
        except (IndexError, ValueError):
            raise RuleError(f"{path}: layer {name} has an unreadable source '{source}'") from None
    missing = [name for name in needed if name not in found]
    if missing:
        raise RuleError(f"{path}: no drawing layer {', '.join(missing)} in the layer map")
    return {name: found[name] for name in needed}


def load_cell(path, cell=None):
    """(layout, cell) of a GDS file; the top cell unless cell names another."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name the one to check")
        return layout, tops[0]
    found = layout.cell(cell)
    if found is None:
        raise RuleError(f"{path}: no cell {cell}")
    return layout, found


def region(layout, cell, layer):
    """Merged shapes of one (layer, datatype) in cell and below it."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def box_um(layout, box):
    scale = layout.dbu
    return (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)
