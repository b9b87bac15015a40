# ----------------------------------------------------------------------------
# strongarm.py   StrongARM comparator layout generator
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from temsa import comparator
from temsa.layout import sky130 as kit
from temsa.layout.sky130 import Canvas, Gate

CELL = "strongarm"

# ============================================================================
# Floorplan
# ============================================================================
# Five device rows are stacked from the bottom: the input pair in its guard
# ring, the tail with the latch nfets and the held capacitors, the switches
# with the output logic nfets, the reset with the latch pfets, and the
# switches with the output logic pfets. Each row is centred on x = 0, with
# the two halves of the comparator mirrored.
#
# A supply rail of tap and met1 lies under each row. A channel of met1 tracks
# for the source and drain columns runs from the rail up over the row's
# diffusion, and each column reaches its track on li. Above the row runs a
# channel for its gates, which rise to their tracks on li. A net that reaches
# more than one channel has a met2 riser of its own, on a slot mirrored for
# the two halves. Where a mirrored pair has to cross in a channel, its two
# tracks lie between supply shields. Supply straps run on both sides.

SUPPLY = {"n": "VSS", "p": "VDD"}
PORTS  = ("INP", "INN", "SAMPLE", "CLK", "OUT", "OUTB", "VDD", "VSS")

# Riser slots from the centre line. TAIL and CLK share the centre slot at
# different heights. Any other net of both halves has a riser on each side,
# so that it crosses HP and HN alike. INP and INN take the outer slots with
# one slot left free, away from CLK and the sampling nets, because a kick on
# the lines reaches the held nodes while the latch decides.
RISER_SLOTS = {
    "TAIL":    (0,),
    "CLK":     (0,),
    "HP":      (-1,), "HN":   (1,),
    "DP":      (-2,), "DN":   (2,),
    "OP":      (-3,), "ON":   (3,),
    "OPB":     (-4,), "ONB":  (4,),
    "OUT":     (-5,), "OUTB": (5,),
    "SAMPLE":  (-6, 6),
    "SAMPLEB": (-7, 7),
    "INP":     (-9,), "INN":  (9,),
}

MIRROR = {left: right for left, right in (("HP", "HN"), ("DP", "DN"), ("ON", "OP"), ("OPB", "ONB"),
                                          ("OUT", "OUTB"), ("INP", "INN"))}
MIRROR.update({right: left for left, right in MIRROR.items()})

# Track plan, nm
PITCH        = 400                                  # met1 tracks and met2 risers
WIRE_HALF    = kit.VIA_PAD_HALF_X                   # track and riser, room for a via
WIRE_END     = kit.VIA // 2 + kit.MET_VIA_END       # past the last cut of a wire
TAP_HALF     = kit.HALF_LICON + kit.DIFF_LICON_END  # tap strip and its met1 rail
FIRST_TRACK  = TAP_HALF + kit.MET1_SPACE + WIRE_HALF
GATE_LINE    = 390          # diffusion top to the gate contacts, clears the li of a column
TRACK_TOP    = 100          # highest source and drain track below the diffusion top
LAST_GAP     = 425          # gate contacts to the next rail when no gate track lies between
SIDE         = 2 * TAP_HALF                         # ring side and supply strap, x
EDGE         = SIDE + kit.DIFF_SPACE + kit.GRID     # frame to the nearest diffusion
PAD_PITCH    = 2 * kit.PAD_HALF_X + kit.POLY_SPACE  # gate contacts side by side
PAIR_FACING  = 2 * kit.CONTACT_END + kit.DIFF_SPACE # a DP column to the dummy's column


# ============================================================================
# Devices and rows
# ============================================================================

@dataclass(frozen=True)
class Fet:
    name: str
    gate: str
    width: int
    length: int


@dataclass(frozen=True)
class Island:
    left: int
    right: int
    contacts: list       # (x, net)
    gates: list          # (Gate, Fet)


@dataclass(frozen=True)
class Row:
    name: str
    kind: str            # "n" or "p"
    islands: list
    gaps: tuple = ()     # diffusion gaps between islands, default DIFF_SPACE
    strip: bool = False  # supply li strip mirroring the centre island's supply column


def _nm(value_um):
    return kit.snap(value_um * 1000)


def _fet(record, name, gate, device):
    size = record.devices[device]
    return Fet(name, gate, _nm(size.w), _nm(size.l))


def _rows(record, units):
    """Device rows from the bottom, each island a list of nets and fets in
    turn, its ends on nets."""
    def fet(name, gate, device):
        return _fet(record, name, gate, device)

    pair = [Fet(unit.name, unit.gate, _nm(unit.w), _nm(unit.l)) for unit in units]
    first, second, third, fourth = units
    pair_row = [
        ["VSS", fet("XD1", "VSS", "input"), "VSS"],
        [first.drain, pair[0], "TAIL", pair[1], second.drain],
        [third.drain, pair[2], "TAIL", pair[3], fourth.drain],
        ["VSS", fet("XD2", "VSS", "input"), "VSS"],
    ]
    # The tail device cannot be mirrored, so it stands between the held
    # capacitors' VSS columns, away from the latch.
    latch_n = [
        ["DP", fet("XLN1", "OP", "latch_n"), "ON"],
        ["VSS", fet("XC1", "HP", "hold"), "VSS"],
        ["TAIL", fet("XT", "CLK", "tail"), "VSS"],
        ["VSS", fet("XC2", "HN", "hold"), "VSS"],
        ["OP", fet("XLN2", "ON", "latch_n"), "DN"],
    ]
    logic_n = [
        ["INP", fet("XSN1", "SAMPLE", "switch_n"), "HP"],
        ["OPB", fet("XBN1", "OP", "logic_n"), "VSS", fet("XG3", "OPB", "logic_n"), "OUT",
         fet("XG4", "OUTB", "logic_n"), "VSS"],
        ["SAMPLEB", fet("XIN", "SAMPLE", "logic_n"), "VSS"],
        ["VSS", fet("XG8", "OUT", "logic_n"), "OUTB", fet("XG7", "ONB", "logic_n"), "VSS",
         fet("XBN2", "ON", "logic_n"), "ONB"],
        ["HN", fet("XSN2", "SAMPLE", "switch_n"), "INN"],
    ]
    latch_p = [
        ["DP", fet("XR1", "CLK", "reset"), "VDD", fet("XR3", "CLK", "reset"), "ON"],
        ["ON", fet("XLP1", "OP", "latch_p"), "VDD", fet("XLP2", "ON", "latch_p"), "OP"],
        ["OP", fet("XR4", "CLK", "reset"), "VDD", fet("XR2", "CLK", "reset"), "DN"],
    ]
    logic_p = [
        ["INP", fet("XSP1", "SAMPLEB", "switch_p"), "HP"],
        ["OPB", fet("XBP1", "OP", "logic_p"), "VDD", fet("XG1", "OPB", "logic_p"), "G1",
         fet("XG2", "OUTB", "logic_p"), "OUT"],
        ["SAMPLEB", fet("XIP", "SAMPLE", "logic_p"), "VDD"],
        ["OUTB", fet("XG6", "OUT", "logic_p"), "G2", fet("XG5", "ONB", "logic_p"), "VDD",
         fet("XBP2", "ON", "logic_p"), "ONB"],
        ["HN", fet("XSP2", "SAMPLEB", "switch_p"), "INN"],
    ]
    # The pair's two islands stand apart by room for a VSS li strip, which
    # the DN columns then face as the DP columns face the dummies.
    pair_gaps = (kit.DIFF_SPACE, 2 * (PAIR_FACING - kit.CONTACT_END), kit.DIFF_SPACE)

    # The SAMPLEB inverter's devices have their SAMPLEB column on the centre
    # line, and a supply li strip mirrors their supply column.
    inverter = _nm(record.devices["logic_n"].l)
    logic_gaps = (kit.DIFF_SPACE, kit.DIFF_SPACE + 2 * kit.CONTACT_GATE + inverter, kit.DIFF_SPACE)
    return [Row("pair", "n", pair_row, pair_gaps), Row("latch_n", "n", latch_n),
            Row("logic_n", "n", logic_n, logic_gaps, True), Row("latch_p", "p", latch_p),
            Row("logic_p", "p", logic_p, logic_gaps, True)]


def _gap(first, second):
    """Gate edge to gate edge across a shared contact column, so that the
    two gate contacts and each one's pad and the other gate keep poly.2."""
    centres = max(PAD_PITCH, kit.PAD_HALF_X + kit.POLY_SPACE + math.ceil(max(first, second) / 2))
    gap = centres - (first + second) / 2 + kit.GRID
    return max(2 * kit.CONTACT_GATE, math.ceil(gap / (2 * kit.GRID)) * 2 * kit.GRID)


def _place(islands, gaps=()):
    """Islands of one row from x = 0; returns them and the row's width."""
    x = 0
    placed = []
    for number, island in enumerate(islands):
        nets, fets = island[0::2], island[1::2]
        if len({fet.width for fet in fets}) != 1:
            raise ValueError(f"island of {', '.join(fet.name for fet in fets)} mixes widths")
        contacts = [x + kit.CONTACT_END]
        gates = []
        left = contacts[0] + kit.CONTACT_GATE
        for index, fet in enumerate(fets):
            gates.append((Gate(left, fet.length, fet.width), fet))
            right = left + fet.length
            if index + 1 < len(fets):
                gap = _gap(fet.length, fets[index + 1].length)
                contacts.append(right + gap // 2)
                left = right + gap
            else:
                contacts.append(right + kit.CONTACT_GATE)
        end = contacts[-1] + kit.CONTACT_END
        placed.append(Island(x, end, list(zip(contacts, nets)), gates))
        x = end + (gaps[number] if number < len(gaps) else kit.DIFF_SPACE)
    return placed, end


def _moved(islands, dx):
    return [Island(island.left + dx, island.right + dx,
                   [(x + dx, net) for x, net in island.contacts],
                   [(Gate(gate.left + dx, gate.length, gate.width), fet) for gate, fet in island.gates])
            for island in islands]


# ============================================================================
# Channels
# ============================================================================

@dataclass
class Channel:
    uses: dict           # net: [x] of the terminals that reach the channel
    track: dict = None   # net: track index, the guard left out
    span: dict = None    # net: (left, right) of its met1
    reach: dict = None   # net: track indices that its li runs across
    guard: str = None    # supply net of the shield tracks
    shields: list = None # track indices of the shield tracks
    legs: bool = False   # shields joined to a rail by met1 at their ends
    count: int = 0
    y: list = None       # track centres


def _apart(span, other):
    return span[0] >= other[1] + kit.MET1_SPACE or span[1] <= other[0] - kit.MET1_SPACE


def _spans(channel, risers, even):
    spans = {}
    for net, xs in channel.uses.items():
        points = list(xs) + risers.get(net, [])
        if len(points) > 1 or net in risers:
            spans[net] = (min(points) - WIRE_END, max(points) + WIRE_END)
    for group in even:
        shared = (min(spans[net][0] for net in group), max(spans[net][1] for net in group))
        for net in group:
            spans[net] = shared

    # a net of both halves runs as far right as left, so that it couples
    # alike to HP and HN, DP and DN
    for net, (low, high) in spans.items():
        if net not in MIRROR and net not in SUPPLY.values():
            reach = max(-low, high)
            spans[net] = (-reach, reach)
    return spans


def _left_edge(spans):
    """Tracks by the left-edge rule, each pair of mirrored nets on one track."""
    taken = []

    def free(index, span):
        return index >= len(taken) or all(_apart(span, other) for other in taken[index])

    groups = []
    for net in sorted(spans, key=lambda net: spans[net]):
        if any(net in group for group in groups):
            continue
        other = MIRROR.get(net)
        groups.append((net, other) if other in spans else (net,))
    tracks = []
    for group in groups:
        index = 0
        while not all(free(index, spans[net]) for net in group):
            index += 1
        while len(taken) <= index:
            taken.append([])
            tracks.append(())
        taken[index].extend(spans[net] for net in group)
        tracks[index] += group
    return tracks


def _stack(spans, guard, above):
    """Tracks of a channel from the bottom, each a tuple of nets.

    Two mirrored nets whose spans overlap cannot share a track. They take
    two tracks between shields of the guard net, nested when there are
    more such pairs, so that each sees the same neighbours as its mirror
    image. The shields lie next to the rail that they are joined to.
    """
    crossing = sorted({tuple(sorted((net, MIRROR[net]))) for net in spans
                       if MIRROR.get(net) in spans and not _apart(spans[net], spans[MIRROR[net]])})
    inside = {net for pair in crossing for net in pair}
    tracks = _left_edge({net: span for net, span in spans.items() if net not in inside and net != guard})
    if not crossing:
        return tracks
    block = [(pair[0],) for pair in crossing] + [(pair[1],) for pair in reversed(crossing)]
    shielded = [(guard,)] + block + [(guard,)]
    return tracks + shielded if above else shielded + tracks


def _assign(channel, risers, guard, above, order=None, even=()):
    """Tracks of one channel, from order where given.

    even lists groups of nets that get one span, the union of theirs, and
    whose li all run across every track of the group. Nets between the
    first and the last shield run their li across all the tracks between,
    so that each crosses the same nets as its mirror image.
    """
    spans = _spans(channel, risers, even)
    order = order or _stack(spans, guard, above)
    track = {net: index for index, nets in enumerate(order) for net in nets if net != guard}
    shields = [index for index, nets in enumerate(order) if guard in nets]
    reach = {net: [index] for net, index in track.items()}
    if shields:
        inner = list(range(shields[0] + 1, shields[-1]))
        for net in track:
            if track[net] in inner:
                reach[net] = inner
        ends = [abs(end) for net in track if track[net] in inner for end in spans[net]]
        half = max(ends) + kit.MET1_SPACE + 2 * WIRE_HALF
        own = spans.get(guard)
        if own:
            half = max(half, -own[0], own[1])
        spans[guard] = (-half, half)
    for group in even:
        for net in group:
            reach[net] = sorted({index for other in group for index in reach[other]})
    missing = sorted(set(spans) - set(track) - {guard})
    if missing:
        raise ValueError(f"nets {', '.join(missing)} have no track")

    channel.track, channel.span, channel.reach = track, spans, reach
    channel.guard, channel.shields = guard, shields
    channel.legs = bool(shields) and guard not in channel.uses
    channel.count = len(order)
    return channel


# ============================================================================
# Drawing
# ============================================================================

def draw(record, units=None):
    """The comparator as a Canvas, from a ComparatorRecord.

    units are the input units in row order, by default the record's own.
    """
    units = comparator.input_units(record) if units is None else units
    if len(units) != 4:
        raise ValueError(f"the input pair needs four units, got {len(units)}")
    rows = _rows(record, units)
    canvas = Canvas(CELL)
    li_half = kit.HALF_LICON

    # ---- Rows, x -----------------------------------------------------------
    placed = {}
    for row in rows:
        islands, width = _place(row.islands, row.gaps)
        placed[row.name] = _moved(islands, -(width // 2) // kit.GRID * kit.GRID)
    left = min(islands[0].left for islands in placed.values()) - EDGE
    right = max(islands[-1].right for islands in placed.values()) + EDGE
    risers = {net: [slot * PITCH for slot in slots] for net, slots in RISER_SLOTS.items()}

    # ---- Channels ----------------------------------------------------------
    channels = {}
    for row in rows:
        supply = SUPPLY[row.kind]
        below, above = Channel({}), Channel({})
        shielded = row.name == "pair"
        for island in placed[row.name]:
            for x, net in island.contacts:
                if net != supply or shielded:
                    below.uses.setdefault(net, []).append(x)
            for gate, fet in island.gates:
                if fet.gate != "VSS" or shielded:
                    above.uses.setdefault(fet.gate, []).append(gate.centre)
        channels[row.name] = (below, above)
    seen = {}
    for below, above in channels.values():
        for channel in (below, above):
            for net in set(channel.uses) - set(SUPPLY.values()):
                seen[net] = seen.get(net, 0) + 1
    crossing = {net for net, count in seen.items() if count > 1}
    missing = sorted(crossing - set(risers))
    if missing:
        raise ValueError(f"nets {', '.join(missing)} have no riser slot")
    risers = {net: x for net, x in risers.items() if net in crossing}

    # In the pair's channels DP and DN, and HP and HN, take one span and
    # lie between VSS shields, with TAIL between the drains. The shields
    # are tied to the dummies.
    positive, negative = units[0], units[1]
    pair_drains = (positive.drain, negative.drain)
    pair_gates = (positive.gate, negative.gate)
    for number, row in enumerate(rows):
        below, above = channels[row.name]
        supply = SUPPLY[row.kind]
        guard = SUPPLY[rows[min(number + 1, len(rows) - 1)].kind]
        if row.name == "pair":
            _assign(below, risers, supply, False,
                    [("VSS",), (positive.drain,), ("TAIL",), (negative.drain,), ("VSS",)], [pair_drains + ("TAIL",)])
            _assign(above, risers, guard, True,
                    [("VSS",), (positive.gate,), (negative.gate,), ("VSS",)], [pair_gates])
        else:
            _assign(below, risers, supply, False)
            _assign(above, risers, guard, True)
        for channel in (below, above):
            for net, (low, high) in channel.span.items():
                if low - kit.MET1_SPACE < left + SIDE or high + kit.MET1_SPACE > right - SIDE:
                    raise ValueError(f"track of {net} in row {row.name} runs into a supply strap")

    # ---- Rows, y -----------------------------------------------------------
    rails, bottoms, lines = [], [], []
    y = 0
    for row in rows:
        below, above = channels[row.name]
        rails.append(y)
        below.y = [y + FIRST_TRACK + index * PITCH for index in range(below.count)]
        height = max(gate.width for island in placed[row.name] for gate, _ in island.gates)
        bottom = y + FIRST_TRACK
        if below.y:
            bottom = max(bottom, below.y[-1] + TRACK_TOP - height)
        line = bottom + height + GATE_LINE
        above.y = [line + index * PITCH for index in range(above.count)]
        bottoms.append(bottom)
        lines.append(line)
        y = above.y[-1] + FIRST_TRACK if above.y else line + LAST_GAP
    top_rail = y

    # ---- Devices -----------------------------------------------------------
    for row, bottom, line in zip(rows, bottoms, lines):
        below, above = channels[row.name]
        rail = rails[rows.index(row)]
        next_rail = rails[rows.index(row) + 1] if row is not rows[-1] else None
        for island in placed[row.name]:
            gates = [gate for gate, _ in island.gates]
            kit.diffusion_row(canvas, bottom, gates, island.left, island.right)
            width = gates[0].width

            # source and drain columns to their tracks, or down to the rail
            for x, net in island.contacts:
                licons = kit.diff_contact(canvas, x, bottom, bottom + width)
                if net == SUPPLY[row.kind]:
                    canvas.box("li", x - li_half, rail, x + li_half, licons[0])
                    if net in below.uses:
                        for index in below.shields:
                            kit.mcon(canvas, x, below.y[index])
                elif net in below.track:
                    y_track = below.y[below.track[net]]
                    ys = [below.y[index] for index in below.reach[net]]
                    canvas.box("li", x - li_half, min(ys + [licons[0]]) - li_half,
                               x + li_half, max(ys + [licons[-1]]) + li_half)
                    kit.mcon(canvas, x, y_track)

            # gate contacts up to their tracks or, for a dummy, the next rail
            for gate, fet in island.gates:
                x = gate.centre
                kit.poly_contact(canvas, x, line)
                canvas.box("poly", gate.left, bottom + width, gate.right, line)
                if fet.gate == "VSS":
                    if next_rail is None or row.kind != "n":
                        raise ValueError(f"dummy {fet.name} has no VSS rail above it")
                    canvas.box("li", x - li_half, line, x + li_half, next_rail)
                    if fet.gate in above.uses:
                        for index in above.shields:
                            kit.mcon(canvas, x, above.y[index])
                elif fet.gate in above.track:
                    y_track = above.y[above.track[fet.gate]]
                    y_end = max(above.y[index] for index in above.reach[fet.gate])
                    canvas.box("li", x - li_half, line, x + li_half, y_end + li_half)
                    kit.mcon(canvas, x, y_track)

        # VSS strip between the pair's islands, as high as their columns
        if row.name == "pair":
            inner, outer = placed[row.name][1], placed[row.name][2]
            middle = kit.snap((inner.right + outer.left) / 2)
            height = inner.gates[0][0].width
            strip_top = kit.licon_rows(bottom, bottom + height)[-1] + kit.LI_PAD_HALF
            canvas.box("li", middle - li_half, rail, middle + li_half, strip_top)

        # supply strip opposite the centre island's supply column
        if row.strip:
            centre = placed[row.name][len(placed[row.name]) // 2]
            (first, net), (second, supply) = centre.contacts
            if first != 0 or supply != SUPPLY[row.kind]:
                raise ValueError(f"centre island of row {row.name} is not on the centre line")
            height = centre.gates[0][0].width
            strip_top = kit.licon_rows(bottom, bottom + height)[-1] + kit.LI_PAD_HALF
            canvas.box("li", -second - li_half, rail, -second + li_half, strip_top)

        # implant over the row, npc along its gate contacts
        first, last = placed[row.name][0], placed[row.name][-1]
        height = max(gate.width for island in placed[row.name] for gate, _ in island.gates)
        implant = "nsdm" if row.kind == "n" else "psdm"
        canvas.box(implant, first.left - kit.IMPLANT, bottom - kit.IMPLANT,
                   last.right + kit.IMPLANT, bottom + height + kit.IMPLANT)
        npc = kit.HALF_LICON + kit.NPC_LICON
        xs = [gate.centre for island in placed[row.name] for gate, _ in island.gates]
        canvas.box("npc", xs[0] - npc, line - npc, xs[-1] + npc, line + npc)

    # ---- Tracks, shields and risers ----------------------------------------
    reached = {}
    for number, row in enumerate(rows):
        below, above = channels[row.name]
        joins = (rails[number], rails[number + 1] if number + 1 < len(rows) else top_rail)
        for channel, join in zip((below, above), joins):
            for net, index in channel.track.items():
                low, high = channel.span[net]
                y_track = channel.y[index]
                canvas.box("met1", low, y_track - WIRE_HALF, high, y_track + WIRE_HALF)
                if net in risers:
                    for x in risers[net]:
                        kit.via(canvas, x, y_track)
                    reached.setdefault(net, []).append(y_track)
            if not channel.shields:
                continue
            low, high = channel.span[channel.guard]
            for index in channel.shields:
                canvas.box("met1", low, channel.y[index] - WIRE_HALF, high, channel.y[index] + WIRE_HALF)
            if channel.legs:
                ys = [channel.y[index] for index in channel.shields] + [join]
                for x in (low, high - 2 * WIRE_HALF):
                    canvas.box("met1", x, min(ys) - WIRE_HALF, x + 2 * WIRE_HALF, max(ys) + WIRE_HALF)

    # Mirrored risers run alike, and none ends between the shields of a
    # channel, so that each crosses the same tracks as its mirror image.
    extent = {net: [min(ys), max(ys)] for net, ys in reached.items()}
    for net, other in MIRROR.items():
        if net in extent and other in extent:
            extent[net] = [min(extent[net][0], extent[other][0]), max(extent[net][1], extent[other][1])]
    for below, above in channels.values():
        for channel in (below, above):
            if not channel.shields:
                continue
            first, last = channel.y[channel.shields[0]], channel.y[channel.shields[-1]]
            for ends in extent.values():
                if first < ends[0] < last:
                    ends[0] = first
                if first < ends[1] < last:
                    ends[1] = last
    drawn = {}
    for net, (low, high) in extent.items():
        for x in risers[net]:
            for other, (below_end, above_end) in drawn.get(x, []):
                if low - WIRE_END < above_end + WIRE_END + kit.MET2_SPACE and \
                        below_end - WIRE_END < high + WIRE_END + kit.MET2_SPACE:
                    raise ValueError(f"risers of {net} and {other} overlap on one slot")
            drawn.setdefault(x, []).append((net, (low, high)))
            canvas.box("met2", x - WIRE_HALF, low - WIRE_END, x + WIRE_HALF, high + WIRE_END)

    # ---- Supply rails, guard ring and wells --------------------------------
    pair_rail, ring_top = rails[0], rails[1]
    for row, rail in zip(rows, rails):
        implant = "psdm" if row.kind == "n" else "nsdm"
        kit.tap_row(canvas, left, right, rail, implant)
        canvas.box("met1", left, rail - TAP_HALF, right, rail + TAP_HALF)
    canvas.box("met1", left, top_rail - TAP_HALF, right, top_rail + TAP_HALF)

    # Ring sides from the pair's rail to the next, tap and li along their
    # whole length so that the merged tie has one hole around the pair
    for rail in (pair_rail, ring_top):
        canvas.box("li", left + TAP_HALF - li_half, rail - li_half, right - TAP_HALF + li_half, rail + li_half)
    for side in (left, right - SIDE):
        centre = side + TAP_HALF
        canvas.box("tap", side, pair_rail, side + SIDE, ring_top)
        canvas.box("psdm", side - kit.IMPLANT, pair_rail, side + SIDE + kit.IMPLANT, ring_top)
        canvas.box("li", centre - li_half, pair_rail, centre + li_half, ring_top)
        canvas.box("met1", side, pair_rail, side + SIDE, ring_top)
        first = pair_rail + 2 * kit.LICON_PITCH
        count = (ring_top - kit.LICON_PITCH - first) // kit.LICON_PITCH + 1
        for index in range(count):
            y_cut = first + index * kit.LICON_PITCH
            canvas.centred("licon", centre, y_cut, li_half, li_half)
            if index % 2 == 0:
                kit.mcon(canvas, centre, y_cut)

    # VSS straps over the n rows and VDD straps over the p rows, on both
    # sides so that the two halves see the same supplies
    n_rails = [rail for row, rail in zip(rows, rails) if row.kind == "n"]
    p_rails = [rail for row, rail in zip(rows, rails) if row.kind == "p"]
    top = n_rails if rows[-1].kind == "n" else p_rails
    top.append(top_rail)
    for side in (left, right - SIDE):
        canvas.box("met1", side, min(n_rails), side + SIDE, max(n_rails))
        canvas.box("met1", side, min(p_rails), side + SIDE, max(p_rails))

    well_bottom = min(p_rails) - TAP_HALF - kit.NWELL_NTAP
    canvas.box("nwell", left - kit.NWELL_NTAP, well_bottom, right + kit.NWELL_NTAP, top_rail)

    # ---- Labels ------------------------------------------------------------
    canvas.label("met1", "VSS", left + TAP_HALF, pair_rail)
    canvas.label("met1", "VDD", right - TAP_HALF, min(p_rails))
    for net in PORTS:
        if net not in SUPPLY.values():
            canvas.label("met2", net, risers[net][0], min(reached[net]))
    below, above = channels["pair"]
    for net in pair_gates:
        canvas.label("met1", net, risers[net][0], above.y[above.track[net]])

    box = canvas.bbox()
    canvas.shift(-box.left, -box.bottom)
    canvas.finish()
    return canvas
