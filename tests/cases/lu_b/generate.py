#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate.py   GDS test cases of the LU.b check
# ----------------------------------------------------------------------------
# Every case is drawn at test time into a given folder and is never committed.
# Lengths are in um on a 1 nm grid. The tie is Activ under pSD and the N+
# strips stay 1 um clear of the pSD edge.
import sys
from pathlib import Path

import klayout.db as db

from temsa.ihprules import layer_map_path, read_layer_map

CELL = "lu_b_case"
TIE  = (0.0, 0.0, 2.0, 2.0)          # left, bottom, right, top


# ---- Drawing ---------------------------------------------------------------
class _Case:
    def __init__(self):
        self.numbers = read_layer_map(layer_map_path(), ("Activ", "pSD", "NWell"))
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*self.numbers[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left, bottom, right, top)

    def write(self, folder, name):
        path = Path(folder) / f"{name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def _strip_above_tie(folder, name, far_end):
    """N+ strip over the tie, its far end far_end um above the tie's top edge."""
    case = _Case()
    case.tie(*TIE)
    case.box("Activ", 0.5, TIE[3] + 1.0, 1.5, TIE[3] + far_end)
    return case.write(folder, name)


# ---- Reach of one tie ------------------------------------------------------
def reach_inside(folder):
    # far end 19.990 um from the tie
    return _strip_above_tie(folder, "reach_inside", 19.99)


def reach_exact(folder):
    # far end exactly 20.000 um from the tie
    return _strip_above_tie(folder, "reach_exact", 20.0)


def reach_past(folder):
    # far end 20.010 um from the tie, so 10 nm of strip fails
    return _strip_above_tie(folder, "reach_past", 20.01)


def _strip_left_of_tie(folder, name, far_end):
    """N+ strip level with the tie, its far end far_end um left of the tie's left edge."""
    case = _Case()
    case.tie(*TIE)
    case.box("Activ", TIE[0] - far_end, 0.5, TIE[0] - 1.0, 1.5)
    return case.write(folder, name)


def left_exact(folder):
    # far end exactly 20.000 um left of the tie
    return _strip_left_of_tie(folder, "left_exact", 20.0)


def left_past(folder):
    # far end 20.001 um left of the tie, so only the strip's left edge fails
    return _strip_left_of_tie(folder, "left_past", 20.001)


def corner_exact(folder):
    # far corner 12 um right of and 16 um above the tie's corner, 20.000 um away
    case = _Case()
    case.tie(*TIE)
    case.box("Activ", 3.5, 3.5, TIE[2] + 12.0, TIE[3] + 16.0)
    return case.write(folder, "corner_exact")


def corner_past(folder):
    # far corner 12.001 um right of and 16 um above the tie's corner, 20.0006 um away
    case = _Case()
    case.tie(*TIE)
    case.box("Activ", 3.5, 3.5, TIE[2] + 12.001, TIE[3] + 16.0)
    return case.write(folder, "corner_past")


def long_strip_up(folder):
    # near end 1 um above the tie, far end 30 um above it
    return _strip_above_tie(folder, "long_strip_up", 30.0)


def long_strip_down(folder):
    # near end 1 um below the tie, far end 30 um below it
    case = _Case()
    case.tie(*TIE)
    case.box("Activ", 0.5, TIE[1] - 30.0, 1.5, TIE[1] - 1.0)
    return case.write(folder, "long_strip_down")


def two_parts(folder):
    # strips above and below the tie, far ends 20.01 um and 30 um away
    case = _Case()
    case.tie(*TIE)
    case.box("Activ", 0.5, TIE[3] + 1.0, 1.5, TIE[3] + 20.01)
    case.box("Activ", 0.5, TIE[1] - 30.0, 1.5, TIE[1] - 1.0)
    return case.write(folder, "two_parts")


# ---- Nearest of two ties ---------------------------------------------------
def _two_ties(folder, name, length, far_first):
    """N+ strip of length um between two ties, 1 um clear of either."""
    case = _Case()
    near = (-2.0, 0.0, 0.0, 1.0)
    far = (length + 2.0, 0.0, length + 4.0, 1.0)
    for tie in ((far, near) if far_first else (near, far)):
        case.tie(*tie)
    case.box("Activ", 1.0, 0.0, length + 1.0, 1.0)
    return case.write(folder, name)


def two_ties_inside(folder):
    # strip 37 um long, its middle 19.5 um from both ties
    return _two_ties(folder, "two_ties_inside", 37.0, far_first=False)


def two_ties_inside_swapped(folder):
    # as two_ties_inside with the ties drawn in the other order
    return _two_ties(folder, "two_ties_inside_swapped", 37.0, far_first=True)


def two_ties_past(folder):
    # strip 45 um long, its middle 23.5 um from both ties
    return _two_ties(folder, "two_ties_past", 45.0, far_first=False)


def two_ties_past_swapped(folder):
    # as two_ties_past with the ties drawn in the other order
    return _two_ties(folder, "two_ties_past_swapped", 45.0, far_first=True)


# ---- NWell -----------------------------------------------------------------
def nplus_in_nwell(folder):
    # Activ without pSD inside an NWell 50 um from the tie
    case = _Case()
    case.tie(*TIE)
    case.box("NWell", 50.0, 0.0, 60.0, 10.0)
    case.box("Activ", 52.0, 2.0, 58.0, 8.0)
    return case.write(folder, "nplus_in_nwell")


def _across_nwell(folder, name, far_end):
    """N+ strip beyond a 10 um NWell, its far end far_end um right of the tie."""
    case = _Case()
    case.tie(*TIE)
    case.box("NWell", TIE[2] + 2.0, -5.0, TIE[2] + 12.0, 7.0)
    case.box("Activ", TIE[2] + 14.0, 0.0, TIE[2] + far_end, 2.0)
    return case.write(folder, name)


def across_nwell_inside(folder):
    # far end 19 um from the tie, across the NWell
    return _across_nwell(folder, "across_nwell_inside", 19.0)


def across_nwell_past(folder):
    # far end 21 um from the tie, across the NWell
    return _across_nwell(folder, "across_nwell_past", 21.0)


# ---- Missing layers --------------------------------------------------------
def no_tie(folder):
    # N+ strip and no tie anywhere
    case = _Case()
    case.box("Activ", 0.0, 0.0, 1.0, 5.0)
    return case.write(folder, "no_tie")


def no_nplus(folder):
    # a tie and no N+ Activ
    case = _Case()
    case.tie(*TIE)
    return case.write(folder, "no_nplus")


CASES = (reach_inside, reach_exact, reach_past, left_exact, left_past, corner_exact,
         corner_past, long_strip_up, long_strip_down, two_parts, two_ties_inside,
         two_ties_inside_swapped, two_ties_past, two_ties_past_swapped, nplus_in_nwell,
         across_nwell_inside, across_nwell_past, no_tie, no_nplus)


# ---- Garbled layer maps ----------------------------------------------------
def map_without_activ(folder):
    """Layer properties file naming pSD and NWell but no Activ."""
    path = Path(folder) / "without_activ.lyp"
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n'
                    ' <properties><name>pSD.drawing</name><source>14/0@1</source></properties>\n'
                    ' <properties><name>NWell.drawing</name><source>31/0@1</source></properties>\n'
                    '</layer-properties>\n')
    return path


def map_not_xml(folder):
    path = Path(folder) / "not_xml.lyp"
    path.write_text("Activ.drawing 1/0\npSD.drawing 14/0\n<properties>\n")
    return path


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases/lu_b")
    for draw in CASES:
        print(draw(out))
