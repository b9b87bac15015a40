# ----------------------------------------------------------------------------
# sg13g2.py   SG13G2 layers, logic rules and kit PCells
# ----------------------------------------------------------------------------
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from temsa.kits import KitError

# ============================================================================
# Layers
# ============================================================================
# GDS layer and datatype as in the kit's KLayout layer properties (sg13g2.lyp)

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "pSD":          (14, 0),
    "NWell":        (31, 0),
    "Metal1":       (8, 0),
    "Via1":         (19, 0),
    "Metal2":       (10, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Metal1.text":  (8, 25),
    "Metal2.text":  (10, 25),
    "Metal3.text":  (30, 25),
    "Metal4.text":  (50, 25),
}

CUTS = ("Cont", "Via1", "Via2", "Via3")

# ============================================================================
# Logic rules, nm
# ============================================================================

GRID            = 5

ACTIV_SPACE     = 210    # Act.b
POLY_WIDTH      = 130    # Gat.a
POLY_SPACE      = 180    # Gat.b
ENDCAP          = 180    # Gat.c
POLY_ACTIV      = 70     # Gat.d

CONT            = 160    # Cnt.a
POLY_CONT       = 70     # Cnt.d

MET1_SPACE      = 180    # M1.b
MET1_CONT_END   = 50     # M1.c1
MET1_AREA       = 90000  # M1.d, nm2

VIA             = 190    # V1.a, V2.a, V3.a
VIA_SPACE       = 220    # V1.b
MET1_VIA        = 10     # V1.c
MET_VIA_END     = 50     # V1.c1, M2.c1, M3.c1
MET_VIA         = 5      # M2.c, M3.c
MET_WIDTH       = 200    # M2.a, M3.a, M4.a
MET_SPACE       = 210    # M2.b, M3.b, M4.b
MET_WIDE_SPACE  = 240    # M2.e, M3.e, beside a line over 0.39 um wide
MET_AREA        = 144000 # M2.d, M3.d, nm2

NWELL_PDIFF     = 310    # NW.c
NWELL_NTAP      = 240    # NW.e
PSD_ACTIV       = 180    # pSD.c and pSD.d
PSD_TAP         = 30     # pSD.c1
PSD_NGATE       = 300    # pSD.j
PSD_AREA        = 250000 # pSD.k, nm2

# Derived sizes
HALF_CONT       = CONT // 2
HALF_VIA        = VIA // 2
PC_HALF         = HALF_CONT + POLY_CONT                   # poly pad around a gate contact
PAD_HALF_LONG   = HALF_CONT + MET1_CONT_END               # Metal1 over a contact, endcap side
VIA_PAD_SHORT   = HALF_VIA + MET1_VIA                     # Metal1 around a via, short side
VIA_PAD_LONG    = HALF_VIA + MET_VIA_END                  # Metal1 around a via, endcap side
TRACK_HALF      = MET_WIDTH // 2                          # Metal2 to Metal4 line
STACK_HALF      = 190                                     # square Metal2 or Metal3 pad of MET_AREA


def snap(value_nm):
    """Nearest grid point, nm."""
    return int(round(value_nm / GRID)) * GRID


def up(value_nm):
    """Grid point at or above a value, nm."""
    return -(-math.ceil(value_nm - 1e-6) // GRID) * GRID


# ============================================================================
# Kit PCells
# ============================================================================

_LIBRARY = None


def library():
    """The kit's SG13_dev PCell library, loaded once."""
    global _LIBRARY
    if _LIBRARY is not None:
        return _LIBRARY
    root = os.environ.get("PDK_ROOT")
    klayout = Path(root or "") / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not root or not (klayout / "python" / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"no SG13G2 KLayout PCells under PDK_ROOT ({root})")
    for folder in (klayout / "python" / "pycell4klayout-api" / "source" / "python", klayout / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    os.environ.setdefault("KLAYOUT_PATH", str(klayout))

    # The library looks up its process tree through psutil and prints a
    # warning on stdout for every module without it, so stdout is parked on
    # /dev/null while it loads.
    # It also writes its preprocessed modules under fixed names in the
    # temporary folder and deletes them, so two builds at once (the faults of
    # signoff run) collide there. Each load gets a folder of its own.
    sys.stdout.flush()
    saved = os.dup(1)
    shared_tempdir = tempfile.tempdir
    try:
        with open(os.devnull, "w") as sink, tempfile.TemporaryDirectory() as private:
            tempfile.tempdir = private
            os.dup2(sink.fileno(), 1)
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared_tempdir
        os.dup2(saved, 1)
        os.close(saved)
    if "sg13g2" not in db.Technology.technology_names():
        technology = db.Technology.create_technology("sg13g2")
        technology.load(str(klayout / "tech" / "sg13g2.lyt"))
    _LIBRARY = db.Library.library_by_name("SG13_dev")
    if _LIBRARY is None:
        raise KitError("the SG13_dev PCell library did not register")
    return _LIBRARY


def microns(value_nm):
    """A PCell length parameter, such as '0.6u'."""
    return f"{value_nm / 1000:g}u"


@dataclass(frozen=True)
class Device:
    """A PCell variant as drawn in its own frame, nm: Activ and GatPoly
    boxes, contact column centres in x, gates as (left, right) and the
    contact centres."""
    cell: int
    activ: db.Box
    poly: db.Box
    columns: tuple
    gates: tuple
    contacts: tuple


# ============================================================================
# Canvas
# ============================================================================

class Canvas:
    def __init__(self, name, layout=None):
        library()
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.devices = {}

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"{layer} box {(left, bottom, right, top)} is empty")
        values = (left, bottom, right, top)
        if any(value % GRID for value in values):
            raise ValueError(f"{layer} box {values} is off the {GRID} nm grid")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, metal, text, x, y):
        """Text on the text purpose of a metal, placed over that metal."""
        self.cell.shapes(self.index[f"{metal}.text"]).insert(db.Text(text, db.Trans(x, y)))

    def device(self, pcell, **parameters):
        """A kit PCell variant, created once per parameter set."""
        key = (pcell, tuple(sorted(parameters.items())))
        if key in self.devices:
            return self.devices[key]
        cell = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if cell is None:
            raise KitError(f"SG13_dev has no PCell {pcell}")
        shapes = lambda layer: db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        activ = shapes("Activ").bbox()
        contacts = tuple(sorted((box.center().x, box.center().y) for box in
                                (polygon.bbox() for polygon in shapes("Cont").each())))
        columns = tuple(sorted({x for x, _ in contacts}))
        gates = tuple(sorted((polygon.bbox().left, polygon.bbox().right)
                             for polygon in (shapes("GatPoly") & shapes("Activ")).each()))
        found = Device(cell.cell_index(), activ, shapes("GatPoly").bbox(), columns, gates, contacts)
        self.devices[key] = found
        return found

    def place(self, device, trans):
        self.cell.insert(db.CellInstArray(device.cell if isinstance(device, Device) else device, trans))

    def bbox(self):
        return self.cell.bbox()

    def finish(self):
        # merge drawn shapes of the top cell
        for layer in LAYERS:
            if layer in CUTS or layer.endswith(".text"):
                continue
            shapes = self.cell.shapes(self.index[layer])
            merged = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)

    def write(self, path):
        self.layout.write(str(path))


# ============================================================================
# Contacts and vias
# ============================================================================

def gate_contact(canvas, x, y, across=False):
    """Poly pad, contact and Metal1 of one gate contact. The Metal1 endcaps
    lie along y, or along x when across=True."""
    canvas.centred("GatPoly", x, y, PC_HALF, PC_HALF)
    canvas.centred("Cont", x, y, HALF_CONT, HALF_CONT)
    if across:
        canvas.centred("Metal1", x, y, PAD_HALF_LONG, HALF_CONT)
    else:
        canvas.centred("Metal1", x, y, HALF_CONT, PAD_HALF_LONG)


def via1(canvas, x, y, across=False, long=VIA_PAD_LONG):
    """Via1 with its Metal1 pad; the pad's endcaps along y, or x when
    across. long sets the pad's half length, for M1.d on a lone pad."""
    canvas.centred("Via1", x, y, HALF_VIA, HALF_VIA)
    if across:
        canvas.centred("Metal1", x, y, long, VIA_PAD_SHORT)
    else:
        canvas.centred("Metal1", x, y, VIA_PAD_SHORT, long)


def lone_half(short_half):
    """Half length of a lone Metal1 pad of half width short_half, for M1.d."""
    return up(MET1_AREA / (4 * short_half))


def stack(canvas, x, y, top="Metal3", across=False, long=VIA_PAD_LONG):
    """Via1 on drawn Metal1, then square pads of legal area up to top."""
    via1(canvas, x, y, across, long)
    canvas.centred("Metal2", x, y, STACK_HALF, STACK_HALF)
    canvas.centred("Via2", x, y, HALF_VIA, HALF_VIA)
    if top == "Metal4":
        canvas.centred("Metal3", x, y, STACK_HALF, STACK_HALF)
        canvas.centred("Via3", x, y, HALF_VIA, HALF_VIA)
