import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHEET_OHM = 48.2
LICON_OHM = 152.0
SPAN = 0.5


def load_layout():
    spec = importlib.util.spec_from_file_location("hf_slice4_layout", ROOT / "layout" / "hf_slice4.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load_layout()


def schematic_squares():
    return layout.ladder_lengths(ROOT / "circuits" / "hf_ladder.spice")


def drawn_taps(rects):
    """tap resistances from the reference-low metal, and the whole string's, from the drawn shapes"""
    polys = [r[1:] for r in rects if r[0] == "poly"]
    strip = max(polys, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    x1, y1, x2, y2 = strip
    width = y2 - y1
    tabs = sorted((a + c) / 2 for a, b, c, d in polys if b == y2 and (a, b, c, d) != strip)

    # head contacts lumped into rows, each row tied to the metal
    rows = {}
    for layer, a, b, c, d in rects:
        if layer == "licon" and b >= y1 and d <= y2:
            rows.setdefault(round((a + c) / 2, 4), []).append((a, b, c, d))
    middle = (x1 + x2) / 2
    low = sorted(x for x in rows if x < middle)
    high = sorted((x for x in rows if x > middle), reverse=True)

    def head(centres):
        total = LICON_OHM / len(rows[centres[0]])
        for outer, inner in zip(centres, centres[1:]):
            between = SHEET_OHM * abs(inner - outer) / width
            total = 1 / (len(rows[inner]) / LICON_OHM + 1 / (between + total))
        return total, centres[-1]

    low_ohm, low_inner = head(low)
    high_ohm, high_inner = head(high)
    to_taps = [low_ohm + SHEET_OHM * (tab - low_inner) / width for tab in tabs]
    total = low_ohm + SHEET_OHM * (high_inner - low_inner) / width + high_ohm
    return to_taps, total, (low_ohm, high_ohm), width, tabs


def tap_errors_lsb():
    squares = schematic_squares()
    rects, _ = layout.strip_geometry(squares)
    to_taps, total, _, _, _ = drawn_taps(rects)
    held_lsb = SPAN * squares[1] / sum(squares)
    errors = []
    running = 0.0
    for index, ohm in enumerate(to_taps):
        running += squares[index]
        errors.append((SPAN * ohm / total - SPAN * running / sum(squares)) / held_lsb)
    return errors


def test_every_tap_drawn():
    squares = schematic_squares()
    rects, _ = layout.strip_geometry(squares)
    to_taps, *_ = drawn_taps(rects)
    assert len(squares) == 32
    assert len(to_taps) == 31


def test_drawn_taps_match_schematic():
    errors = tap_errors_lsb()
    assert max(abs(e) for e in errors) < 0.02


def test_string_resistance():
    squares = schematic_squares()
    rects, _ = layout.strip_geometry(squares)
    _, total, _, _, _ = drawn_taps(rects)
    assert SHEET_OHM * sum(squares) <= 400
    assert total <= 400
    assert total == pytest.approx(SHEET_OHM * sum(squares), rel=2e-3)


def test_segment_area():
    squares = schematic_squares()
    rects, _ = layout.strip_geometry(squares)
    _, _, _, width, tabs = drawn_taps(rects)
    pitches = [b - a for a, b in zip(tabs, tabs[1:])]
    assert min(pitches) * width >= 20


def test_tabs_carry_no_current():
    squares = schematic_squares()
    rects, _ = layout.strip_geometry(squares)
    strip = max((r[1:] for r in rects if r[0] == "poly"), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    tab_contacts = [r for r in rects if r[0] == "licon" and r[2] > strip[3]]
    assert len(tab_contacts) == 31
    bodies = [r for r in rects if r[0] == "polyres"]
    assert all(b[2] >= strip[1] and b[4] <= strip[3] for b in bodies)
