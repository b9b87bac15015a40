# ----------------------------------------------------------------------------
# bitcell_8t.py   8T bitcell and replica layout generator
# ----------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db

from temsa import record as records
from temsa.layout import sky130 as kit
from temsa.layout.sky130 import Canvas, Gate

CELL    = "bitcell_8t"
REPLICA = "replica_8t"

# Frame margins, nm. Rows alternate mirrored about the horizontal edges and
# columns about the vertical edges, so each margin is half a spacing rule.
EDGE_DIFF = 135    # half of difftap.3
EDGE_POLY = 105    # half of poly.2

# Rule-derived sizes, nm
BAND_LOW   = kit.HALF_LICON + kit.PC_DIFF                 # n row top to the Q strap
BAND_STEP  = 2 * kit.PAD_HALF_Y + kit.POLY_SPACE          # Q strap to the QB strap
WL_HALF    = kit.MCON // 2 + kit.MET1_MCON                # wordline, met1
RAIL_CUT   = 95                                           # edge to a rail's cuts, half of ct.2
VSS_RAIL   = RAIL_CUT + kit.VIA + kit.MET_VIA             # bottom rail, met1
VDDC_RAIL  = RAIL_CUT + kit.VIA + kit.MET_VIA             # top rail, met1
GATE_TAP   = 300                                          # poly.6
TAP_LENGTH = kit.LICON + 2 * kit.TAP_LICON_END            # n-well tap, x
JOIN       = 150                                          # poly.1a, gate to contact pad overlap


def _nm(value_um):
    return kit.snap(value_um * 1000)


def load(record=None, kit_name="sky130"):
    """A loaded sizing record from a record, a path, or None for the kit's own."""
    if record is None:
        return records.load_kit(kit_name)
    if isinstance(record, records.SizingRecord):
        return record
    return records.load(record)


def _contact_gap(first, second):
    """Gate edge to gate edge across a contact column, with any width step."""
    gap = 2 * kit.CONTACT_GATE
    if first.width != second.width:
        gap = max(gap, kit.STEP_REGION)
    return gap


def _bridge(frame, pad_centre, gate, pad_v):
    """Poly from a read-port gate contact to the far end of its gate, in the
    turned frame."""
    low = max(pad_centre - kit.PAD_HALF_X, gate.left)
    high = min(pad_centre + kit.PAD_HALF_X, gate.right)
    if high - low < JOIN:
        raise ValueError(f"read-port gate at {gate.left} nm misses its contact at {pad_centre} nm")
    frame.box("poly", low, gate.width + kit.ENDCAP, high, pad_v)


def draw(record, replica=False):
    """The bitcell as a Canvas, from a loaded sizing record.

    replica=True draws the same cell with QB strapped to VSS, the timing
    replica that stores 1.
    """
    width = {name: _nm(device.w) for name, device in record.devices.items()}
    length = {name: _nm(device.l) for name, device in record.devices.items()}
    if width["M5"] >= width["M1"] or width["M6"] >= width["M3"]:
        raise ValueError("the bitcell floorplan needs access devices narrower than the pull-downs")
    canvas = Canvas(REPLICA if replica else CELL)

    def gate(name, left):
        return Gate(left, length[name], width[name])

    li_half = kit.HALF_LICON
    pc_to_column = 2 * kit.HALF_LICON + kit.LI_SPACE      # gate contact to a contact column

    # ========================================================================
    # Storage core columns, x
    # ========================================================================
    # From the left: WBLB | M5 | QB | M1,M2 | VSS,VDDC | M3,M4 | Q | M6 | WBL.
    # The cross-coupled gates are contacted in the band between the n and p
    # rows, each contact pushed towards the middle so that its li clears the
    # storage node column beside it.

    x_wblb = 0
    m5 = gate("M5", x_wblb + kit.CONTACT_GATE)
    gap = _contact_gap(m5, gate("M1", 0))
    x_qb = m5.right + kit.snap(gap / 2)
    m1 = gate("M1", m5.right + gap)
    pc_q = max(m1.centre, x_qb + pc_to_column)

    m3 = gate("M3", max(m1.right + 2 * kit.CONTACT_GATE, pc_q + kit.PAD_HALF_X + kit.POLY_SPACE))
    x_vss = kit.snap((m1.right + m3.left) / 2)
    pc_qb = min(m3.centre, max(m1.right + kit.PAD_HALF_X + kit.POLY_SPACE, m3.left - kit.PAD_HALF_X + kit.GRID))
    if pc_q - kit.PAD_HALF_X >= m1.right:
        raise ValueError("cross-coupled gate contact misses the M1 gate")

    gap = _contact_gap(m3, gate("M6", 0))
    x_q = max(m3.right + gap - kit.snap(gap / 2), pc_qb + pc_to_column)
    m6 = gate("M6", max(m3.right + gap, x_q + kit.CONTACT_GATE))
    x_wbl = m6.right + kit.CONTACT_GATE

    # Write wordline contacts beside the narrow access diffusion, clear of
    # the wide pull-down diffusion next to it
    pc_m5 = min(m5.centre, m1.left - kit.GATE_EXTENSION - kit.PC_DIFF - li_half)
    pc_m6 = max(m6.centre, m3.right + kit.GATE_EXTENSION + kit.PC_DIFF + li_half)
    if pc_m5 + kit.PAD_HALF_X <= m5.left or pc_m6 - kit.PAD_HALF_X >= m6.right:
        raise ValueError("write wordline contact misses its access gate")

    # ========================================================================
    # Rows, y
    # ========================================================================
    # Substrate tap and the RWL rail under the n row, the write wordline
    # beside the narrow access diffusion, the cross-coupled straps in the
    # band, then the p row. The n-well tap sits in the band, left of the p row.

    tap_half = kit.HALF_LICON + kit.DIFF_LICON_END
    y_ptap = EDGE_DIFF + tap_half
    y_vss_via = VSS_RAIL - kit.MET_VIA - kit.VIA // 2
    y_rwl = VSS_RAIL + kit.MET1_SPACE + WL_HALF
    narrow = max(width["M5"], width["M6"])
    first_row = kit.licon_rows(0, narrow)[0]
    y_n = max(y_ptap + tap_half + kit.DIFF_SPACE, y_ptap + tap_half + GATE_TAP,
              y_rwl + WL_HALF + kit.MET1_SPACE + kit.VIA_PAD_HALF_X - first_row)

    narrow_rows = kit.licon_rows(y_n, y_n + narrow)
    y_wwl = max(narrow_rows[-1] + kit.LI_PAD_HALF + kit.LI_SPACE + kit.LI_PAD_HALF,
                y_n + narrow + kit.PC_DIFF + li_half)
    n_top = y_n + max(width["M1"], width["M3"])

    y_low = max(n_top + BAND_LOW, y_wwl + kit.LI_PAD_HALF + kit.LI_SPACE + li_half)
    y_m7 = max(y_low, y_wwl + kit.PAD_HALF_Y + kit.POLY_SPACE + kit.PAD_HALF_X)
    if y_m7 - y_low >= 2 * li_half:
        raise ValueError("M7 contact misses the Q strap")
    y_high = y_low + BAND_STEP

    well_bottom = n_top + kit.NWELL_NDIFF
    ntap_bottom = well_bottom + kit.NWELL_NTAP
    ntap_top = ntap_bottom + 2 * tap_half
    y_p = max(y_high + li_half + kit.PC_PDIFF, ntap_top + kit.DIFF_SPACE)
    p_top = y_p + max(width["M2"], width["M4"])

    # Read column along y, from the VSS contact at the bottom
    u_vss = EDGE_DIFF + kit.CONTACT_END
    m8 = Gate(u_vss + kit.CONTACT_GATE, length["M8"], width["M8"])
    step = kit.STEP_REGION if width["M7"] != width["M8"] else kit.POLY_SPACE
    m7_bottom = max(m8.right + step, y_m7 - kit.PAD_HALF_X + JOIN - length["M7"])

    # M8 is contacted beside its own diffusion, under the wide M7 diffusion,
    # when it is the narrower gate, and left of the column otherwise
    column = max(width["M7"], width["M8"])
    beside = width["M8"] < width["M7"]
    y_m8 = y_rwl
    if beside:
        y_m8 = min(y_rwl, m7_bottom - kit.GATE_EXTENSION - kit.PC_DIFF - li_half)
    m7_bottom = max(m7_bottom, y_m8 + kit.PAD_HALF_X + kit.POLY_SPACE)
    m7 = Gate(m7_bottom, length["M7"], width["M7"])
    if min(y_m8 + kit.PAD_HALF_X, m8.right) - max(y_m8 - kit.PAD_HALF_X, m8.left) < JOIN:
        raise ValueError("M8 gate misses its contact")
    u_rbl = m7.right + kit.CONTACT_GATE
    read_top = u_rbl + kit.CONTACT_END

    # Frame, y
    bottom = 0
    top = max(p_top + kit.NWELL_PDIFF, p_top + kit.ENDCAP + EDGE_POLY, read_top + EDGE_DIFF)

    # ========================================================================
    # Read port columns, x
    # ========================================================================
    # VSS | M8 | TAIL | M7 | RBL runs upwards in one diffusion column beside
    # the core. It is drawn in a turned frame whose local x is global y and
    # whose local y runs leftwards from the column's right edge, so that the
    # narrower gate lies against that edge. M7 is contacted on the left of
    # the column from the Q strap, M8 on RWL.

    n_right = x_wbl + kit.CONTACT_END
    x_read = n_right + kit.DIFF_SPACE
    pc_left = li_half + kit.PC_DIFF                       # gate contact centre to the column
    if not beside:
        # a contact left of the column clears the M6 gate and the WBL diffusion
        x_read = max(x_read, m6.right + kit.POLY_SPACE + 2 * kit.PAD_HALF_Y + pc_left,
                     n_right + kit.PC_DIFF + 2 * li_half + pc_left)
    read_right = x_read + column
    read_vss_rows = kit.licon_rows(0, width["M8"])
    read_vss_li = read_right - read_vss_rows[-1] - kit.LI_PAD_HALF
    pc_m7 = x_read - pc_left
    pc_m8 = read_right - width["M8"] - pc_left if beside else pc_m7
    pc_m8 = min(pc_m8, read_vss_li - kit.LI_SPACE - kit.LI_PAD_HALF)

    # Frame, x
    left = x_wblb - kit.CONTACT_END - EDGE_DIFF
    right = read_right + kit.ENDCAP + EDGE_POLY
    ntap_left = left + kit.NWELL_NTAP
    x_ntap = ntap_left + TAP_LENGTH // 2
    x_vddc = kit.snap((x_wblb + x_vss) / 2)
    y_vddc_cut = top - RAIL_CUT - kit.MCON // 2            # mcons clear of the mirrored row's
    y_vddc_via = top - RAIL_CUT - kit.VIA // 2

    # ========================================================================
    # Storage core
    # ========================================================================

    # n row
    n_gates = [m5, m1, m3, m6]
    kit.diffusion_row(canvas, y_n, n_gates, x_wblb - kit.CONTACT_END, n_right)
    n_wblb = kit.diff_contact(canvas, x_wblb, y_n, y_n + m5.width)
    n_qb   = kit.diff_contact(canvas, x_qb, y_n, y_n + min(m5.width, m1.width))
    n_vss  = kit.diff_contact(canvas, x_vss, y_n, y_n + min(m1.width, m3.width))
    n_q    = kit.diff_contact(canvas, x_q, y_n, y_n + min(m3.width, m6.width))
    n_wbl  = kit.diff_contact(canvas, x_wbl, y_n, y_n + m6.width)

    # p row
    m2 = Gate(m1.left, length["M2"], width["M2"])
    m4 = Gate(m3.left, length["M4"], width["M4"])
    if (m2.length, m4.length) != (m1.length, m3.length):
        raise ValueError("the bitcell floorplan needs each pull-up as long as its pull-down")
    kit.diffusion_row(canvas, y_p, [m2, m4], x_qb - kit.CONTACT_END, x_q + kit.CONTACT_END)
    p_qb = kit.diff_contact(canvas, x_qb, y_p, y_p + m2.width)
    p_vdd = kit.diff_contact(canvas, x_vss, y_p, y_p + min(m2.width, m4.width))
    p_q = kit.diff_contact(canvas, x_q, y_p, y_p + m4.width)

    # Cross-coupled gates and their straps; the Q strap runs on to M7
    kit.poly_contact(canvas, pc_q, y_low)
    kit.poly_contact(canvas, pc_qb, y_high)
    canvas.box("poly", m1.left, y_n + m1.width, m1.right, y_low)
    canvas.box("poly", m2.left, y_low, m2.right, y_p)
    canvas.box("poly", m3.left, y_n + m3.width, m3.right, y_high)
    canvas.box("poly", m4.left, y_high, m4.right, y_p)
    canvas.box("li", pc_q - li_half, y_low - li_half, pc_m7 + kit.LI_PAD_HALF, y_low + li_half)
    canvas.box("li", x_qb - li_half, y_high - li_half, pc_qb + li_half, y_high + li_half)
    npc = kit.HALF_LICON + kit.NPC_LICON
    canvas.box("npc", pc_q - npc, y_low - npc, pc_qb + npc, y_high + npc)

    # Storage node columns
    canvas.box("li", x_qb - li_half, n_qb[0] - kit.LI_PAD_HALF, x_qb + li_half, p_qb[-1] + kit.LI_PAD_HALF)
    canvas.box("li", x_q - li_half, n_q[0] - kit.LI_PAD_HALF, x_q + li_half, p_q[-1] + kit.LI_PAD_HALF)
    y_label = kit.snap((y_low + y_high) / 2)
    kit.met1_pad(canvas, x_q, y_label)
    canvas.label("met1", "Q", x_q, y_label)
    if not replica:
        kit.met1_pad(canvas, x_qb, y_label)
        canvas.label("met1", "QB", x_qb, y_label)

    # Write wordline contacts
    for access, x in ((m5, pc_m5), (m6, pc_m6)):
        canvas.box("poly", access.left, y_n + access.width, access.right, y_wwl)
        kit.poly_contact(canvas, x, y_wwl)
        kit.mcon(canvas, x, y_wwl)

    # Bitline and ground contacts up to met2
    for x, rows in ((x_wblb, n_wblb), (x_wbl, n_wbl), (x_vss, n_vss)):
        kit.via_stack(canvas, x, rows[0], across=True)

    # Ground column down to the substrate tap. In the replica the QB column
    # beside it runs down too, which is the replica's strap to VSS.
    canvas.box("li", x_vss - li_half, y_ptap - li_half, x_vss + li_half, n_vss[0])
    if replica:
        canvas.box("li", x_qb - li_half, y_ptap - li_half, x_qb + li_half, n_qb[0])

    # ========================================================================
    # Read port
    # ========================================================================

    turned = kit.Turned(canvas, db.Trans(db.Vector(read_right, 0)) * db.Trans(db.Trans.R90))
    kit.diffusion_row(turned, 0, [m8, m7], EDGE_DIFF, read_top)
    read_vss = kit.diff_contact(turned, u_vss, 0, m8.width)
    read_rbl = kit.diff_contact(turned, u_rbl, 0, m7.width)

    for centre, x, device in ((y_m8, pc_m8, m8), (y_m7, pc_m7, m7)):
        kit.poly_contact(turned, centre, read_right - x)
        _bridge(turned, centre, device, read_right - x)
    canvas.box("npc", pc_m6 - npc, y_wwl - npc, pc_m7 + npc, y_m7 + npc)

    # M8 contact onto the RWL rail
    kit.mcon(canvas, pc_m8, y_rwl)
    canvas.box("li", pc_m8 - li_half, min(y_m8, y_rwl) - li_half, pc_m8 + li_half, max(y_m8, y_rwl) + li_half)

    # Ground strap on li from the substrate tap to the read column's VSS
    # contact, under the M8 contact
    strap_top = min(y_m8, y_rwl) - li_half - kit.LI_SPACE
    canvas.box("li", x_vss, strap_top - 2 * li_half, read_right - read_vss[0], strap_top)

    # RBL via, moved down the contact's li when the contact lies under the
    # VDDC rail
    x_rbl = read_right - read_rbl[-1]
    y_rbl = min(u_rbl, top - VDDC_RAIL - kit.MET1_SPACE - kit.VIA_PAD_HALF_Y)
    canvas.box("li", x_rbl - li_half, y_rbl - li_half, x_rbl + li_half, u_rbl)
    kit.via_stack(canvas, x_rbl, y_rbl)

    # Q strap on over M7's gate, under the RBL contact. Without it the
    # contact's li faces the M8 contact on RWL across the bare gate, some
    # 4 aF in Magic's sidewall model.
    if y_rbl - li_half - (y_low + li_half) >= kit.LI_SPACE:
        rbl_li_right = read_right - read_rbl[0] + kit.LI_PAD_HALF
        canvas.box("li", pc_m7, y_low - li_half, rbl_li_right, y_low + li_half)

    # ========================================================================
    # Taps, wells and implants
    # ========================================================================

    # Substrate tap under the n row, short of the M8 contact
    pc_m8_li = pc_m8 - kit.LI_PAD_HALF
    tap_right = min(pc_m8 - li_half - kit.PC_PDIFF,
                    pc_m8_li - kit.LI_SPACE - kit.LI_PAD_HALF + li_half + kit.TAP_LICON_END)
    taps = kit.tap_row(canvas, left + EDGE_DIFF, tap_right, y_ptap, "psdm", mcon_every=None)
    if taps[-1] + kit.LI_PAD_HALF > pc_m8_li - kit.LI_SPACE:
        raise ValueError("substrate tap li runs into the M8 contact")
    canvas.box("psdm", left, bottom, tap_right + kit.IMPLANT, y_ptap + tap_half + kit.IMPLANT)

    # n-well tap, tied to the VDDC rail on li
    canvas.box("tap", ntap_left, ntap_bottom, ntap_left + TAP_LENGTH, ntap_top)
    y_ntap = ntap_bottom + tap_half
    canvas.centred("licon", x_ntap, y_ntap, li_half, li_half)
    canvas.box("li", x_ntap - li_half, y_ntap - kit.LI_PAD_HALF, x_ntap + li_half, top)
    kit.mcon(canvas, x_ntap, y_vddc_cut)
    canvas.box("nsdm", left, n_top + kit.IMPLANT, ntap_left + TAP_LENGTH + kit.IMPLANT, ntap_top + kit.IMPLANT)

    # VDDC column up to the rail
    canvas.box("li", x_vss - li_half, p_vdd[0], x_vss + li_half, top)
    kit.mcon(canvas, x_vss, y_vddc_cut)

    canvas.box("nwell", left, well_bottom, x_q + kit.CONTACT_END + kit.NWELL_PDIFF, top)
    canvas.box("nsdm", left, y_n - kit.IMPLANT, right, n_top + kit.IMPLANT)
    canvas.box("nsdm", x_read - kit.IMPLANT, bottom, right, top)
    canvas.box("psdm", x_qb - kit.CONTACT_END - kit.IMPLANT, y_p - kit.IMPLANT,
               x_q + kit.CONTACT_END + kit.IMPLANT, top)

    # ========================================================================
    # Rails and tracks
    # ========================================================================

    wl = WL_HALF
    canvas.box("met1", left, bottom, right, bottom + VSS_RAIL)
    canvas.box("met1", left, y_rwl - wl, right, y_rwl + wl)
    canvas.box("met1", left, y_wwl - wl, right, y_wwl + wl)
    canvas.box("met1", left, top - VDDC_RAIL, right, top)

    # Supply tracks onto their rails, the VSS via on a met2 pad for m2.5
    kit.via(canvas, x_vss, y_vss_via)
    canvas.box("met2", x_vss - kit.VIA_PAD_HALF_Y, bottom, x_vss + kit.VIA_PAD_HALF_Y, bottom + VSS_RAIL)
    kit.via(canvas, x_vddc, y_vddc_via)

    track = kit.TRACK_HALF
    tracks = {"WBLB": x_wblb, "VDDC": x_vddc, "VSS": x_vss, "WBL": x_wbl}
    for x in tracks.values():
        canvas.box("met2", x - track, bottom, x + track, top)

    # ========================================================================
    # Read bitline
    # ========================================================================
    # RBL runs on met3 over a VSS strip of met2 that reaches from the bottom
    # edge to just under RBL's via stack. On met2 the bitline crossed the RWL
    # rail and took about 46 aF from it per cell, which sixteen rising
    # wordlines turned into a 20 mV lift of RBL.
    #
    # Magic spreads an edge's fringe over 8 um, so a met3 edge still sees
    # the RWL rail through the gaps between the met2 tracks. A VSS stub of
    # met3 beside RBL across the RWL band ends that fringe over the strip,
    # because the extractor stops a fringe at the nearest shape of the same
    # layer.

    shield_left = x_wbl + track + kit.MET2_SPACE
    x_rbl_track = shield_left + kit.MET3_SPACE + kit.MET3_WIDTH // 2
    rbl_left, rbl_right = x_rbl_track - kit.MET3_WIDTH // 2, x_rbl_track + kit.MET3_WIDTH // 2
    canvas.box("met3", rbl_left, bottom, rbl_right, top)

    # RBL via2, on met2 from the contact's via
    pad_half = max(kit.VIA_PAD_HALF_Y, kit.VIA2_PAD_HALF_Y)
    pad_left = min(x_rbl - kit.VIA_PAD_HALF_X, x_rbl_track - kit.VIA2_PAD_HALF_X)
    pad_right = max(x_rbl + kit.VIA_PAD_HALF_X, x_rbl_track + kit.VIA2_PAD_HALF_X)
    canvas.box("met2", pad_left, y_rbl - pad_half, pad_right, y_rbl + pad_half)
    canvas.centred("met3", x_rbl_track, y_rbl, kit.MET3_PAD_HALF, kit.MET3_PAD_HALF)
    kit.via2(canvas, x_rbl_track, y_rbl)

    # VSS strip, tied to the VSS rail
    shield_top = y_rbl - pad_half - kit.MET2_SPACE
    if rbl_right + kit.MET3_SPACE // 2 > right or shield_top <= y_wwl + wl:
        raise ValueError("the read bitline and its VSS strip do not fit beside the WBL track")
    canvas.box("met2", shield_left, bottom, right, shield_top)
    kit.via(canvas, kit.snap((shield_left + right) / 2), y_vss_via)

    # VSS stub across the RWL band, on a met2 flag of the VSS track
    flag_right = x_wbl - track - kit.MET2_SPACE
    x_stub_via = flag_right - kit.VIA2_PAD_HALF_X
    y_stub_via = bottom + max(kit.VIA2_PAD_HALF_Y, (kit.VIA2 + kit.VIA2_SPACE) // 2)
    flag_top = y_stub_via + kit.VIA2_PAD_HALF_Y
    stub_top = y_rwl + wl + kit.MET3_SPACE
    canvas.box("met2", x_vss - track, bottom, flag_right, flag_top)
    canvas.box("met3", x_stub_via - kit.MET3_PAD_HALF, bottom, shield_left, stub_top)
    kit.via2(canvas, x_stub_via, y_stub_via)
    if y_rbl - kit.MET3_PAD_HALF - stub_top < kit.MET3_SPACE:
        raise ValueError("the VSS stub runs into RBL's via2")

    # Port labels
    rails = {"VSS": y_vss_via, "RWL": y_rwl, "WWL": y_wwl, "VDDC": y_vddc_via}
    x_text = left + 2 * track
    for name, y in rails.items():
        canvas.label("met1", name, x_text, y)
    canvas.label("met2", "WBLB", x_wblb, n_wblb[0])
    canvas.label("met2", "WBL", x_wbl, n_wbl[0])
    canvas.label("met2", "VSS", x_vss, n_vss[0])
    canvas.label("met3", "RBL", x_rbl_track, y_rbl)
    lines = {name: ("met2", x) for name, x in tracks.items()}
    lines["RBL"] = ("met3", x_rbl_track)

    # frame corner to the origin, so the tiling pitch is the cell box
    canvas.shift(-left, -bottom)
    canvas.finish()
    canvas.pitch = (right - left, top - bottom)
    canvas.rails = {name: y - bottom for name, y in rails.items()}
    canvas.tracks = {name: (metal, x - left) for name, (metal, x) in lines.items()}
    return canvas


def build(out=None, record=None, replica=False):
    """Write bitcell_8t.gds (or replica_8t.gds) into out and return its path.

    record is a loaded SizingRecord, a path to a sizing record, or None for
    the kit's own. The record is read and the cell drawn before the folder
    is touched, so a bad record writes nothing.
    """
    canvas = draw(load(record), replica=replica)
    folder = Path(out) if out else records.ROOT / "build" / "gds" / "sky130"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{canvas.cell.name}.gds"
    canvas.write(path)
    return path
