# ----------------------------------------------------------------------------
# __init__.py   layout generators of the kits
# ----------------------------------------------------------------------------
from pathlib import Path

from temsa.kits import KitError, get_kit
from temsa.record import ROOT

OUT = ROOT / "build" / "gds"


def _generators(kit_name):
    get_kit(kit_name)
    if kit_name == "sky130":
        from temsa.layout import bitcell_8t
        return {bitcell_8t.CELL: bitcell_8t}
    raise KitError(f"kit '{kit_name}' has no layout generators")


def build_kit(kit_name, out=None, record=None):
    """Draw every cell of a kit, then write them all; returns the GDS paths."""
    generators = _generators(kit_name)
    canvases = {name: module.draw(module.load(record, kit_name)) for name, module in generators.items()}
    folder = Path(out) if out else OUT
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, canvas in canvases.items():
        path = folder / f"{name}.gds"
        canvas.write(path)
        written.append(path)
    return written
