# ----------------------------------------------------------------------------
# bitcell_sg13g2.py   SG13G2 8T bitcell, replica and stack layouts
# ----------------------------------------------------------------------------
import math

import klayout.db as db

from temsa import record as records
from temsa.layout import sg13g2 as kit
from temsa.layout.sg13g2 import Canvas

CELL    = "bitcell_8t"
REPLICA = "replica_8t"
STACK   = "bitcell_stack"

# Rows of the stack from the bottom, as (replica, mirrored)
ROWS = ((False, False), (False, True), (True, False), (True, True))

# Frame margins, nm. Rows alternate mirrored about the horizontal edges, so
# a margin is half a spacing rule, and a via next to an edge keeps half of
# V1.b to the mirrored one.
EDGE_ACTIV = kit.ACTIV_SPACE // 2
EDGE_POLY  = kit.POLY_SPACE // 2
EDGE_VIA   = kit.VIA_SPACE // 2
RAIL       = 200                        # half of a shared Metal1 rail
# Two mirrored rows join their half rails into a 0.40 um line, beside which
# Metal1 keeps the project's wide-line spacing of 0.22 um, not M1.b.
RAIL_SPACE = 220
EDGE_PAD   = EDGE_VIA + kit.VIA + kit.MET_VIA     # Metal2 pad of an edge via stack

# Rule-derived sizes, nm
STRAP_HALF = kit.PAD_HALF_LONG          # cross-coupled strap, contact endcaps along y
PAD_CLEAR  = kit.HALF_CONT + kit.MET1_SPACE + kit.HALF_CONT   # contact column to a strap contact
SIDE_PAD   = kit.MET1_SPACE + kit.VIA_PAD_LONG                # read column to its gate contacts
TAP_LENGTH = 450                        # tap Activ along x, Act.d
EDGE_PAD_HALF = 240                     # half width of an edge pad, M2.d with EDGE_PAD high


def _nm(value_um):
    return kit.snap(value_um * 1000)


def load(record=None, kit_name="sg13g2"):
    """A loaded sizing record from a record, a path, or None for the kit's own."""
    if record is None:
        loaded = records.load_kit(kit_name)
    elif isinstance(record, records.SizingRecord):
        loaded = record
    else:
        loaded = records.load(record)
    if loaded.kit.name != kit_name:
        raise records.RecordError(f"{loaded.path}: a {loaded.kit.name} record, not {kit_name}")
    return loaded


def _sizes(record):
    width = {name: _nm(device.w) for name, device in record.devices.items()}
    length = {name: _nm(device.l) for name, device in record.devices.items()}
    for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"):
        # The PCells draw no contacts on such a finger
        if width[name] < 300 and width[name] % 10:
            raise ValueError(f"{name} width {width[name]} nm is under 0.3 um and off the 10 nm grid")
    pairs = (("M1", "M3"), ("M2", "M4"), ("M5", "M6"))
    for left, right in pairs:
        if (width[left], length[left]) != (width[right], length[right]):
            raise ValueError(f"the bitcell floorplan needs {left} and {right} of one size")
    if length["M1"] != length["M2"]:
        raise ValueError("the bitcell floorplan needs the pull-ups as long as the pull-downs")
    return width, length


def _clear_y(gap_x, space):
    """Least y offset between two boxes gap_x apart in x, for a Euclidean space."""
    if gap_x >= space:
        return 0
    return kit.up(math.sqrt(space * space - gap_x * gap_x))


def draw(record, replica=False, layout=None):
    """The bitcell as a Canvas, from a loaded sizing record.

    replica=True draws the same cell with QB strapped to VSS, the timing
    replica that stores 1.
    """
    width, length = _sizes(record)
    canvas = Canvas(REPLICA if replica else CELL, layout)
    um = kit.microns

    access = canvas.device("nmos", w=um(width["M5"]), l=um(length["M5"]), ng="1")
    pull_down = canvas.device("nmos", w=um(2 * width["M1"]), l=um(length["M1"]), ng="2")
    pull_up = canvas.device("pmos", w=um(2 * width["M2"]), l=um(length["M2"]), ng="2")
    m8 = canvas.device("nmos", w=um(width["M8"]), l=um(length["M8"]), ng="1")
    m7 = canvas.device("nmos", w=um(width["M7"]), l=um(length["M7"]), ng="1")
    ptap = canvas.device("ptap1", w=um(TAP_LENGTH), l="0.3u")

    # ========================================================================
    # Storage core, x
    # ========================================================================
    # From the left: M5 | M1,M3 | M6 on the n row, M2,M4 over M1,M3 on the
    # p row. Each pair is one two-finger PCell whose middle column is the
    # shared supply, so its outer columns are QB on the left and Q on the right.

    x_m5 = 0
    x_pair = x_m5 + access.activ.width() + kit.ACTIV_SPACE
    x_m6 = x_pair + pull_down.activ.width() + kit.ACTIV_SPACE
    m6_right = x_m6 + access.activ.width()
    # The p pair shares the middle column's x. A finger under 0.3 um keeps
    # its gates further from the contacts, so the gates may step across the
    # gap between the rows.
    x_up = x_pair + pull_down.columns[1] - pull_up.columns[1]

    x_wblb, x_qb_m5 = (x_m5 + column for column in access.columns)
    x_q_m6, x_wbl = (x_m6 + column for column in access.columns)
    x_qb, x_mid, x_q = (x_pair + column for column in pull_down.columns)
    up_qb, _, up_q = (x_up + column for column in pull_up.columns)
    gates_down = [(x_pair + a, x_pair + b) for a, b in pull_down.gates]
    gates_up = [(x_up + a, x_up + b) for a, b in pull_up.gates]
    (g1_left, g1_right), (g2_left, g2_right) = ((min(down[0], up[0]), max(down[1], up[1]))
                                                for down, up in zip(gates_down, gates_up))
    qb_span = (min(x_qb, up_qb), max(x_qb, up_qb))
    q_span = (min(x_q, up_q), max(x_q, up_q))
    m5_gate = [x_m5 + value for value in access.gates[0]]
    m6_gate = [x_m6 + value for value in access.gates[0]]

    # Strap contacts, each pushed off its gate towards the middle column so
    # that its Metal1 clears the storage node column beside it
    pc_q = max(qb_span[1] + PAD_CLEAR, kit.snap((g1_left + g1_right) / 2))
    pc_qb = min(q_span[0] - PAD_CLEAR, kit.snap((g2_left + g2_right) / 2))
    if pc_q + kit.PC_HALF > g2_left - kit.POLY_SPACE or pc_qb - kit.PC_HALF < g1_right + kit.POLY_SPACE:
        raise ValueError("cross-coupled gate contacts do not fit between the gates")
    if pc_q - kit.PC_HALF >= g1_right or pc_qb + kit.PC_HALF <= g2_left:
        raise ValueError("cross-coupled gate contact misses its gate")
    pad_gap = (pc_qb - kit.PC_HALF) - (pc_q + kit.PC_HALF)

    # ========================================================================
    # Read column, x
    # ========================================================================
    # VSS | M8 | TAIL | M7 | RBL upwards, each device a PCell turned by 90
    # degrees with its Activ against the column's right edge. The gate
    # contacts sit left of the column, their poly pads clear of M6's Activ.

    read_width = max(m7.activ.height(), m8.activ.height())
    read_left = max(m6_right + kit.ACTIV_SPACE, m6_right + kit.POLY_ACTIV + kit.PC_HALF + SIDE_PAD)
    # A narrow read column is widened on its left, so that RBL's via stack
    # leaves room for the VSS strip beside it and the Metal4 stubs
    strip_left = x_wbl + kit.TRACK_HALF + kit.MET_WIDE_SPACE
    rbl_low = strip_left + kit.MET_WIDTH + kit.MET_SPACE + kit.STACK_HALF
    rbl_reach = kit.TRACK_HALF + kit.MET_SPACE + kit.MET_WIDTH
    read_right = max(read_left + read_width, rbl_low + rbl_reach - kit.ENDCAP - EDGE_POLY)
    pc_read = read_left - SIDE_PAD
    right = read_right + kit.ENDCAP + EDGE_POLY
    left = x_m5 - EDGE_ACTIV

    # ========================================================================
    # Rows, y
    # ========================================================================
    # Bottom up: VSS rail and substrate tap, the RWL track at M8's gate, the
    # n row with the bitline vias, the Q strap, the QB strap with the WWL
    # track, then the p row, the n-well tap and the VDDC rail.

    tap_bottom = EDGE_ACTIV
    tap_top = tap_bottom + ptap.activ.height()
    psd_top = tap_top + kit.PSD_TAP

    m8_gate = m8.gates[0]
    m8_bottom = max(EDGE_ACTIV, EDGE_PAD + kit.MET_SPACE + kit.TRACK_HALF - (m8_gate[0] + m8_gate[1]) // 2)
    y_rwl = m8_bottom + (m8_gate[0] + m8_gate[1]) // 2

    access_contact = access.activ.top - access.contacts[0][1]   # Activ top to the contact row
    n_height = max(pull_down.activ.height(), access.activ.height())
    n_top = max(psd_top + kit.PSD_NGATE + n_height,
                y_rwl + kit.TRACK_HALF + kit.MET_SPACE + kit.STACK_HALF + access_contact)
    y_bitline = n_top - access_contact

    y_q = n_top + kit.MET1_SPACE + STRAP_HALF
    y_qb = y_q + max(2 * STRAP_HALF + kit.MET1_SPACE,
                     2 * kit.PC_HALF + _clear_y(pad_gap, kit.POLY_SPACE))
    y_wwl = y_qb
    p_bottom = max(y_qb + kit.PC_HALF + kit.POLY_ACTIV, y_qb + STRAP_HALF + kit.MET1_SPACE,
                   y_wwl + kit.VIA_PAD_LONG + kit.MET1_SPACE + kit.PAD_HALF_LONG - ptap.activ.height() // 2)
    p_top = p_bottom + pull_up.activ.height()

    # M7 over M8, raised where a short M7 would bring RBL's via stack so low
    # that the VSS strip under RBL would stop short of the WWL track
    m7_bottom = max(m8_bottom + m8.activ.width() + kit.ACTIV_SPACE,
                    y_wwl + kit.TRACK_HALF + kit.MET_SPACE + kit.STACK_HALF - m7.columns[-1])
    m7_gate = [m7_bottom + value for value in m7.gates[0]]

    # M7's gate contact, and Q on Metal1 across M7's gate between the tail
    # and RBL rows where the gate is long enough. That bar ends the Metal1
    # sidewall and the via stack's fringe from RBL to the tail row, some
    # 17 aF in Magic's model without it.
    y_rbl = m7_bottom + m7.columns[-1]
    shield_low = m7_bottom + m7.columns[0] + kit.HALF_CONT + kit.MET1_SPACE + STRAP_HALF
    shield_high = y_rbl - kit.VIA_PAD_SHORT - kit.MET1_SPACE - STRAP_HALF
    q_over_gate = shield_low <= shield_high
    y_m7 = max(y_q, shield_low) if q_over_gate else y_q
    y_m7 = min(max(y_m7, m7_gate[0] + kit.POLY_WIDTH // 2), m7_gate[1] - kit.POLY_WIDTH // 2)
    if y_m7 - kit.PC_HALF < y_rwl + kit.PC_HALF + kit.POLY_SPACE:
        raise ValueError("M7's gate contact runs into M8's")

    top = max(p_top + RAIL_SPACE + RAIL,
              y_rbl + kit.VIA_PAD_SHORT + RAIL_SPACE + RAIL,
              m7_bottom + m7.activ.width() + EDGE_ACTIV)
    top = kit.up(top)

    # ========================================================================
    # Devices
    # ========================================================================

    def flat(device, x, y):
        return db.Trans(db.Vector(x - device.activ.left, y - device.activ.bottom))

    canvas.place(access, flat(access, x_m5, n_top - access.activ.height()))
    canvas.place(access, flat(access, x_m6, n_top - access.activ.height()))
    canvas.place(pull_down, flat(pull_down, x_pair, n_top - pull_down.activ.height()))
    canvas.place(pull_up, flat(pull_up, x_up, p_bottom))

    # turned: local x runs up, local y runs leftwards from the right edge
    def turned(device, bottom):
        return db.Trans(db.Trans.R90, db.Vector(read_right + device.activ.bottom, bottom - device.activ.left))

    canvas.place(m8, turned(m8, m8_bottom))
    canvas.place(m7, turned(m7, m7_bottom))
    x_tap = x_mid
    canvas.place(ptap, flat(ptap, x_tap - ptap.activ.width() // 2, tap_bottom))

    # ========================================================================
    # Storage core wiring
    # ========================================================================

    half = kit.HALF_CONT

    # Gates from the n row to the p row
    for down, up in zip(gates_down, gates_up):
        if down == up:
            canvas.box("GatPoly", down[0], n_top, down[1], p_bottom)
        else:
            canvas.box("GatPoly", min(down[0], up[0]), n_top + kit.POLY_ACTIV,
                       max(down[1], up[1]), p_bottom - kit.POLY_ACTIV)

    # Storage node columns across the gap, and each onto its access device
    n_middle = n_top - pull_down.activ.height() // 2
    p_middle = p_bottom + pull_up.activ.height() // 2
    canvas.box("Metal1", qb_span[0] - half, n_middle, qb_span[1] + half, p_middle)
    canvas.box("Metal1", q_span[0] - half, n_middle, q_span[1] + half, p_middle)
    access_bottom = n_top - access.activ.height()
    canvas.box("Metal1", x_qb_m5 - half, access_bottom, x_qb + half, n_top)
    canvas.box("Metal1", x_q - half, access_bottom, x_q_m6 + half, n_top)

    # Cross-coupled straps. The Q strap runs on to M7's gate contact.
    kit.gate_contact(canvas, pc_q, y_q)
    kit.gate_contact(canvas, pc_qb, y_qb)
    canvas.box("GatPoly", g1_left, y_q - kit.PC_HALF, pc_q + kit.PC_HALF, y_q + kit.PC_HALF)
    canvas.box("GatPoly", pc_qb - kit.PC_HALF, y_qb - kit.PC_HALF, g2_right, y_qb + kit.PC_HALF)
    canvas.box("Metal1", pc_q - half, y_q - STRAP_HALF, pc_read + half, y_q + STRAP_HALF)
    canvas.box("Metal1", qb_span[0] - half, y_qb - STRAP_HALF, pc_qb + half, y_qb + STRAP_HALF)

    y_label = kit.snap((n_top + p_bottom) / 2)
    canvas.label("Metal1", "Q", x_q, y_label)
    if not replica:
        canvas.label("Metal1", "QB", x_qb, y_label)

    # Supply columns. In the replica the QB column runs down to the VSS rail
    # too, which is the replica's strap to VSS.
    canvas.box("Metal1", x_mid - half, 0, x_mid + half, n_middle)
    canvas.box("Metal1", x_mid - half, p_middle, x_mid + half, top)
    if replica:
        canvas.box("Metal1", x_qb - half, 0, x_qb + half, n_middle)

    # Write wordline contacts over the access gates, onto the WWL track
    for gate_left, gate_right in (m5_gate, m6_gate):
        x = kit.snap((gate_left + gate_right) / 2)
        canvas.box("GatPoly", gate_left, n_top, gate_right, y_wwl)
        kit.gate_contact(canvas, x, y_wwl)
        kit.via1(canvas, x, y_wwl, across=True, long=kit.lone_half(kit.VIA_PAD_SHORT))

    # Write bitline stacks, their Metal1 grown downwards and sideways to
    # M1.d's area, short of the Q strap above and the RWL contact below
    pad_half = kit.VIA_PAD_LONG + kit.GRID
    low = y_bitline + kit.VIA_PAD_LONG - kit.up(kit.MET1_AREA / (2 * pad_half))
    for x in (x_wblb, x_wbl):
        kit.stack(canvas, x, y_bitline)
        canvas.box("Metal1", x - pad_half, low, x + pad_half, y_bitline + kit.VIA_PAD_LONG)

    # ========================================================================
    # Read port wiring
    # ========================================================================

    m8_right_rows = (read_right - m8.activ.height(), read_right)
    m7_right_rows = (read_right - m7.activ.height(), read_right)
    y_vss_row, y_tail_low = (m8_bottom + value for value in m8.columns)
    y_tail_high, _ = (m7_bottom + value for value in m7.columns)

    # Gate contacts left of the column, bridged onto the gates' ends
    for y, gate, device in ((y_rwl, (m8_bottom + m8_gate[0], m8_bottom + m8_gate[1]), m8),
                            (y_m7, m7_gate, m7)):
        kit.gate_contact(canvas, pc_read, y)
        low = max(gate[0], y - kit.PC_HALF)
        high = min(gate[1], y + kit.PC_HALF)
        if high - low < kit.POLY_WIDTH:
            raise ValueError(f"read-port gate contact at {y} nm misses its gate")
        poly_end = read_right + device.activ.bottom - device.poly.top
        canvas.box("GatPoly", pc_read - kit.PC_HALF, low, poly_end + kit.GRID * 4, high)
    canvas.centred("Via1", pc_read, y_rwl, kit.HALF_VIA, kit.HALF_VIA)
    canvas.centred("Metal1", pc_read, y_rwl, kit.VIA_PAD_LONG, kit.lone_half(kit.VIA_PAD_LONG))
    if q_over_gate:
        canvas.box("Metal1", pc_read - half, y_m7 - STRAP_HALF, read_right, y_m7 + STRAP_HALF)
    if y_m7 != y_q:
        canvas.box("Metal1", pc_read - half, min(y_q, y_m7) - STRAP_HALF, pc_read + half, max(y_q, y_m7) + STRAP_HALF)

    # VSS row down to the rail, the tail rows joined
    canvas.box("Metal1", m8_right_rows[0], 0, read_right, y_vss_row + half)
    tail_left = max(m8_right_rows[0], m7_right_rows[0])
    canvas.box("Metal1", tail_left, y_tail_low - half, read_right, y_tail_high + half)

    # RBL stack on the drain row, left of centre on a narrow M7 so that the
    # VSS stubs beside RBL stay inside the frame
    x_rbl = max(rbl_low, min(kit.snap((m7_right_rows[0] + read_right) / 2), right - rbl_reach))
    kit.stack(canvas, x_rbl, y_rbl, top="Metal4", across=True, long=kit.lone_half(kit.VIA_PAD_SHORT))

    # ========================================================================
    # Taps, wells and implants
    # ========================================================================

    # Substrate tap under the middle column, its pSD grown to the edge and
    # to pSD.k's area
    psd_half = max(ptap.activ.width() // 2 + kit.PSD_TAP, kit.up(kit.PSD_AREA / psd_top / 2))
    canvas.box("pSD", x_tap - psd_half, 0, x_tap + psd_half, psd_top)

    # n-well tap, drawn rather than placed: the kit's ntap1 carries an
    # nBuLay that must keep 1 um from the cell's N+ Activ (NBL.e)
    ntap_left = kit.NWELL_NTAP + left + kit.GRID
    ntap_right = ntap_left + ptap.activ.width()
    if ntap_right > x_up - kit.PSD_ACTIV - kit.GRID * 6:
        raise ValueError("the n-well tap does not fit left of the p row")
    x_ntap = kit.snap((ntap_left + ntap_right) / 2)
    y_ntap = p_bottom + ptap.activ.height() // 2
    canvas.box("Activ", ntap_left, p_bottom, ntap_right, p_bottom + ptap.activ.height())
    canvas.centred("Cont", x_ntap, y_ntap, half, half)
    canvas.box("Metal1", x_ntap - half, y_ntap - kit.PAD_HALF_LONG, x_ntap + half, top)

    well_right = x_up + pull_up.activ.width() + kit.NWELL_PDIFF
    canvas.box("NWell", ntap_left - kit.NWELL_NTAP, p_bottom - kit.NWELL_PDIFF, well_right, top)
    canvas.box("pSD", x_up - kit.PSD_ACTIV, p_bottom - kit.PSD_NGATE,
               x_up + pull_up.activ.width() + kit.PSD_ACTIV, top)

    # ========================================================================
    # Rails and tracks
    # ========================================================================

    canvas.box("Metal1", left, 0, right, RAIL)
    canvas.box("Metal1", left, top - RAIL, right, top)
    for y in (y_rwl, y_wwl):
        canvas.box("Metal2", left, y - kit.TRACK_HALF, right, y + kit.TRACK_HALF)

    track = kit.TRACK_HALF
    for x in (x_wblb, x_wbl, x_mid):
        canvas.box("Metal3", x - track, 0, x + track, top)
    canvas.box("Metal4", x_rbl - track, 0, x_rbl + track, top)

    # VDDC track onto its rail at the top edge
    y_edge_via = top - EDGE_VIA - kit.HALF_VIA
    kit.via1(canvas, x_mid, y_edge_via)
    canvas.box("Metal2", x_mid - EDGE_PAD_HALF, top - EDGE_PAD, x_mid + EDGE_PAD_HALF, top)
    canvas.centred("Via2", x_mid, y_edge_via, kit.HALF_VIA, kit.HALF_VIA)

    # ========================================================================
    # Read bitline shield
    # ========================================================================
    # RBL runs on Metal4 over a VSS strip of Metal3 that covers the RWL and
    # WWL tracks and the tail, from the bottom edge up to RBL's via stack,
    # and passes that stack on whichever side has room up to the top edge,
    # so that the strips of the rows join into one VSS line along the column.

    strip_right = right
    hole_left = x_rbl - kit.STACK_HALF - kit.MET_SPACE
    hole_right = x_rbl + kit.STACK_HALF + kit.MET_SPACE
    hole_bottom = y_rbl - kit.STACK_HALF - kit.MET_SPACE
    beside = [(low, high) for low, high in ((strip_left, hole_left), (hole_right, strip_right))
              if high - low >= kit.MET_WIDTH]
    if not beside or hole_bottom < y_wwl + kit.TRACK_HALF:
        raise ValueError("the VSS strip does not pass RBL's via stack")
    canvas.box("Metal3", strip_left, 0, strip_right, hole_bottom)
    for low, high in beside:
        canvas.box("Metal3", low, hole_bottom - kit.GRID * 2, high, top)

    # VSS stubs of Metal4 beside RBL across the RWL band. Magic stops an
    # edge's fringe at the nearest shape of the same layer, and without them
    # RBL's edges reach the RWL track past the strip's sides (3.5 aF, and
    # 1.7 aF with stubs that end at the track). They end one spacing above
    # the track, because each further micron of stub adds some 0.4 fF from
    # RBL to VSS.
    stub_top = y_rwl + kit.TRACK_HALF + kit.MET_SPACE
    for side in (-1, 1):
        inner = x_rbl + side * (track + kit.MET_SPACE)
        outer = inner + side * kit.MET_WIDTH
        low, high = min(inner, outer), max(inner, outer)
        if low < strip_left or high > strip_right:
            raise ValueError("the RBL shield stubs do not fit over the VSS strip")
        canvas.box("Metal4", low, 0, high, stub_top)
        x_stub = kit.snap((low + high) / 2)
        canvas.centred("Via3", x_stub, kit.snap(stub_top / 2), kit.HALF_VIA, kit.HALF_VIA)

    # strip onto the VSS row at the bottom edge
    x_strip_via = kit.snap((m8_right_rows[0] + read_right) / 2)
    y_bottom_via = EDGE_VIA + kit.HALF_VIA
    kit.via1(canvas, x_strip_via, y_bottom_via)
    canvas.box("Metal2", x_strip_via - EDGE_PAD_HALF, 0, x_strip_via + EDGE_PAD_HALF, EDGE_PAD)
    canvas.centred("Via2", x_strip_via, y_bottom_via, kit.HALF_VIA, kit.HALF_VIA)

    # ========================================================================
    # Port labels
    # ========================================================================

    x_text = left + 2 * kit.VIA_PAD_LONG
    rails = {"VSS": RAIL // 2, "VDDC": top - RAIL // 2}
    tracks = {"RWL": y_rwl, "WWL": y_wwl}
    for name, y in rails.items():
        canvas.label("Metal1", name, x_text, y)
    for name, y in tracks.items():
        canvas.label("Metal2", name, x_text, y)
    lines = {"WBLB": ("Metal3", x_wblb), "WBL": ("Metal3", x_wbl), "RBL": ("Metal4", x_rbl)}
    for name, (metal, x) in lines.items():
        canvas.label(metal, name, x, kit.snap(top / 2))

    # frame corner to the origin, so the tiling pitch is the cell box
    canvas.cell.transform(db.Trans(db.Vector(-left, 0)))
    canvas.finish()
    canvas.pitch = (right - left, top)
    canvas.rails = rails
    canvas.tracks = tracks
    canvas.lines = {name: (metal, x - left) for name, (metal, x) in lines.items()}
    return canvas


def draw_stack(record):
    """Two bitcells and two replicas in one column, rows mirrored in turn,
    as instances of the two cells drawn in the stack's own layout."""
    canvas = Canvas(STACK)
    cells = {replica: draw(record, replica=replica, layout=canvas.layout) for replica in (False, True)}
    width, pitch = cells[False].pitch
    if cells[True].pitch != (width, pitch):
        raise ValueError("bitcell_8t and replica_8t outlines differ")

    rails, tracks = cells[False].rails, cells[False].tracks
    x_text = 2 * kit.VIA_PAD_LONG
    for row, (replica, mirrored) in enumerate(ROWS):
        if mirrored:
            trans = db.Trans(db.Trans.M0, db.Vector(0, (row + 1) * pitch))
        else:
            trans = db.Trans(db.Vector(0, row * pitch))
        canvas.place(cells[replica].cell.cell_index(), trans)
        for name, y in tracks.items():
            canvas.label("Metal2", f"{name}{row}", x_text, (trans * db.Point(0, y)).y)

    canvas.label("Metal1", "VSS", x_text, rails["VSS"])
    canvas.label("Metal1", "VDDC", x_text, rails["VDDC"])
    for name, (metal, x) in cells[False].lines.items():
        canvas.label(metal, name, x, pitch // 2)
    canvas.pitch = (width, len(ROWS) * pitch)
    return canvas
