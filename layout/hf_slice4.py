import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# kit gds layers
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID = 0.005

# device sizes: total width, length and fingers; keep these in step with the comparator's circuits
PAIR = (80, 0.5, 10)          # hf_preamp input devices, drawn as two halves of five fingers
TAIL = (16, 0.5, 4)           # hf_preamp tail source and cascode, m=4 of 4 um
REFERENCE_P = (4, 0.5, 1)     # hf_preamp sink reference source and cascode
REFERENCE_N = (4, 4, 1)       # hf_preamp reference diode
SINK = (4, 4, 1)              # hf_preamp sinks, three a side
LOAD = (4, 1, 1)              # hf_preamp diode loads, lvt
CROSS = (2, 1.25, 1)          # hf_preamp cross-coupled pair, lvt
SHORT = (8, 0.15, 4)          # hf_preamp output short, lvt, half in each mirrored half
LATCH_TAIL = (8, 0.15, 2)     # hf_latch tail, one finger each side of the centre
LATCH_INPUT = (16, 0.5, 4)    # hf_latch input pair, lvt
LATCH_CROSS_P = (4, 0.15, 1)
LATCH_CROSS_N = (2, 0.15, 1)
LATCH_RESET = (1, 0.15, 1)
SR_P = (4, 0.15, 1)
SR_N = (2, 0.15, 1)

# ladder strip
STRIP_WIDTH = 10.0        # schematic w of every segment
TAP_LENGTH = 0.4          # unmarked poly under each side tab
TAB_WIDTH = 0.4
TAB_REACH = 0.6           # tab beyond the strip's edge
HEAD_ROWS = 4
CONTACT = 0.17
CONTACT_PITCH = 0.34
POLY_ENCLOSURE = 0.08
SHEET_OHM = 48.2
LICON_OHM = 152.0


def snap(value):
    return round(value / GRID) * GRID


def ladder_lengths(path=ROOT / "circuits" / "hf_ladder.spice"):
    """segment l/w of the schematic string, from vrefn upwards"""
    segments = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"x(end|seg)\d+\s+\S+\s+\S+\s+\S+res_generic_po\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            segments.append(float(match.group(3)) / float(match.group(2)))
    return segments


def head_rows(rows):
    """row centres of a contact head, from the strip end inwards"""
    return [POLY_ENCLOSURE + CONTACT / 2 + index * CONTACT_PITCH for index in range(rows)]


def head_ohm(rows, contacts):
    """contacts to metal at each row, plain poly between rows, seen from the innermost row"""
    row_ohm = LICON_OHM / contacts
    between = SHEET_OHM * CONTACT_PITCH / STRIP_WIDTH
    total = row_ohm
    for _ in range(rows - 1):
        total = 1 / (1 / row_ohm + 1 / (between + total))
    return total


def contacts_across(width=STRIP_WIDTH):
    return int((width - 2 * POLY_ENCLOSURE + CONTACT_PITCH - CONTACT) / CONTACT_PITCH)


def strip_geometry(squares, rows=HEAD_ROWS, origin=(0.0, 0.0)):
    """one continuous poly strip along x, with a contact head at each end and side tabs at the taps.

    squares lists each segment's l/w. The end segments run from the heads' metal, so their
    drawn poly is shortened by the head's resistance; each inner segment is measured between
    tap centres, tap region included. Returns rectangles as (layer, x1, y1, x2, y2) and the tap centres.
    """
    x0, y0 = origin
    width = STRIP_WIDTH
    head = head_ohm(rows, contacts_across()) / SHEET_OHM * width
    centres = head_rows(rows)

    # tap centres and head rows along x
    low_rows = [x0 + c for c in centres]
    taps = [snap(low_rows[-1] + squares[0] * width - head)]
    for square in squares[1:-1]:
        taps.append(snap(taps[-1] + square * width))
    high_inner = snap(taps[-1] + squares[-1] * width - head)
    high_rows = [high_inner + (centres[-1] - c) for c in centres]
    end = snap(high_rows[0] + CONTACT / 2 + POLY_ENCLOSURE)

    rects = [("poly", x0, y0, end, y0 + width)]

    # bodies between tap regions and heads
    edges = [low_rows[-1] + CONTACT / 2 + 0.2]
    for tap in taps:
        edges += [tap - TAP_LENGTH / 2, tap + TAP_LENGTH / 2]
    edges.append(high_rows[-1] - CONTACT / 2 - 0.2)
    for start, stop in zip(edges[0::2], edges[1::2]):
        rects.append(("polyres", snap(start), y0, snap(stop), y0 + width))

    # heads
    count = contacts_across()
    margin = (width - (count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT))) / 2
    for row_set in (low_rows, high_rows):
        for centre in row_set:
            for index in range(count):
                y = y0 + margin + index * CONTACT_PITCH
                rects.append(("licon", snap(centre - CONTACT / 2), snap(y), snap(centre + CONTACT / 2), snap(y + CONTACT)))
        left = min(row_set) - CONTACT / 2
        right = max(row_set) + CONTACT / 2
        rects.append(("npc", snap(left - 0.1), y0 - 0.1 + margin, snap(right + 0.1), y0 + width + 0.1 - margin))
        rects.append(("li", snap(left - 0.08), y0 + margin - 0.08, snap(right + 0.08), y0 + width - margin + 0.08))

    # side tabs
    for tap in taps:
        top = y0 + width + TAB_REACH
        rects.append(("poly", tap - TAB_WIDTH / 2, y0 + width, tap + TAB_WIDTH / 2, top))
        rects.append(("licon", tap - CONTACT / 2, top - POLY_ENCLOSURE - CONTACT, tap + CONTACT / 2, top - POLY_ENCLOSURE))
        rects.append(("npc", tap - CONTACT / 2 - 0.1, top - POLY_ENCLOSURE - CONTACT - 0.1, tap + CONTACT / 2 + 0.1, top - POLY_ENCLOSURE + 0.1))
    rects = [(layer, snap(a), snap(b), snap(c), snap(d)) for layer, a, b, c, d in rects]
    return rects, taps


# device rows
SOURCE_DRAIN = 0.29       # one contact and its gate spacing on either side
COLUMN_PITCH = 0.5        # vertical met2 stubs
SLOT_GAP = 0.5
VT_GAP = 0.8              # between lvt and standard devices
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
STRAP = 0.32
SOURCE_STRAP = 0.35       # strap centres beyond the diffusion
DRAIN_STRAP = -0.35
GATE_STRAP = -0.95
DEVICE_BELOW = 1.14       # gate pad side
DEVICE_ABOVE = 0.51       # source strap side


def contact_centres(start, stop, margin=0.06):
    count = max(1, int((stop - start - 2 * margin + CONTACT_PITCH - CONTACT) / CONTACT_PITCH))
    span = count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT)
    first = (start + stop) / 2 - span / 2 + CONTACT / 2
    return [snap(first + index * CONTACT_PITCH) for index in range(count)]


def square(layer, x, y, half):
    return (layer, x - half, y - half, x + half, y + half)


def transistor(width, length, fingers, reach):
    """one multi-finger device with its diffusion on [0, wf]: source strap above, drain strap and gate pad below"""
    finger = width / fingers
    diffusion = fingers * length + (fingers + 1) * SOURCE_DRAIN
    columns = [SOURCE_DRAIN / 2 + index * (length + SOURCE_DRAIN) for index in range(fingers + 1)]
    rows = contact_centres(0, finger)
    source_y = finger + SOURCE_STRAP
    shapes = [("diff", 0, 0, diffusion, finger)]

    # source and drain columns
    for index, x in enumerate(columns):
        shapes += [square("licon", x, y, CONTACT / 2) for y in rows]
        if index % 2 == 0:
            shapes.append(("li", x - 0.085, rows[0] - 0.165, x + 0.085, source_y + 0.085))
            shapes.append(square("mcon", x, source_y, 0.085))
        else:
            shapes.append(("li", x - 0.085, DRAIN_STRAP - 0.085, x + 0.085, rows[-1] + 0.165))
            shapes.append(square("mcon", x, DRAIN_STRAP, 0.085))

    # gates and their strap
    for index in range(fingers):
        left = SOURCE_DRAIN + index * (length + SOURCE_DRAIN)
        shapes.append(("poly", left, GATE_STRAP + 0.165, left + length, finger + 0.13))
    shapes.append(("poly", 0.01, GATE_STRAP - 0.165, diffusion - 0.01, GATE_STRAP + 0.165))
    shapes += [square("licon", x, GATE_STRAP, CONTACT / 2) for x in columns]
    shapes.append(("npc", columns[0] - 0.185, GATE_STRAP - 0.185, columns[-1] + 0.185, GATE_STRAP + 0.185))
    shapes.append(("li", columns[0] - 0.165, GATE_STRAP - 0.085, columns[-1] + 0.165, GATE_STRAP + 0.085))
    shapes += [square("mcon", x, GATE_STRAP, 0.085) for x in columns]

    # each strap only as far as its own stub, which may belong to the device on the left
    for key, y in (("s", source_y), ("d", DRAIN_STRAP), ("g", GATE_STRAP)):
        left = min(0, reach.get(key, 0) - 0.32)
        shapes.append(("met1", left, y - STRAP / 2, max(diffusion, reach.get(key, 0)), y + STRAP / 2))
    return shapes, diffusion, finger, {"s": source_y, "d": DRAIN_STRAP, "g": GATE_STRAP}


STACK_MIDDLE = 0.6           # uncontacted diffusion between the two gates of a series stack


def stack(width, length, reach):
    """two series devices on one diffusion, the node between them never leaving it; the source
    strap is above, the drain strap and the two gate pads below"""
    middle = STACK_MIDDLE
    diffusion = 2 * SOURCE_DRAIN + 2 * length + middle
    rows = contact_centres(0, width)
    source_x, drain_x = SOURCE_DRAIN / 2, diffusion - SOURCE_DRAIN / 2
    source_y = width + SOURCE_STRAP
    shapes = [("diff", 0, 0, diffusion, width)]
    for x in (source_x, drain_x):
        shapes += [square("licon", x, y, CONTACT / 2) for y in rows]
    shapes.append(("li", source_x - 0.085, rows[0] - 0.165, source_x + 0.085, source_y + 0.085))
    shapes.append(square("mcon", source_x, source_y, 0.085))
    shapes.append(("li", drain_x - 0.085, DRAIN_STRAP - 0.085, drain_x + 0.085, rows[-1] + 0.165))
    shapes.append(square("mcon", drain_x, DRAIN_STRAP, 0.085))
    straps = {"s": source_y, "d": DRAIN_STRAP}
    for key, left in (("g1", SOURCE_DRAIN), ("g2", SOURCE_DRAIN + length + middle)):
        centre = left + length / 2
        shapes.append(("poly", left, GATE_STRAP + 0.165, left + length, width + 0.13))
        shapes.append(("poly", centre - 0.135, GATE_STRAP - 0.165, centre + 0.135, GATE_STRAP + 0.165))
        shapes.append(square("licon", centre, GATE_STRAP, CONTACT / 2))
        shapes.append(square("npc", centre, GATE_STRAP, 0.185))
        shapes.append(("li", centre - 0.085, GATE_STRAP - 0.165, centre + 0.085, GATE_STRAP + 0.165))
        shapes.append(square("mcon", centre, GATE_STRAP, 0.085))
        pad = reach.get(key, centre)
        shapes.append(("met1", min(centre - 0.16, pad - 0.32), GATE_STRAP - STRAP / 2, max(centre + 0.16, pad), GATE_STRAP + STRAP / 2))
        straps[key] = GATE_STRAP
    for key, y in (("s", source_y), ("d", DRAIN_STRAP)):
        shapes.append(("met1", 0, y - STRAP / 2, max(diffusion, reach.get(key, 0)), y + STRAP / 2))
    return shapes, diffusion, width, straps


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.columns = []
        self.reserved = []

    def add(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def free_column(self, start):
        x = snap(start)
        while any(abs(x - used) < COLUMN_PITCH - 1e-6 for used in self.columns + self.reserved):
            x = snap(x + 0.05)
        self.columns.append(x)
        return x

    def via(self, x, y):
        self.add("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def stub(self, x, y_from, y_to, via_to=True):
        """met2 from a strap to a track, narrow between its via pads"""
        low, high = min(y_from, y_to), max(y_from, y_to)
        self.add("met2", x - 0.07, low, x + 0.07, high)
        for y in (y_from, y_to) if via_to else (y_from,):
            self.add("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            self.via(x, y)

    def label(self, text, x, y, layer="met1"):
        self.labels.append((text, snap(x), snap(y), layer))


def place_row(drawing, devices, x, row_y, flip, rail_y, share=False):
    """devices left to right; returns their terminals as (net, column x, strap y) and the row's end.
    With share, a terminal on the same net and strap as one of the device to its left reaches
    that device's stub rather than taking a column of its own."""
    terminals = []
    previous_vt = None
    previous = {}
    kind = "n" if flip else "p"
    rail_net = "vss" if flip else "vdd"
    for name, size, lvt, drain, gate, source in devices:
        if previous_vt is not None:
            x += VT_GAP if lvt != previous_vt else SLOT_GAP
        previous_vt = lvt
        x = snap(x)
        width, length, fingers = size
        stacked = isinstance(gate, tuple)
        if stacked:
            diffusion = 2 * SOURCE_DRAIN + 2 * length + STACK_MIDDLE
            gates = ((gate[0], "g1"), (gate[1], "g2"))
        else:
            diffusion = fingers * length + (fingers + 1) * SOURCE_DRAIN
            gates = ((gate, "g"),)
        wanted = [(net, key) for net, key in ((source, "s"),) + gates + ((drain, "d"),)
                  if not (key == "s" and net == rail_net)]
        columns, borrowed = [], []
        start = x + 0.2
        for net, key in wanted:
            if share and not stacked and (net, key) in previous:
                borrowed.append((net, key, previous[(net, key)]))
                continue
            column = drawing.free_column(start)
            columns.append((net, key, column))
            start = column + 2 * COLUMN_PITCH
        slot = max(diffusion, max((c[2] for c in columns), default=x) - x + 0.2)
        reach = {key: column - x + 0.16 for net, key, column in columns + borrowed}
        previous = {} if stacked else {(net, key): column for net, key, column in columns + borrowed}
        if stacked:
            shapes, diffusion, finger, straps = stack(width, length, reach)
        else:
            shapes, diffusion, finger, straps = transistor(width, length, fingers, reach)

        def flip_y(y):
            return row_y - y if flip else row_y + y

        for layer, x1, y1, x2, y2 in shapes:
            drawing.add(layer, x + x1, flip_y(y1), x + x2, flip_y(y2))
        drawing.add("nsdm" if flip else "psdm", x - 0.125, flip_y(-0.125), x + diffusion + 0.125, flip_y(finger + 0.125))
        if lvt:
            drawing.add("lvtn", x - 0.18, flip_y(-0.18), x + diffusion + 0.18, flip_y(finger + 0.18))
        if source == rail_net:
            drawing.add("met1", x, flip_y(straps["s"]), x + 0.4, rail_y)
        for net, key, column in columns:
            terminals.append((net, column, flip_y(straps[key])))
        x += slot
    return terminals, x


def tie_row(drawing, kind, x1, x2, y):
    """tap stripe under a met1 rail centred on y"""
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.add("tap", x1, y - 0.25, x2, y + 0.25)
    drawing.add(implant, x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
    drawing.add("li", x1 + 0.04, y - 0.165, x2 - 0.04, y + 0.165)
    x = x1 + 0.3
    while x < x2 - 0.3:
        drawing.add(*square("licon", x, y, CONTACT / 2))
        drawing.add(*square("mcon", x, y, 0.085))
        x += 0.5
    drawing.add("met1", x1, y - 0.5, x2, y + 0.5)


SWAP = [("pre_p", "pre_n"), ("inp", "inn"), ("refp", "refn"), ("tail_a", "tail_b"), ("tail_a_c", "tail_b_c"),
        ("drain_n", "drain_p"), ("dec_p", "dec_n"), ("nor_r_m", "nor_s_m"), ("qi", "qbi"), ("q", "qb")]
SWAPPED = {**dict(SWAP), **{second: first for first, second in SWAP}}


def comparator():
    """one comparator: a block of bias and odd devices at its left end, then the left halves of the
    rows from the outside in; the right halves are their mirror images with every pair swapped. The
    latch and SR latch sit at the centre, their nmos in a row of their own above the main channel,
    so that their nodes only reach down into a short local channel"""
    half = (PAIR[0] / 2, PAIR[1], PAIR[2] // 2)
    dummy = (PAIR[0] / PAIR[2], PAIR[1], 1)
    pair = {"a1": ("pre_n", "inp", "tail_a"), "a2": ("pre_p", "refp", "tail_a"),
            "b1": ("pre_n", "refn", "tail_b"), "b2": ("pre_p", "inn", "tail_b")}
    latch_tail = (LATCH_TAIL[0] / 2, LATCH_TAIL[1], LATCH_TAIL[2] // 2)
    short = (SHORT[0] / 2, SHORT[1], SHORT[2] // 2)
    end_upper = [
        ("ref_src", REFERENCE_P, False, "ref_c", "vbp", "vdd"),
        ("ref_cas", REFERENCE_P, False, "vbn", "vbpc", "ref_c"),
    ]
    end_lower = [
        ("ref_diode", REFERENCE_N, False, "vbn", "vbn", "vss"),
    ]
    upper = [
        ("tail_a_src", TAIL, False, "tail_a_c", "vbp", "vdd"),
        ("tail_a_cas", TAIL, False, "tail_a", "vbpc", "tail_a_c"),
        ("pair_dummy", dummy, True, "vdd", "vdd", "vdd"),
    ]

    # common centroid a1 b2 a2 b1 | a2 b1 a1 b2: each pair's two devices share a centre
    for name in ("a1", "b2", "a2", "b1"):
        upper.append((name, half, True) + pair[name])
    upper.append(("pair_dummy", dummy, True, "vdd", "vdd", "vdd"))
    latch_upper = [
        ("latch_in_p", LATCH_INPUT, True, "drain_n", "pre_p", "latch_tail"),
        ("latch_tail", latch_tail, False, "latch_tail", "plb", "vdd"),
        ("buf_q_p", SR_P, False, "q", "qbi", "vdd"),
        ("nor_r_p", SR_P, False, "qi", ("dec_n", "qbi"), "vdd"),
        ("latch_cross_pn", LATCH_CROSS_P, False, "dec_n", "dec_p", "drain_n"),
    ]
    lower = [("sink", SINK, False, "pre_" + side, "vbn", "vss") for side in "pnp"]
    lower += [
        ("load_p", LOAD, True, "pre_p", "pre_p", "vss"),
        ("cross_p", CROSS, True, "pre_p", "pre_n", "vss"),
        ("short", short, True, "pre_p", "pr", "pre_n"),
    ]
    latch_lower = [
        ("reset_dn", LATCH_RESET, False, "drain_n", "plb", "vss"),
        ("buf_q_n", SR_N, False, "q", "qbi", "vss"),
        ("nor_r_n2", SR_N, False, "qi", "qbi", "vss"),
        ("nor_r_n1", SR_N, False, "qi", "dec_n", "vss"),
        ("reset_on", LATCH_RESET, False, "dec_n", "plb", "vss"),
        ("latch_cross_nn", LATCH_CROSS_N, False, "dec_n", "dec_p", "vss"),
    ]
    return end_upper, end_lower, upper, lower, latch_upper, latch_lower


def localise(rows, index, swap=False):
    shared = {"inp", "inn", "pr", "pl", "plb", "vbp", "vbpc", "vdd", "vss"}
    rename = {"refp": f"tap{index}", "refn": f"refn{index}", "q": f"q{index}", "qb": f"qb{index}"}

    def local(net):
        if swap:
            net = SWAPPED.get(net, net)
        if net in shared:
            return net
        return rename.get(net, f"{net}.{index}")

    def gates(g):
        return tuple(local(net) for net in g) if isinstance(g, tuple) else local(g)

    return [(name, size, lvt, local(d), gates(g), local(s)) for name, size, lvt, d, g, s in rows]


# channel tracks from the bottom up, "" a free slot; the two nets of a pair change places at every
# comparator's centre, so that with the mirrored halves each sees what the other sees
TRACKS = ["vss", "pr", "vbn", "", ("pre_p", "", "", "pre_n"), "", "pl", ("tail_a_c", "tail_b_c"), "ref_c",
          ("tail_a", "tail_b"), "vbp", ("tap1", "refn1"), "vbpc", ("tap2", "refn2"), "tap0", ("tap3", "refn3"),
          ("tap4", "refn4"), ("inp", "", "inn"), "vdd"]
LATCH_TRACKS = [("dec_p", "", "dec_n"), ("qbi", "", "qi"), "plb", "q", "drain_n"]
# nets that never leave their own half share one track with their mirror image
HALF_TRACK = {"drain_p": "drain_n", "qb": "q"}
PORTS = ["inp", "inn", "tap0", "tap1", "tap2", "tap3", "tap4", "refn1", "refn2", "refn3", "refn4",
         "pr", "pl", "plb", "q1", "q2", "q3", "q4", "qb1", "qb2", "qb3", "qb4", "vbp", "vbpc", "vdd", "vss"]
DUMMY_SEGMENT = 2.19
END_DUMMY_P = (4, 0.5, 1)
END_DUMMY_N = (4, 2, 1)


def track_name(net):
    if "." in net:
        net = net.split(".")[0]
    elif net[:1] == "q" and net.lstrip("qb").isdigit():
        net = "q"
    return HALF_TRACK.get(net, net)


def track_plan(order, base, singles, pairs, offsets):
    """fills the y of every single track, the (unswapped, swapped) y of every pair net and each pair's
    hop offset; returns the band's top"""
    y = base
    for entry in order:
        if isinstance(entry, str):
            if entry:
                singles[entry] = y
        else:
            lower = y
            y += TRACK_PITCH * (len(entry) - 1)
            pairs[entry[0]] = (lower, y)
            pairs[entry[-1]] = (y, lower)
            offsets[entry[0]] = offsets[entry[-1]] = 0.6 if len(offsets) % 4 == 0 else 1.2
        y += TRACK_PITCH
    return y


def swap_local(net):
    """the net that a mirrored device takes in place of this one"""
    base, dot, index = net.partition(".")
    if dot:
        return SWAPPED.get(base, base) + dot + index
    for first, second in (("tap", "refn"), ("refn", "tap"), ("qb", "q"), ("q", "qb")):
        if net.startswith(first) and net[len(first):].isdigit():
            return second + net[len(first):]
    return SWAPPED.get(net, net)


def ladder(drawing, x, strip_bottom):
    """hf_ladder's segments t14 to t18, with heads at tap0 and tap4 and a dummy segment beyond each head"""
    dummy_length = DUMMY_SEGMENT + 2 * (0.33 + 0.2)
    strip_x = x + dummy_length + 0.6
    rects, taps = strip_geometry(ladder_lengths()[14:18], origin=(strip_x, strip_bottom))
    for rect in rects:
        drawing.add(*rect)
    strip_top = strip_bottom + STRIP_WIDTH
    strip_end = max(r[3] for r in rects if r[0] == "poly")
    terminals = []

    # heads
    heads = sorted((r for r in rects if r[0] == "li"), key=lambda r: r[1])
    for net, (layer, x1, y1, x2, y2), outward in (("tap0", heads[0], -1), ("tap4", heads[1], 1)):
        mx = x1 + 0.2
        while mx <= x2 - 0.2:
            my = y1 + 0.2
            while my <= y2 - 0.2:
                drawing.add(*square("mcon", mx, my, 0.085))
                my += 0.45
            mx += 0.45

        # dummy segment, both ends on the head's net
        if outward < 0:
            dx1, dx2 = x, x + dummy_length
        else:
            dx1, dx2 = strip_end + 0.6, strip_end + 0.6 + dummy_length
        drawing.add("poly", dx1, strip_bottom, dx2, strip_top)
        drawing.add("polyres", dx1 + 0.53, strip_bottom, dx2 - 0.53, strip_top)
        for cx in (dx1 + 0.165, dx2 - 0.165):
            margin = (STRIP_WIDTH - (contacts_across() * CONTACT_PITCH - (CONTACT_PITCH - CONTACT))) / 2
            for index in range(contacts_across()):
                cy = strip_bottom + margin + CONTACT / 2 + index * CONTACT_PITCH
                drawing.add(*square("licon", cx, cy, CONTACT / 2))
            drawing.add("npc", cx - 0.185, strip_bottom + margin - 0.1, cx + 0.185, strip_top - margin + 0.1)
            drawing.add("li", cx - 0.085, strip_bottom + margin - 0.08, cx + 0.085, strip_top - margin + 0.08)
            my = y1 + 0.2
            while my <= y2 - 0.2:
                drawing.add(*square("mcon", cx, my, 0.085))
                my += 0.45
        drawing.add("met1", min(x1, dx1), y1, max(x2, dx2), y2)
        column = drawing.free_column((x1 + x2) / 2 - 0.25)
        terminals.append((net, column, strip_top - 0.6))

    # tabs
    for index, tap in enumerate(taps, start=1):
        top = strip_top + TAB_REACH
        contact = top - POLY_ENCLOSURE - CONTACT / 2
        drawing.add("li", tap - 0.165, contact - 0.165, tap + 0.165, contact + 0.6)
        drawing.add(*square("mcon", tap, contact + 0.4, 0.085))
        drawing.add("met1", tap - 0.16, contact + 0.25, tap + 0.16, contact + 1.0)
        drawing.columns.append(tap)
        terminals.append((f"tap{index}", tap, contact + 0.84))
    return terminals, max(strip_end + 0.6 + dummy_length, x)


def hop(drawing, centre, upper, lower, offset):
    """the net on the upper track left of a centre reaches the lower one through met3"""
    for x, y in ((centre - offset, upper), (centre + offset, lower)):
        drawing.via(x, y)
    drawing.add("met2", centre - offset - 0.185, upper - 0.185, centre - offset + 0.185, upper + 0.585)
    drawing.add("met2", centre + offset - 0.185, lower - 0.185, centre + offset + 0.185, upper + 0.585)
    for x in (centre - offset, centre + offset):
        drawing.add("via2", x - 0.1, upper + 0.3, x + 0.1, upper + 0.5)
    drawing.add("met3", centre - offset - 0.165, upper + 0.235, centre + offset + 0.165, upper + 0.565)


def build():
    drawing = Drawing()
    end_upper, end_lower, upper, lower, latch_upper, latch_lower = comparator()
    finger_max_p = max(size[0] / size[2] for _, size, *rest in end_upper + upper + latch_upper)
    finger_max_n = max(size[0] / size[2] for _, size, *rest in end_lower + lower)
    finger_max_latch = max(size[0] / size[2] for _, size, *rest in latch_lower)

    # heights from the main channel's lower edge: nmos row, main channel, local ties,
    # latch nmos row, latch channel, pmos row
    singles, pairs, offsets = {}, {}, {}
    channel_top = track_plan(TRACKS, 0.5, singles, pairs, offsets)
    lower_row = -(DEVICE_BELOW + 0.4)
    strip_bottom = -1.6 - STRIP_WIDTH
    vss_y = min(lower_row - finger_max_n - DEVICE_ABOVE, strip_bottom) - 1.0
    local_vss_y = channel_top + 0.5
    latch_row = local_vss_y + 1.0 + DEVICE_ABOVE + finger_max_latch
    latch_top = track_plan(LATCH_TRACKS, latch_row + DEVICE_BELOW + 0.4, singles, pairs, offsets)
    upper_row = latch_top + DEVICE_BELOW + 0.4 - TRACK_PITCH
    vdd_y = upper_row + finger_max_p + DEVICE_ABOVE + 1.0

    # the latch tail joins its two halves in met2 over the latch pmos, clear of the channel
    finger_max_latch_p = max(size[0] / size[2] for _, size, *rest in latch_upper)
    singles["latch_tail"] = upper_row + finger_max_latch_p + SOURCE_STRAP + 0.75

    def row_pair(upper_devices, lower_devices, x, latch_upper=(), latch_lower=()):
        found_upper, upper_end = place_row(drawing, upper_devices, x, upper_row, False, vdd_y)
        found_lower, lower_end = place_row(drawing, lower_devices, x, lower_row, True, vss_y)
        found = found_upper + found_lower
        if latch_upper:
            latch_start = upper_end + VT_GAP
            found_upper, upper_end = place_row(drawing, latch_upper, latch_start, upper_row, False, vdd_y, True)

            # the latch nmos row ends where the pmos row does, so that both rows' decision
            # devices sit next to the centre
            shapes, columns = len(drawing.shapes), list(drawing.columns)
            found_lower, latch_end = place_row(drawing, latch_lower, latch_start, latch_row, True, local_vss_y, True)
            if latch_end < upper_end:
                del drawing.shapes[shapes:]
                drawing.columns = columns
                found_lower, latch_end = place_row(drawing, latch_lower, latch_start + upper_end - latch_end,
                                                   latch_row, True, local_vss_y, True)
            found += found_upper + found_lower
            upper_end = max(upper_end, latch_end)
        return found, max(upper_end, lower_end)

    # ladder, row-end dummies, and each comparator as its end block and two mirrored halves
    terminals, x = ladder(drawing, 0.5, strip_bottom)
    row_dummies = ([("dummy", END_DUMMY_P, False, "vdd", "vdd", "vdd")],
                   [("dummy", END_DUMMY_N, False, "vss", "vss", "vss")])
    found, x = row_pair(*row_dummies, x + 1.5)
    terminals += found
    centres = []
    for index in range(1, 5):
        found, x = row_pair(localise(end_upper, index), localise(end_lower, index), x + 1.0)
        terminals += found
        start = snap(x + 1.0)
        first_shape, first_column = len(drawing.shapes), len(drawing.columns)
        found, x = row_pair(localise(upper, index), localise(lower, index), start,
                            localise(latch_upper, index), localise(latch_lower, index))
        centre = snap(x + 1.5)
        centres.append(centre)
        drawing.reserved += [centre + offset for offset in (-1.2, -0.6, 0, 0.6, 1.2)]
        for layer, x1, y1, x2, y2 in list(drawing.shapes[first_shape:]):
            drawing.add(layer, 2 * centre - x2, y1, 2 * centre - x1, y2)
        drawing.columns += [snap(2 * centre - column) for column in drawing.columns[first_column:]]
        for net, column, y in found:
            terminals += [(net, column, y), (swap_local(net), snap(2 * centre - column), y)]
        x = 2 * centre - start
    found, x = row_pair(*row_dummies, x + 1.0)
    terminals += found
    x += 0.5

    def track_y(net, x):
        name = track_name(net)
        if name in pairs:
            return pairs[name][sum(1 for c in centres if c < x) % 2]
        return singles[name]

    # supply links at the right end
    vdd_link = drawing.free_column(x)
    vss_link = drawing.free_column(x)
    local_vss_link = drawing.free_column(x)
    terminals += [("vdd", vdd_link, vdd_y), ("vss", vss_link, vss_y), ("vss", local_vss_link, local_vss_y)]
    right = max(vdd_link, vss_link, local_vss_link) + 0.8

    # stubs
    spans = {}
    for net, column, y in terminals:
        drawing.stub(column, y, track_y(net, column), track_name(net) != "latch_tail")
        spans.setdefault(net, []).append(column)
    spans.setdefault("pl", [1.0])

    # tracks, cut where a pair changes places; both nets of a pair span the same length,
    # symmetric about their comparator's centre, except in the latch channel, where the mirror
    # image already gives the two nets equal tracks and a shorter partner is crossed by fewer stubs
    latch_pairs = {name for entry in LATCH_TRACKS if isinstance(entry, tuple) for name in entry}
    for net, columns in spans.items():
        name = track_name(net)
        balanced = name in pairs and name not in latch_pairs
        both = columns + spans.get(swap_local(net), []) if balanced else columns
        left, right_end = min(both) - 0.2, max(both) + 0.2
        if balanced and "." in net:
            centre = centres[int(net.split(".")[-1]) - 1]
            left, right_end = min(left, 2 * centre - right_end), max(right_end, 2 * centre - left)
        # every net that is not one comparator's own crosses the whole slice, so that each
        # comparator's two halves see the same tracks
        if "." not in net and name != "q":
            left, right_end = 0.0, right
        overhead = name == "latch_tail"
        pieces = [left]
        for centre in centres:
            if left < centre < right_end and not overhead:
                before, after = track_y(net, centre - 0.01), track_y(net, centre + 0.01)
                if before > after:
                    offset = offsets[name]
                    pieces += [centre - offset + 0.16, centre + offset - 0.16]
                    hop(drawing, centre, before, after, offset)
                else:
                    pieces += [centre + 0.16, centre - 0.16]
                    drawing.stub(centre, before, after)
        pieces.append(right_end)
        for start, stop in zip(pieces[0::2], pieces[1::2]):
            y = track_y(net, (start + stop) / 2)
            drawing.add("met2" if overhead else "met1", start, y - TRACK_WIDTH / 2, stop, y + TRACK_WIDTH / 2)
        if net in PORTS and net not in ("vdd", "vss"):
            drawing.label(net.upper(), left + 0.1, track_y(net, left + 0.1))

    # rails, ties and the well
    tie_row(drawing, "n", 0.0, right, vdd_y)
    tie_row(drawing, "p", 0.0, right, vss_y)
    tie_row(drawing, "p", 0.0, right, local_vss_y)
    drawing.label("VDD", 0.5, vdd_y)
    drawing.label("VSS", 0.5, vss_y)
    drawing.add("nwell", -0.2, upper_row - 0.6, right + 0.2, vdd_y + 0.6)
    return drawing


def write(drawing, path):
    import gdstk

    library = gdstk.Library("hf_slice4", unit=1e-6, precision=5e-9)
    cell = library.new_cell("hf_slice4")
    by_layer = {}
    for layer, x1, y1, x2, y2 in drawing.shapes:
        by_layer.setdefault(layer, []).append(gdstk.rectangle((x1, y1), (x2, y2)))
    for layer, shapes in by_layer.items():
        number, datatype = LAYER[layer]
        merged = gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype)

        # close implant and marker gaps under their spacing rule
        if layer in ("nsdm", "psdm", "lvtn", "npc", "nwell"):
            merged = gdstk.offset(merged, 0.2, join="miter", layer=number, datatype=datatype)
            merged = gdstk.offset(merged, -0.2, join="miter", layer=number, datatype=datatype)
        cell.add(*merged)
    for text, x, y, layer in drawing.labels:
        number, datatype = LABEL[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
        cell.add(gdstk.rectangle((x - 0.05, y - 0.05), (x + 0.05, y + 0.05), layer=number, datatype=16))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return cell


if __name__ == "__main__":
    cell = write(build(), sys.argv[1] if len(sys.argv) > 1 else "build/layout/hf_slice4.gds")
    (x1, y1), (x2, y2) = cell.bounding_box()
    print(f"hf_slice4 {x2 - x1:.2f} x {y2 - y1:.2f} um")
