# ----------------------------------------------------------------------------
# generate.py   GDS cases of the wide-line spacing check
# ----------------------------------------------------------------------------
#
# Every case is drawn at test time and never committed. A case is a wide line
# along x from 0 with its top edge at y = width, and a narrow line above it
# across the gap, both over the same length, so the run is that length. The
# verdict each case is registered with follows from its drawn numbers.
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

# ---- Narrow line widths (the kit's least widths) ---------------------------
NARROW = {
    "Metal1":    0.16,
    "Metal2":    0.20,
    "Metal3":    0.20,
    "Metal4":    0.20,
    "Metal5":    0.20,
    "TopMetal2": 2.00,
}

CASES = {}


def case(fails):
    def register(draw):
        CASES[draw.__name__] = (draw, fails)
        return draw
    return register


def _units(value):
    return round(value / DBU)


def _box(left, bottom, right, top):
    return db.Box(_units(left), _units(bottom), _units(right), _units(top))


def _write(folder, name, layers, shapes):
    """Writes shapes, {layer name: [(left, bottom, right, top) in um]}, as folder/name.gds."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layers[layer])
        for box in boxes:
            top.shapes(index).insert(_box(*box))
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def lines(width, run, spacing, metal):
    """A wide line and a narrow one above it, over the same run."""
    narrow = NARROW[metal]
    return [(0, 0, run, width), (0, width + spacing, run, width + spacing + narrow)]


def gap_box(width, run, spacing):
    """Where the gap of lines() lies, in um."""
    return (0, width, run, width + spacing)


def _lines(folder, name, layers, metal, width, run, spacing):
    return _write(folder, name, layers, {metal: lines(width, run, spacing, metal)})


# ---- Metal1, 0.22 um beside lines wider than 0.3 um ------------------------
@case(fails=True)
def metal1_wide_under(folder, layers):
    return _lines(folder, "metal1_wide_under", layers, "Metal1", width=0.31, run=2.0, spacing=0.215)


@case(fails=False)
def metal1_wide_exact(folder, layers):
    return _lines(folder, "metal1_wide_exact", layers, "Metal1", width=0.31, run=2.0, spacing=0.22)


@case(fails=False)
def metal1_limit_width(folder, layers):
    return _lines(folder, "metal1_limit_width", layers, "Metal1", width=0.30, run=2.0, spacing=0.215)


@case(fails=True)
def metal1_short_run(folder, layers):
    # Metal1 has no run condition, so a 0.5 um run fails as well.
    return _lines(folder, "metal1_short_run", layers, "Metal1", width=0.31, run=0.5, spacing=0.215)


@case(fails=True)
def metal1_corner_under(folder, layers):
    # Corner to corner 0.15 um by 0.15 um apart, 0.212 um
    shapes = [(0, 0, 2.0, 0.31), (2.15, 0.46, 3.0, 0.62)]
    return _write(folder, "metal1_corner_under", layers, {"Metal1": shapes})


@case(fails=False)
def metal1_corner_clear(folder, layers):
    # Corner to corner 0.16 um by 0.16 um apart, 0.226 um
    shapes = [(0, 0, 2.0, 0.31), (2.16, 0.47, 3.0, 0.63)]
    return _write(folder, "metal1_corner_clear", layers, {"Metal1": shapes})


# ---- Metal3, 0.24 um beside lines wider than 0.39 um over 1 um -------------
@case(fails=True)
def metal3_wide_under(folder, layers, metal="Metal3"):
    return _lines(folder, "metal3_wide_under", layers, metal, width=0.40, run=1.01, spacing=0.235)


@case(fails=False)
def metal3_wide_exact(folder, layers, metal="Metal3"):
    return _lines(folder, "metal3_wide_exact", layers, metal, width=0.40, run=1.01, spacing=0.24)


@case(fails=False)
def metal3_limit_width(folder, layers, metal="Metal3"):
    return _lines(folder, "metal3_limit_width", layers, metal, width=0.39, run=2.0, spacing=0.235)


@case(fails=False)
def metal3_limit_run(folder, layers, metal="Metal3"):
    return _lines(folder, "metal3_limit_run", layers, metal, width=0.40, run=1.0, spacing=0.235)


@case(fails=True)
def metal3_both_wide(folder, layers):
    # Two 0.40 um lines 0.235 um apart over 2 um, one gap
    shapes = [(0, 0, 2.0, 0.40), (0, 0.635, 2.0, 1.035)]
    return _write(folder, "metal3_both_wide", layers, {"Metal3": shapes})


@case(fails=True)
def metal3_notch(folder, layers):
    # U of 0.5 um arms with a 0.235 um notch 2 um deep
    shapes = [(0, 0, 1.235, 0.5), (0, 0.5, 0.5, 2.5), (0.735, 0.5, 1.235, 2.5)]
    return _write(folder, "metal3_notch", layers, {"Metal3": shapes})


@case(fails=True)
def metal3_jog_run(folder, layers):
    # The narrow line steps from 0.235 um to 0.23 um at x = 0.6, so each part
    # faces the 0.40 um line over 0.6 um and the whole gap over 1.2 um.
    shapes = [(0, 0, 1.2, 0.40), (0, 0.635, 0.6, 0.835), (0.6, 0.63, 1.2, 0.835)]
    return _write(folder, "metal3_jog_run", layers, {"Metal3": shapes})


def metal3_stepped_gap(folder, layers, near_first):
    """0.5 um line over 4 um, the narrow line at 0.20 um over one half and
    0.22 um over the other, the nearer half first or last along x."""
    near, far = (0, 2.0), (2.0, 4.0)
    if not near_first:
        near, far = far, near
    shapes = [(0, 0, 4.0, 0.5),
              (near[0], 0.70, near[1], 0.92),
              (far[0], 0.72, far[1], 0.92)]
    name = f"metal3_stepped_gap_{'near' if near_first else 'far'}_first"
    return _write(folder, name, layers, {"Metal3": shapes})


def _stepped_line(folder, layers, name, narrow_first, wide_top):
    """Line 0.50 um wide (top at 0.60) over one half of 4 um and reaching
    wide_top over the other, under a line from 0.835."""
    narrow, wide = (0, 2.0), (2.0, 4.0)
    if not narrow_first:
        narrow, wide = wide, narrow
    shapes = [(narrow[0], 0.10, narrow[1], 0.60),
              (wide[0], 0, wide[1], wide_top),
              (0, 0.835, 4.0, 1.035)]
    name = f"{name}_{'narrow' if narrow_first else 'wide'}_first"
    return _write(folder, name, layers, {"Metal3": shapes})


def metal3_stepped_width(folder, layers, narrow_first):
    """Line 0.50 um wide over one half of 4 um and 0.60 um over the other,
    top edges level at 0.60, the narrow line 0.235 um above."""
    return _stepped_line(folder, layers, "metal3_stepped_width", narrow_first, 0.60)


def metal3_stepped_edge(folder, layers, narrow_first):
    """Line 0.50 um wide over one half of 4 um and 0.62 um over the other,
    top edges at 0.60 and 0.62, the narrow line from 0.835, so the two top
    edges face it 0.235 um and 0.215 um apart."""
    return _stepped_line(folder, layers, "metal3_stepped_edge", narrow_first, 0.62)


# ---- Metal3, 0.6 um where width and run exceed 10 um -----------------------
@case(fails=True)
def metal3_ten_under(folder, layers):
    return _lines(folder, "metal3_ten_under", layers, "Metal3", width=10.01, run=10.01, spacing=0.59)


@case(fails=True)
def metal3_ten_and_wide_under(folder, layers):
    # Under both spacings, reported once against 0.6 um
    return _lines(folder, "metal3_ten_and_wide_under", layers, "Metal3", width=12.0, run=12.0, spacing=0.2)


@case(fails=False)
def metal3_ten_exact(folder, layers):
    return _lines(folder, "metal3_ten_exact", layers, "Metal3", width=10.01, run=10.01, spacing=0.6)


@case(fails=False)
def metal3_ten_limit_width(folder, layers):
    return _lines(folder, "metal3_ten_limit_width", layers, "Metal3", width=10.0, run=12.0, spacing=0.59)


@case(fails=False)
def metal3_ten_limit_run(folder, layers):
    return _lines(folder, "metal3_ten_limit_run", layers, "Metal3", width=12.0, run=10.0, spacing=0.59)


# ---- TopMetal2, 5 um beside lines wider than 5 um over 50 um ---------------
@case(fails=True)
def topmetal2_wide_under(folder, layers):
    return _lines(folder, "topmetal2_wide_under", layers, "TopMetal2", width=5.01, run=50.01, spacing=4.99)


@case(fails=False)
def topmetal2_wide_exact(folder, layers):
    return _lines(folder, "topmetal2_wide_exact", layers, "TopMetal2", width=5.01, run=50.01, spacing=5.0)


@case(fails=False)
def topmetal2_limit_width(folder, layers):
    return _lines(folder, "topmetal2_limit_width", layers, "TopMetal2", width=5.0, run=60.0, spacing=4.99)


@case(fails=False)
def topmetal2_limit_run(folder, layers):
    return _lines(folder, "topmetal2_limit_run", layers, "TopMetal2", width=6.0, run=50.0, spacing=4.99)


# ---- Command line ----------------------------------------------------------
def main(argv):
    from temsa.ihprules import layer_map_path, read_layer_map
    if len(argv) != 1:
        print("usage: generate.py FOLDER", file=sys.stderr)
        return 2
    layers = read_layer_map(layer_map_path(), tuple(NARROW))
    for name, (draw, fails) in CASES.items():
        print(f"{draw(argv[0], layers)}: {'fails' if fails else 'passes'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
