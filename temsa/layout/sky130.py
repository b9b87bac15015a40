# ----------------------------------------------------------------------------
# sky130.py   SKY130 layers, logic rules and device primitives
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

# ============================================================================
# Layers
# ============================================================================
# GDS layer and datatype as in the kit's KLayout layer map.

LAYERS = {
    "nwell":       (64, 20),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "licon":       (66, 44),
    "npc":         (95, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "li":          (67, 20),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "via":         (68, 44),
    "met2":        (69, 20),
    "via2":        (69, 44),
    "met3":        (70, 20),
    "li.label":    (67, 5),
    "met1.label":  (68, 5),
    "met2.label":  (69, 5),
    "met3.label":  (70, 5),
}

CUTS = ("licon", "mcon", "via", "via2")

# ============================================================================
# Logic rules, nm
# ============================================================================

GRID            = 5

DIFF_SPACE      = 270    # difftap.3
GATE_EXTENSION  = 250    # poly.7, diffusion past the gate
ENDCAP          = 130    # poly.8
POLY_DIFF       = 75     # poly.4
POLY_SPACE      = 210    # poly.2

LICON           = 170    # licon.1
LICON_SPACE     = 170    # licon.2
DIFF_LICON      = 40     # licon.5a
DIFF_LICON_END  = 60     # licon.5c
TAP_LICON_END   = 120    # licon.7
POLY_LICON      = 50     # licon.8
POLY_LICON_END  = 80     # licon.8a
LICON_GATE      = 55     # licon.11
PC_DIFF         = 190    # licon.14
PC_PDIFF        = 235    # licon.9 with psdm.5a
NPC_LICON       = 100    # npc enclosure of a poly contact
NPC_WIDTH       = 270    # npc.1 and npc.2

IMPLANT         = 125    # nsdm and psdm over diffusion or tap
NWELL_PDIFF     = 180    # difftap.8
NWELL_NTAP      = 180    # difftap.10
NWELL_NDIFF     = 340    # difftap.9

LI_WIDTH        = 170    # li.1
LI_SPACE        = 170    # li.3
LI_LICON_END    = 85     # li.5 asks 80; 85 keeps a lone pad above li.6

MCON            = 170    # ct.1
MCON_SPACE      = 190    # ct.2
MET1_MCON       = 30     # m1.4
MET1_MCON_END   = 60     # m1.5
MET1_SPACE      = 140    # m1.2
MET1_AREA       = 83000  # m1.6, nm2

VIA             = 150    # via.1a
MET_VIA         = 55     # via.4a and m2.4
MET_VIA_END     = 85     # via.5a and m2.5
MET2_SPACE      = 140    # m2.2

VIA2            = 200    # via2.1a
VIA2_SPACE      = 200    # via2.2
MET2_VIA2       = 40     # via2.4
MET2_VIA2_END   = 85     # via2.5
MET3_WIDTH      = 300    # m3.1
MET3_SPACE      = 300    # m3.2
MET3_VIA2       = 65     # m3.4

# Derived sizes
HALF_LICON      = LICON // 2
LICON_PITCH     = LICON + LICON_SPACE
CONTACT_GATE    = HALF_LICON + LICON_GATE          # contact centre to gate edge
CONTACT_END     = HALF_LICON + DIFF_LICON_END      # contact centre to diffusion end
PAD_HALF_X      = HALF_LICON + POLY_LICON          # poly pad around a contact
PAD_HALF_Y      = HALF_LICON + POLY_LICON_END
LI_PAD_HALF     = HALF_LICON + LI_LICON_END        # li pad, long side
VIA_PAD_HALF_X  = VIA // 2 + MET_VIA               # met1 or met2 around a via
VIA_PAD_HALF_Y  = VIA // 2 + MET_VIA_END
TRACK_HALF      = VIA_PAD_HALF_X                   # met2 track carrying vias
RAIL_HALF       = VIA_PAD_HALF_X + 20              # met1 rail, room for a via
VIA2_PAD_HALF_X = VIA2 // 2 + MET2_VIA2            # met2 around a via2
VIA2_PAD_HALF_Y = VIA2 // 2 + MET2_VIA2_END
MET3_PAD_HALF   = VIA2 // 2 + MET3_VIA2            # met3 around a via2
STEP_REGION     = GATE_EXTENSION + POLY_DIFF       # shortest region with a width step
HALF_STEP       = 165                              # half of STEP_REGION, on grid


def snap(value_nm):
    """Nearest grid point, nm."""
    return int(round(value_nm / GRID)) * GRID


def split(length):
    """Left and right parts of a length about its grid centre."""
    low = (length // 2) // GRID * GRID
    return low, length - low


# ============================================================================
# Canvas
# ============================================================================

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"{layer} box {(left, bottom, right, top)} is empty")
        self.put(layer, db.Box(left, bottom, right, top))

    def put(self, layer, shape):
        values = (shape.left, shape.bottom, shape.right, shape.top)
        if any(value % GRID for value in values):
            raise ValueError(f"{layer} box {values} is off the {GRID} nm grid")
        self.cell.shapes(self.index[layer]).insert(shape)

    def centred(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, metal, text, x, y):
        """Text on the label purpose of a metal, placed over that metal."""
        self.cell.shapes(self.index[f"{metal}.label"]).insert(db.Text(text, db.Trans(x, y)))

    def shift(self, dx, dy):
        self.cell.transform(db.Trans(dx, dy))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.index[layer]))

    def place(self, other, trans):
        """Copy the drawn shapes of another canvas, labels left out."""
        for layer in LAYERS:
            if layer.endswith(".label"):
                continue
            for shape in other.cell.shapes(other.index[layer]).each():
                self.cell.shapes(self.index[layer]).insert(shape.polygon.transformed(trans))

    def bbox(self):
        return self.cell.bbox()

    def finish(self):
        # merge drawn shapes
        for layer in LAYERS:
            if layer in CUTS or layer.endswith(".label"):
                continue
            merged = self.region(layer).merged()
            shapes = self.cell.shapes(self.index[layer])
            shapes.clear()
            shapes.insert(merged)

    def write(self, path):
        self.layout.write(str(path))


class Turned:
    """A canvas seen through a transformation, so that the primitives below
    can draw a device row that runs in another direction."""

    def __init__(self, canvas, trans):
        self.canvas = canvas
        self.trans = trans

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"{layer} box {(left, bottom, right, top)} is empty")
        self.canvas.put(layer, self.trans * db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)


# ============================================================================
# Contacts
# ============================================================================

def licon_rows(bottom, top, enclosure=DIFF_LICON):
    """Centres of as many licons as fit between bottom and top."""
    span = top - bottom - 2 * enclosure
    count = (span + LICON_SPACE) // LICON_PITCH
    if count < 1:
        raise ValueError(f"no licon fits in {top - bottom} nm")
    used = count * LICON_PITCH - LICON_SPACE
    first = snap(bottom + (top - bottom - used) / 2) + HALF_LICON
    return [first + index * LICON_PITCH for index in range(count)]


def diff_contact(canvas, x, bottom, top):
    """Licon column on diffusion with its li strip; returns the licon centres."""
    rows = licon_rows(bottom, top)
    for y in rows:
        canvas.centred("licon", x, y, HALF_LICON, HALF_LICON)
    canvas.box("li", x - HALF_LICON, rows[0] - LI_PAD_HALF, x + HALF_LICON, rows[-1] + LI_PAD_HALF)
    return rows


def poly_contact(canvas, x, y):
    """Poly pad, licon, li pad and npc of one gate contact."""
    canvas.centred("poly", x, y, PAD_HALF_X, PAD_HALF_Y)
    canvas.centred("licon", x, y, HALF_LICON, HALF_LICON)
    canvas.centred("li", x, y, HALF_LICON, LI_PAD_HALF)
    canvas.centred("npc", x, y, HALF_LICON + NPC_LICON, HALF_LICON + NPC_LICON)


def mcon(canvas, x, y):
    canvas.centred("mcon", x, y, MCON // 2, MCON // 2)


def met1_pad(canvas, x, y):
    """Mcon with a met1 pad of legal area, for a label or a probe."""
    mcon(canvas, x, y)
    half_x = MCON // 2 + MET1_MCON
    half_y = snap(MET1_AREA / (2 * half_x) / 2 + GRID / 2)
    canvas.centred("met1", x, y, half_x, max(half_y, MCON // 2 + MET1_MCON_END))


def via_stack(canvas, x, y, across=False):
    """Mcon, met1 pad and via from li up to a met2 track; across=True lays
    the pad's long side along x."""
    mcon(canvas, x, y)
    half_x, half_y = (VIA_PAD_HALF_Y, VIA_PAD_HALF_X) if across else (VIA_PAD_HALF_X, VIA_PAD_HALF_Y)
    canvas.centred("met1", x, y, half_x, half_y)
    canvas.centred("via", x, y, VIA // 2, VIA // 2)


def via(canvas, x, y):
    """Via from met1 to met2 where both are already drawn."""
    canvas.centred("via", x, y, VIA // 2, VIA // 2)


def via2(canvas, x, y):
    """Via2 from met2 to met3 where both are already drawn."""
    canvas.centred("via2", x, y, VIA2 // 2, VIA2 // 2)


# ============================================================================
# Transistors
# ============================================================================

@dataclass(frozen=True)
class Gate:
    """One gate on a diffusion row: left edge, length and width, nm."""
    left: int
    length: int
    width: int

    @property
    def right(self):
        return self.left + self.length

    @property
    def centre(self):
        return self.left + split(self.length)[0]


def diffusion_row(canvas, bottom, gates, start, end):
    """Diffusion of gates in series on a common bottom edge.

    Each gate keeps its own width. Where neighbours differ, the wider one
    keeps its full width for GATE_EXTENSION, and the step lies at least
    POLY_DIFF from the narrower gate's poly.
    """
    first, last = gates[0], gates[-1]
    canvas.box("diff", start, bottom, first.left, bottom + first.width)
    canvas.box("diff", last.right, bottom, end, bottom + last.width)
    for gate in gates:
        canvas.box("diff", gate.left, bottom, gate.right, bottom + gate.width)
        canvas.box("poly", gate.left, bottom - ENDCAP, gate.right, bottom + gate.width + ENDCAP)
    for left, right in zip(gates, gates[1:]):
        narrow = min(left.width, right.width)
        canvas.box("diff", left.right, bottom, right.left, bottom + narrow)
        if left.width == right.width:
            continue
        if right.left - left.right < STEP_REGION:
            raise ValueError(f"diffusion step between gates at {left.left} and {right.left} nm is too short")
        if left.width > right.width:
            canvas.box("diff", left.right, bottom, left.right + GATE_EXTENSION, bottom + left.width)
        else:
            canvas.box("diff", right.left - GATE_EXTENSION, bottom, right.left, bottom + right.width)


# ============================================================================
# Taps
# ============================================================================

def tap_row(canvas, left, right, y, implant, mcon_every=2):
    """Tap strip on a common centre line, contacted along its length.

    implant is "psdm" for a substrate tap or "nsdm" for an n-well tap; the
    caller draws the well and any implant beyond IMPLANT. mcon_every=None
    leaves the strip on li alone.
    """
    half = HALF_LICON + DIFF_LICON_END
    canvas.box("tap", left, y - half, right, y + half)
    canvas.box(implant, left - IMPLANT, y - half - IMPLANT, right + IMPLANT, y + half + IMPLANT)

    # licons along the strip
    span = right - left - 2 * TAP_LICON_END
    count = (span + LICON_SPACE) // LICON_PITCH
    used = count * LICON_PITCH - LICON_SPACE
    first = snap(left + (right - left - used) / 2) + HALF_LICON
    centres = [first + index * LICON_PITCH for index in range(count)]
    for x in centres:
        canvas.centred("licon", x, y, HALF_LICON, HALF_LICON)
    canvas.box("li", centres[0] - LI_PAD_HALF, y - HALF_LICON, centres[-1] + LI_PAD_HALF, y + HALF_LICON)
    for x in centres[::mcon_every] if mcon_every else ():
        mcon(canvas, x, y)
    return centres
