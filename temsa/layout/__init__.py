# ----------------------------------------------------------------------------
# __init__.py   layout generators of the kits
# ----------------------------------------------------------------------------
from functools import partial
from pathlib import Path

from temsa import comparator
from temsa.kits import KitError, get_kit
from temsa.record import ROOT

OUT = ROOT / "build" / "gds"


def _generators(kit_name):
    """{cell: drawing function of a loaded record}, and the record loader."""
    get_kit(kit_name)
    if kit_name == "sky130":
        from temsa.layout import bitcell_8t, bitcell_stack, strongarm
        drawings = {
            bitcell_8t.CELL: bitcell_8t.draw,
            bitcell_8t.REPLICA: partial(bitcell_8t.draw, replica=True),
            bitcell_stack.CELL: bitcell_stack.draw,
            strongarm.CELL: lambda _: strongarm.draw(comparator.load_kit(kit_name)),
        }
        return drawings, bitcell_8t.load
    if kit_name == "sg13g2":
        from temsa.layout import bitcell_sg13g2 as cells
        drawings = {
            cells.CELL: cells.draw,
            cells.REPLICA: partial(cells.draw, replica=True),
            cells.STACK: cells.draw_stack,
        }
        return drawings, cells.load
    raise KitError(f"kit '{kit_name}' has no layout generators")


def build_kit(kit_name, out=None, record=None):
    """Draw every cell of a kit, then write them all; returns the GDS paths."""
    drawings, load = _generators(kit_name)
    loaded = load(record, kit_name)
    canvases = {name: draw(loaded) for name, draw in drawings.items()}
    folder = Path(out) if out else OUT / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, canvas in canvases.items():
        path = folder / f"{name}.gds"
        canvas.write(path)
        written.append(path)
    return written
