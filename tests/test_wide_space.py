# ------------------------------------------------------------------ test_wide_space.py
# Space beside wide metal lines in the drawn blocks
#
# The kit's KLayout deck, which signoff runs for DRC, checks M1.f and M2.f to
# M5.f as the space from a metal layer to that layer's parts wider than 10 um.
# It reports a wide line beside a narrow one, but not two wide lines, so this
# check stands in for those rules: where at least one of two facing lines is
# wider than 10 um and they run side by side for more than 10 um, they keep
# 0.6 um apart.

from functools import cache
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
WIDE = 10.0      # um, a line wider than this is wide
RUN = 10.0       # um, parallel run beyond which the rule applies
SPACE = 0.6      # um, least space beside a wide line (M1.f, Mn.f)


def too_close(region, dbu):
    """Facing edges closer than SPACE over a run of more than RUN, one of them on a wide line."""
    region = region.merged()
    half = round(WIDE / 2 / dbu)
    wide_edges = region.sized(-half).sized(half).edges()
    pairs = region.space_check(round(SPACE / dbu), False, db.Metrics.Euclidian, None,
                               round(RUN / dbu) + 1, None)
    return [pair for pair in pairs.each()
            if not (db.Edges(pair.first) & wide_edges).is_empty()
            or not (db.Edges(pair.second) & wide_edges).is_empty()]


def boxes(*corners):
    region = db.Region()
    for box in corners:
        region.insert(db.Box(*[round(v / 0.001) for v in box]))
    return region


def test_two_wide_lines_too_close_are_found():
    assert len(too_close(boxes((0, 0, 20, 20), (20.3, 0, 40.3, 20)), 0.001)) == 1


def test_wide_beside_narrow_too_close_is_found():
    assert len(too_close(boxes((0, 0, 20, 20), (20.3, 0, 21.3, 20)), 0.001)) == 1


def test_lines_apart_or_short_run_or_narrow_pass():
    assert too_close(boxes((0, 0, 20, 20), (20.6, 0, 40.6, 20)), 0.001) == []
    assert too_close(boxes((0, 0, 20, 20), (20.3, 0, 40.3, 9.5)), 0.001) == []
    assert too_close(boxes((0, 0, 9.5, 20), (9.8, 0, 19.3, 20)), 0.001) == []


@cache
def drawn(cell):
    """The built layout of a drawn block, read once for all its metals."""
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built (make layout)"
    layout = db.Layout()
    layout.read(str(gds))
    return gds, layout


@pytest.mark.parametrize("cell", ["cp", "pfd"])
@pytest.mark.parametrize("metal", METALS)
def test_drawn_block(cell, metal):
    gds, layout = drawn(cell)
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*METALS[metal])))
    assert not region.is_empty() or metal != "Metal1", f"no {metal} in {gds}"
    found = too_close(region, layout.dbu)
    assert not found, f"{metal} closer than {SPACE} um beside a wide line in {cell} at " + \
        ", ".join(str(pair.bbox().center() * layout.dbu) for pair in found)
