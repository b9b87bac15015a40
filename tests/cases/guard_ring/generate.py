#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate.py   GDS test cases of the guard-ring check
# ----------------------------------------------------------------------------
# This is the generator of the guard-ring cases. Every case is drawn at test
# time into a given folder and is never committed. Lengths are in nm on the
# 5 nm grid of the SKY130 layouts. Each case holds the input pair, an nfet
# with its gate on HP and one with its gate on HN, their sources joined on
# met1 (TAIL) and their drains on li (DP and DN). The HN device sits 300 nm
# lower than the HP device, so a ring edge can be set against its gate alone.
import sys
from pathlib import Path

import klayout.db as db

from temsa.layout import sky130 as kit
from temsa.layout.sky130 import Canvas

CELL = "guard_ring_case"

LENGTH    = 500     # gate length
WIDTH     = 1000    # gate width
DROP      = 300     # HN device below the HP device
SPREAD    = 3000    # left edge of the HN diffusion from that of the HP diffusion
BAR       = 340     # width of a ring bar
CLEARANCE = 300     # device extent to the hole's edge
SOURCE_Y  = 415     # mcon of the source join, on both source columns
ROUTE     = 600     # met1 route above the ring's outer edge
PAD_REACH = kit.HALF_LICON + kit.NPC_LICON   # gate contact centre to its npc edge

HP_LEFT, HP_BOTTOM = 0, 0
HN_LEFT, HN_BOTTOM = SPREAD, -DROP


# ---- Devices ---------------------------------------------------------------
class Device:
    """One nfet drawn across a diffusion: contact, gate, contact."""

    def __init__(self, canvas, left, bottom, gate, first, second, width=WIDTH):
        self.first_x = left + kit.CONTACT_END
        self.gate_left = self.first_x + kit.CONTACT_GATE
        self.gate_right = self.gate_left + LENGTH
        self.second_x = self.gate_right + kit.CONTACT_GATE
        self.right = self.second_x + kit.CONTACT_END
        self.left, self.bottom, self.top = left, bottom, bottom + width
        self.gate_x = self.gate_left + kit.split(LENGTH)[0]
        self.pad_y = self.top + kit.PC_DIFF + kit.HALF_LICON

        # diffusion and implant
        canvas.box("diff", left, bottom, self.right, self.top)
        canvas.box("nsdm", left - kit.IMPLANT, bottom - kit.IMPLANT,
                   self.right + kit.IMPLANT, self.top + kit.IMPLANT)

        # gate with its contact up to met1
        canvas.box("poly", self.gate_left, bottom - kit.ENDCAP,
                   self.gate_right, self.pad_y + kit.PAD_HALF_Y)
        kit.poly_contact(canvas, self.gate_x, self.pad_y)
        kit.met1_pad(canvas, self.gate_x, self.pad_y)
        if gate:
            canvas.label("met1", gate, self.gate_x, self.pad_y)

        # source and drain on li
        for x, net in ((self.first_x, first), (self.second_x, second)):
            kit.diff_contact(canvas, x, bottom, self.top)
            if net:
                canvas.label("li", net, x, bottom + kit.split(width)[0])

    def extent(self):
        """Box of every shape of the device, nsdm and met1 pad included."""
        return db.Box(self.left - kit.IMPLANT, self.bottom - kit.ENDCAP,
                      self.right + kit.IMPLANT, self.pad_y + PAD_REACH)

    def gate(self):
        return db.Box(self.gate_left, self.bottom, self.gate_right, self.top)


def pair(canvas, hp="HP", hn="HN"):
    """HP and HN devices with their sources joined on met1."""
    positive = Device(canvas, HP_LEFT, HP_BOTTOM, hp, "DP", "TAIL")
    negative = Device(canvas, HN_LEFT, HN_BOTTOM, hn, "TAIL", "DN")
    for x in (positive.second_x, negative.first_x):
        kit.mcon(canvas, x, SOURCE_Y)
    half = kit.MCON // 2 + kit.MET1_MCON
    canvas.box("met1", positive.second_x - half, SOURCE_Y - half, negative.first_x + half, SOURCE_Y + half)
    return positive, negative


def joined(first, second):
    return first.extent() + second.extent()


# ---- Rings -----------------------------------------------------------------
def hole_around(extent):
    return extent.enlarged(CLEARANCE, CLEARANCE)


def ring(canvas, hole, implant="psdm", split=None):
    """Tap ring of four bars around hole, with psdm (or implant) over it.

    split=None draws the top bar whole. Otherwise the top bar is cut at its
    middle and its right half starts split nm right of the cut, so a negative
    split overlaps the halves and zero abuts them. split="corner" lifts the
    right half by a bar width, so the halves meet at one corner only.
    """
    left, bottom, right, top = hole.left, hole.bottom, hole.right, hole.top
    outer = hole.enlarged(BAR, BAR)
    canvas.box("tap", outer.left, outer.bottom, outer.right, bottom)
    canvas.box("tap", outer.left, bottom, left, outer.top)
    if split is None:
        canvas.box("tap", outer.left, top, outer.right, outer.top)
        canvas.box("tap", right, bottom, outer.right, outer.top)
    else:
        cut = kit.snap((left + right) / 2)
        canvas.box("tap", outer.left, top, cut, outer.top)
        if split == "corner":
            canvas.box("tap", cut, outer.top, outer.right, outer.top + BAR)
            canvas.box("tap", right, bottom, outer.right, outer.top + BAR)
            outer = db.Box(outer.left, outer.bottom, outer.right, outer.top + BAR)
        else:
            canvas.box("tap", cut + split, top, outer.right, outer.top)
            canvas.box("tap", right, bottom, outer.right, outer.top)

    # implant over the ring, IMPLANT past the tap on both sides
    wide = outer.enlarged(kit.IMPLANT, kit.IMPLANT)
    narrow = hole.enlarged(-kit.IMPLANT, -kit.IMPLANT)
    implant_ring = db.Region(wide) - db.Region(narrow)
    for polygon in implant_ring.each():
        for piece in polygon.decompose_trapezoids():
            canvas.put(implant, piece.bbox())
    return outer


# ---- Writing ---------------------------------------------------------------
def _write(canvas, folder, name):
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    return path


def _ringed(folder, name, **options):
    """The pair inside one ring around both devices."""
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    ring(canvas, hole_around(joined(positive, negative)), **options)
    return _write(canvas, folder, name)


# ---- Closure of the ring ---------------------------------------------------
def closed(folder):
    # four overlapping tap bars under psdm
    return _ringed(folder, "closed")


def gap(folder):
    # top bar cut with a 5 nm gap
    return _ringed(folder, "gap", split=kit.GRID)


def abutted(folder):
    # top bar cut, its halves touching along the cut
    return _ringed(folder, "abutted", split=0)


def overlap(folder):
    # top bar cut, its halves overlapping by 5 nm
    return _ringed(folder, "overlap", split=-kit.GRID)


def corner(folder):
    # top bar halves meeting at one corner only
    return _ringed(folder, "corner", split="corner")


# ---- What the ring encloses ------------------------------------------------
def only_hp(folder):
    # ring around the HP device, HN outside
    canvas = Canvas(CELL)
    positive, _ = pair(canvas)
    ring(canvas, hole_around(positive.extent()))
    return _write(canvas, folder, "only_hp")


def only_hn(folder):
    # ring around the HN device, HP outside
    canvas = Canvas(CELL)
    _, negative = pair(canvas)
    ring(canvas, hole_around(negative.extent()))
    return _write(canvas, folder, "only_hn")


def _edge(folder, name, offset):
    """Hole bottom offset nm below the bottom of the HN gate."""
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    hole = hole_around(joined(positive, negative))
    hole = db.Box(hole.left, negative.gate().bottom - offset, hole.right, hole.top)
    ring(canvas, hole)
    return _write(canvas, folder, name)


def edge_inside(folder):
    # HN gate 5 nm inside the hole's bottom edge
    return _edge(folder, "edge_inside", kit.GRID)


def edge_exact(folder):
    # HN gate on the hole's bottom edge
    return _edge(folder, "edge_exact", 0)


def edge_outside(folder):
    # HN gate 5 nm past the hole's bottom edge, over the tie
    return _edge(folder, "edge_outside", -kit.GRID)


def two_rings(folder):
    # HP and HN each in a ring of its own
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    ring(canvas, hole_around(positive.extent()))
    ring(canvas, hole_around(negative.extent()))
    return _write(canvas, folder, "two_rings")


def nested(folder):
    # ring around HP inside a ring around both
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    inner = ring(canvas, hole_around(positive.extent()))
    ring(canvas, hole_around(joined(positive, negative) + inner.enlarged(kit.IMPLANT, kit.IMPLANT)))
    return _write(canvas, folder, "nested")


def split_hp(folder):
    # a second HP device right of HN in a ring of its own
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    second = Device(canvas, HN_LEFT + SPREAD, HP_BOTTOM, "HP", "DP", "TAIL")
    ring(canvas, hole_around(joined(positive, negative)))
    ring(canvas, hole_around(second.extent()))
    return _write(canvas, folder, "split_hp")


# ---- What counts as a tie --------------------------------------------------
def nsdm_ring(folder):
    # closed tap ring under nsdm
    return _ringed(folder, "nsdm_ring", implant="nsdm")


def in_nwell(folder):
    # closed ring with nwell over it and the pair
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    outer = ring(canvas, hole_around(joined(positive, negative)))
    canvas.put("nwell", outer.enlarged(kit.NWELL_NTAP, kit.NWELL_NTAP))
    return _write(canvas, folder, "in_nwell")


def nwell_across(folder):
    # nwell over the ring's right bar only, which opens the ring
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    hole = hole_around(joined(positive, negative))
    outer = ring(canvas, hole)
    canvas.put("nwell", db.Box(hole.right - kit.GRID, outer.bottom - kit.NWELL_NTAP,
                               outer.right + kit.NWELL_NTAP, outer.top + kit.NWELL_NTAP))
    return _write(canvas, folder, "nwell_across")


# ---- Devices that are not inputs -------------------------------------------
def _routed_beside(canvas, positive, outer, gate, first, second):
    """A device right of the ring; gate "HP" routes it to the HP pad on met1."""
    device = Device(canvas, outer.right + 2000, HP_BOTTOM, None if gate == "HP" else gate, first, second)
    if gate == "HP":
        half = kit.MCON // 2 + kit.MET1_MCON
        route_y = outer.top + ROUTE
        canvas.box("met1", positive.gate_x - half, positive.pad_y, positive.gate_x + half, route_y + half)
        canvas.box("met1", positive.gate_x - half, route_y - half, device.gate_x + half, route_y + half)
        canvas.box("met1", device.gate_x - half, device.pad_y, device.gate_x + half, route_y + half)
    return device


def mos_capacitor(folder):
    # gate on HP, source and drain joined on li to VSS, outside the ring
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    outer = ring(canvas, hole_around(joined(positive, negative)))
    device = _routed_beside(canvas, positive, outer, "HP", "VSS", None)
    strap = device.bottom - kit.ENDCAP - kit.LI_SPACE
    canvas.box("li", device.first_x - kit.HALF_LICON, strap - kit.LI_WIDTH,
               device.second_x + kit.HALF_LICON, strap)
    for x in (device.first_x, device.second_x):
        canvas.box("li", x - kit.HALF_LICON, strap - kit.LI_WIDTH, x + kit.HALF_LICON, device.bottom)
    return _write(canvas, folder, "mos_capacitor")


def dummy(folder):
    # gate on VSS, source and drain on their own nets, outside the ring
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    outer = ring(canvas, hole_around(joined(positive, negative)))
    _routed_beside(canvas, positive, outer, "VSS", "DX", "DY")
    return _write(canvas, folder, "dummy")


def outside_input(folder):
    # as mos_capacitor with source and drain on different nets, so an input
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    outer = ring(canvas, hole_around(joined(positive, negative)))
    _routed_beside(canvas, positive, outer, "HP", "VSS", "DX")
    return _write(canvas, folder, "outside_input")


# ---- Inputs the check refuses ----------------------------------------------
def no_hp_label(folder):
    # closed ring, the HP gate unlabelled
    canvas = Canvas(CELL)
    positive, negative = pair(canvas, hp=None)
    ring(canvas, hole_around(joined(positive, negative)))
    return _write(canvas, folder, "no_hp_label")


def no_hn_device(folder):
    # HN labelled on a met1 pad that reaches no gate
    canvas = Canvas(CELL)
    positive, negative = pair(canvas, hn=None)
    outer = ring(canvas, hole_around(joined(positive, negative)))
    kit.met1_pad(canvas, outer.right + 1000, 0)
    canvas.label("met1", "HN", outer.right + 1000, 0)
    return _write(canvas, folder, "no_hn_device")


def hp_capacitor_only(folder):
    # the HP device's source and drain joined on li, so HP has no input device
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    canvas.box("li", positive.first_x - kit.HALF_LICON, positive.top - kit.LI_WIDTH,
               positive.second_x + kit.HALF_LICON, positive.top)
    ring(canvas, hole_around(joined(positive, negative)))
    return _write(canvas, folder, "hp_capacitor_only")


def two_tops(folder):
    # closed case plus an empty second top cell
    canvas = Canvas(CELL)
    positive, negative = pair(canvas)
    ring(canvas, hole_around(joined(positive, negative)))
    canvas.layout.create_cell("spare")
    return _write(canvas, folder, "two_tops")


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"not a stream file\n")
    return path


def truncated(folder):
    # the closed case cut to half its length
    whole = closed(folder).read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


CASES = (closed, gap, abutted, overlap, corner, only_hp, only_hn, edge_inside, edge_exact,
         edge_outside, two_rings, nested, split_hp, nsdm_ring, in_nwell, nwell_across,
         mos_capacitor, dummy, outside_input)

REFUSED = (no_hp_label, no_hn_device, hp_capacitor_only, two_tops, garbled, truncated)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases/guard_ring")
    for draw in CASES + REFUSED:
        print(draw(out))
