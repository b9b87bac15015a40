# ----------------------------------------------------------------------------
# bitcell_stack.py   four-row column of bitcells and replicas
# ----------------------------------------------------------------------------
import klayout.db as db

from temsa.layout import bitcell_8t
from temsa.layout.sky130 import TRACK_HALF, Canvas

CELL = "bitcell_stack"

# Rows from the bottom, with every second row mirrored about its lower edge
ROWS = ((False, False), (False, True), (True, False), (True, True))


def draw(record):
    """The column as one flat Canvas: the rows abut on the cell pitch and share
    the bitlines, the VSS track and the rails; each row keeps its wordlines."""
    cells = {replica: bitcell_8t.draw(record, replica=replica) for replica in (False, True)}
    width, pitch = cells[False].pitch
    if cells[True].pitch != (width, pitch):
        raise ValueError("bitcell_8t and replica_8t outlines differ")
    canvas = Canvas(CELL)

    rails = cells[False].rails
    for row, (replica, mirrored) in enumerate(ROWS):
        if mirrored:
            trans = db.Trans(db.Trans.M0, db.Vector(0, (row + 1) * pitch))
        else:
            trans = db.Trans(db.Vector(0, row * pitch))
        canvas.place(cells[replica], trans)

        # wordlines of this row
        for name in ("WWL", "RWL"):
            point = trans * db.Point(0, rails[name])
            canvas.label("met1", f"{name}{row}", 2 * TRACK_HALF, point.y)

    # shared rails and tracks
    canvas.label("met1", "VSS", 2 * TRACK_HALF, rails["VSS"])
    canvas.label("met1", "VDDC", 2 * TRACK_HALF, rails["VDDC"])
    for name, (metal, x) in cells[False].tracks.items():
        canvas.label(metal, name, x, pitch // 2)

    canvas.finish()
    canvas.pitch = (width, len(ROWS) * pitch)
    return canvas
