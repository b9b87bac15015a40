# ----------------------------------------------------------------------------
# bitcell_8t.py   8T bitcell layout generator
# ----------------------------------------------------------------------------
from pathlib import Path

from temsa import record as records
from temsa.layout import sky130 as kit
from temsa.layout.sky130 import Canvas, Gate

CELL = "bitcell_8t"

# Centre spacing of a contact column and a gate contacted in the band beside
# it, so that both li shapes keep LI_SPACE.
COLUMN_TO_PAD = kit.HALF_LICON + kit.LI_SPACE + kit.HALF_LICON

# Vertical gaps, nm
PC_ROW_TO_DIFF  = 385    # gate contact centre to the diffusion it drives
PC_ROW_TO_TAP   = 465    # RWL contact row to the substrate tap centre
PC_ROW_TO_PC    = 540    # WWL contact row to the M7 contact row
BAND_LOW        = 300    # n row top to the lower cross-couple row
BAND_STEP       = 425    # lower to upper cross-couple row
EDGE_TAP        = 135    # frame to tap, half of difftap.3
EDGE_DIFF       = 135    # frame to diffusion


def _nm(value_um):
    return kit.snap(value_um * 1000)


def load(record=None, kit_name="sky130"):
    """A loaded sizing record from a record, a path, or None for the kit's own."""
    if record is None:
        return records.load_kit(kit_name)
    if isinstance(record, records.SizingRecord):
        return record
    return records.load(record)


def _column_pitch(*lengths):
    """Contact column centre to the centre of a gate on a shared line."""
    widest = max(kit.split(length)[1] for length in lengths)
    return max(COLUMN_TO_PAD, widest + kit.CONTACT_GATE, widest + kit.HALF_STEP)


def _end_pitch(length):
    return kit.split(length)[1] + kit.CONTACT_GATE


def draw(record):
    """The bitcell as a Canvas, from a loaded sizing record."""
    width = {name: _nm(device.w) for name, device in record.devices.items()}
    length = {name: _nm(device.l) for name, device in record.devices.items()}
    canvas = Canvas(CELL)

    # ========================================================================
    # Columns, x
    # ========================================================================
    # Storage core from the left: WBLB | M5 | QB | M1,M2 | VSS,VDDC | M3,M4 |
    # Q | M6 | WBL. Gate centres on one line serve the n and the p row.

    x_wblb = 0
    c_m5   = x_wblb + _end_pitch(length["M5"])
    x_qb   = c_m5 + _column_pitch(length["M5"])
    c_q    = x_qb + _column_pitch(length["M1"], length["M2"])
    x_vss  = c_q + _column_pitch(length["M1"], length["M2"])
    c_qb   = x_vss + _column_pitch(length["M3"], length["M4"])
    x_q    = c_qb + _column_pitch(length["M3"], length["M4"])
    c_m6   = x_q + _column_pitch(length["M6"])
    x_wbl  = c_m6 + _end_pitch(length["M6"])

    def gate(name, centre):
        return Gate(centre - kit.split(length[name])[0], length[name], width[name])

    # Read port from the left: VSS | M8 | TAIL | M7 | RBL. M7 is contacted
    # on a tab above its channel, under the Q column, flush with the gate's
    # left edge at every length. A tab centred on a gate shorter than itself
    # overhangs towards M8 and breaks poly.4 when M8 is the wider device.
    tab_half = kit.PAD_HALF_X
    m7_left = x_q - tab_half
    m8_pad_clear = kit.PAD_HALF_X + kit.POLY_SPACE
    m8_right = m7_left - max(kit.STEP_REGION + kit.GRID, kit.POLY_SPACE)
    m8_right = min(m8_right, m7_left - m8_pad_clear + kit.split(length["M8"])[1])
    m8 = Gate(m8_right - length["M8"], length["M8"], width["M8"])
    m7 = Gate(m7_left, length["M7"], width["M7"])
    x_vss_read = m8.left - kit.CONTACT_GATE
    x_rbl_contact = m7.right + kit.CONTACT_GATE

    # RBL track on the drain column when that clears WBL. A shorter M7 ends
    # under the core, so the track moves into the slot between VSS and WBL
    # rather than widening the cell.
    track_pitch = 2 * kit.TRACK_HALF + kit.MET2_SPACE
    x_rbl = x_rbl_contact
    if x_rbl_contact < x_wbl + track_pitch:
        x_rbl = min(x_rbl_contact, x_wbl - track_pitch)
        if x_rbl < max(x_vss, x_vss_read) + track_pitch:
            x_rbl = x_wbl + track_pitch

    # ========================================================================
    # Rows, y
    # ========================================================================

    y_ptap     = 0
    y_rwl      = y_ptap + PC_ROW_TO_TAP
    y_read     = y_rwl + PC_ROW_TO_DIFF
    read_top   = y_read + max(width["M7"], width["M8"])
    y_tab      = read_top + PC_ROW_TO_DIFF
    y_wwl      = y_tab + PC_ROW_TO_PC
    y_n        = y_wwl + PC_ROW_TO_DIFF
    n_top      = y_n + max(width[name] for name in ("M5", "M1", "M3", "M6"))
    y_low      = n_top + BAND_LOW
    y_high     = y_low + BAND_STEP
    y_p        = y_high + kit.HALF_LICON + kit.PC_PDIFF
    p_top      = y_p + max(width["M2"], width["M4"])
    tap_half   = kit.HALF_LICON + kit.DIFF_LICON_END
    y_ntap     = p_top + kit.DIFF_SPACE + tap_half

    # Frame
    left = min(x_wblb, x_vss_read) - kit.CONTACT_END - EDGE_DIFF
    right = max(max(x_rbl, x_wbl) + kit.TRACK_HALF + kit.MET2_SPACE // 2,
                max(x_rbl_contact, x_wbl) + kit.CONTACT_END + EDGE_DIFF)
    bottom = y_ptap - tap_half - EDGE_TAP
    top = y_ntap + tap_half + kit.NWELL_NTAP

    # ========================================================================
    # Storage core
    # ========================================================================

    # n row
    n_gates = [gate("M5", c_m5), gate("M1", c_q), gate("M3", c_qb), gate("M6", c_m6)]
    kit.diffusion_row(canvas, y_n, n_gates, x_wblb - kit.CONTACT_END, x_wbl + kit.CONTACT_END)
    m5, m1, m3, m6 = n_gates
    n_wblb = kit.diff_contact(canvas, x_wblb, y_n, y_n + m5.width)
    kit.diff_contact(canvas, x_qb, y_n, y_n + min(m5.width, m1.width))
    n_vss  = kit.diff_contact(canvas, x_vss, y_n, y_n + min(m1.width, m3.width))
    kit.diff_contact(canvas, x_q, y_n, y_n + min(m3.width, m6.width))
    n_wbl  = kit.diff_contact(canvas, x_wbl, y_n, y_n + m6.width)

    # p row
    p_gates = [gate("M2", c_q), gate("M4", c_qb)]
    kit.diffusion_row(canvas, y_p, p_gates, x_qb - kit.CONTACT_END, x_q + kit.CONTACT_END)
    m2, m4 = p_gates
    p_qb   = kit.diff_contact(canvas, x_qb, y_p, y_p + m2.width)
    kit.diff_contact(canvas, x_vss, y_p, y_p + min(m2.width, m4.width))
    p_q    = kit.diff_contact(canvas, x_q, y_p, y_p + m4.width)

    # Cross-coupled gates, contacted in the band between the rows
    kit.poly_contact(canvas, c_q, y_low)
    kit.poly_contact(canvas, c_qb, y_high)
    canvas.box("poly", m1.left, y_n + m1.width, m1.right, y_low)
    canvas.box("poly", m2.left, y_low, m2.right, y_p)
    canvas.box("poly", m3.left, y_n + m3.width, m3.right, y_high)
    canvas.box("poly", m4.left, y_high, m4.right, y_p)
    li_half = kit.HALF_LICON
    canvas.box("li", c_q - li_half, y_low - li_half, x_q + li_half, y_low + li_half)
    canvas.box("li", x_qb - li_half, y_high - li_half, c_qb + li_half, y_high + li_half)

    # Storage node columns, Q reaching down to the M7 tab
    canvas.box("li", x_qb - li_half, y_n, x_qb + li_half, p_qb[-1] + kit.LI_PAD_HALF)
    canvas.box("li", x_q - li_half, y_tab - kit.LI_PAD_HALF, x_q + li_half, p_q[-1] + kit.LI_PAD_HALF)
    y_label = kit.snap((y_low + y_high) / 2)
    kit.met1_pad(canvas, x_qb, y_label)
    kit.met1_pad(canvas, x_q, y_label)
    canvas.label("met1", "QB", x_qb, y_label)
    canvas.label("met1", "Q", x_q, y_label)

    # Write wordline contacts, one npc over the row and the M7 tab below
    pad = kit.HALF_LICON + kit.NPC_LICON
    canvas.box("npc", m5.centre - pad, y_wwl - pad, m6.centre + pad, y_wwl + pad)
    canvas.box("npc", x_q - pad, y_tab - pad, x_q + pad, y_wwl)
    for access in (m5, m6):
        kit.poly_contact(canvas, access.centre, y_wwl)
        canvas.box("poly", access.left, y_wwl, access.right, y_n)
        kit.mcon(canvas, access.centre, y_wwl)

    # Bitline and ground contacts up to met2
    y_wblb = kit.snap((n_wblb[0] + n_wblb[-1]) / 2)
    y_wbl  = kit.snap((n_wbl[0] + n_wbl[-1]) / 2)
    y_vss  = kit.snap((n_vss[0] + n_vss[-1]) / 2)
    kit.via_stack(canvas, x_wblb, y_wblb)
    kit.via_stack(canvas, x_wbl, y_wbl)
    kit.via_stack(canvas, x_vss, y_vss)

    # ========================================================================
    # Read port
    # ========================================================================

    kit.diffusion_row(canvas, y_read, [m8, m7], x_vss_read - kit.CONTACT_END, x_rbl_contact + kit.CONTACT_END)
    read_vss = kit.diff_contact(canvas, x_vss_read, y_read, y_read + m8.width)
    read_rbl = kit.diff_contact(canvas, x_rbl_contact, y_read, y_read + m7.width)

    # M7 tab on Q, M8 gate on RWL
    canvas.box("poly", x_q - tab_half, y_read + m7.width + kit.ENDCAP, x_q + tab_half, y_tab)
    kit.poly_contact(canvas, x_q, y_tab)
    kit.poly_contact(canvas, m8.centre, y_rwl)
    canvas.box("poly", m8.left, y_rwl, m8.right, y_read)
    kit.mcon(canvas, m8.centre, y_rwl)

    # Ground and read bitline stubs to their tracks
    for column, track, rows in ((x_vss_read, x_vss, read_vss), (x_rbl_contact, x_rbl, read_rbl)):
        y = kit.snap((rows[0] + rows[-1]) / 2)
        kit.mcon(canvas, column, y)
        low, high = min(column, track), max(column, track)
        canvas.box("met1", low - kit.VIA_PAD_HALF_X, y - kit.VIA_PAD_HALF_Y, high + kit.VIA_PAD_HALF_X, y + kit.VIA_PAD_HALF_Y)
        kit.via(canvas, track, y)

    # ========================================================================
    # Taps, wells and implants
    # ========================================================================

    kit.tap_row(canvas, left + EDGE_TAP, right - EDGE_TAP, y_ptap, "psdm")
    kit.tap_row(canvas, left + kit.NWELL_NTAP, right - kit.NWELL_NTAP, y_ntap, "nsdm")
    canvas.box("psdm", left, bottom, right, y_ptap + tap_half + kit.IMPLANT)
    canvas.box("nsdm", left, y_ntap - tap_half - kit.IMPLANT, right, top)
    canvas.box("nsdm", left, y_read - kit.IMPLANT, right, n_top + kit.IMPLANT)
    canvas.box("psdm", x_qb - kit.CONTACT_END - kit.IMPLANT, y_p - kit.IMPLANT,
               x_q + kit.CONTACT_END + kit.IMPLANT, p_top + kit.IMPLANT)
    canvas.box("nwell", left, y_p - kit.NWELL_PDIFF, right, top)

    # VDDC column up to the n-well tap
    canvas.box("li", x_vss - li_half, y_p, x_vss + li_half, y_ntap)

    # ========================================================================
    # Rails and tracks
    # ========================================================================

    rail = kit.RAIL_HALF
    canvas.box("met1", left, y_ptap - rail, right, y_ptap + rail)
    canvas.box("met1", left, y_rwl - rail, right, y_rwl + rail)
    canvas.box("met1", left, y_wwl - rail, right, y_wwl + rail)
    canvas.box("met1", left, y_ntap - rail, right, y_ntap + rail)
    kit.via(canvas, x_vss, y_ptap)

    track = kit.TRACK_HALF
    for x in (x_wblb, x_vss, x_wbl, x_rbl):
        canvas.box("met2", x - track, bottom, x + track, top)

    # Port labels
    x_text = left + 2 * track
    canvas.label("met1", "VSS", x_text, y_ptap)
    canvas.label("met1", "RWL", x_text, y_rwl)
    canvas.label("met1", "WWL", x_text, y_wwl)
    canvas.label("met1", "VDDC", x_text, y_ntap)
    canvas.label("met2", "WBLB", x_wblb, y_wblb)
    canvas.label("met2", "WBL", x_wbl, y_wbl)
    canvas.label("met2", "VSS", x_vss, y_vss)
    canvas.label("met2", "RBL", x_rbl, kit.snap((read_rbl[0] + read_rbl[-1]) / 2))

    # frame corner to the origin, so the tiling pitch is the cell box
    canvas.shift(-left, -bottom)
    canvas.finish()
    return canvas


def build(out=None, record=None):
    """Write bitcell_8t.gds into out and return its path.

    record is a loaded SizingRecord, a path to a sizing record, or None for
    the kit's own. The record is read and the cell drawn before the folder
    is touched, so a bad record writes nothing.
    """
    canvas = draw(load(record))
    folder = Path(out) if out else records.ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.gds"
    canvas.write(path)
    return path
