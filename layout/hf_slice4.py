import math
import re
import sys
from pathlib import Path

import gdstk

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
