# ============================================================================
# test_substrate_ties.py    Every NMOS part near a substrate tie
# ============================================================================
# The kit's LU.b limits the space from any portion of N+Activ in PWell to a
# pSD-PWell tie to 20 um. Its deck flags only N+Activ shapes that touch no
# widened tie at all, so a long device row with one end near a tap passes
# there. This test takes each portion.

import math
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["duras_preamp", "duras_latch", "duras_srlatch", "duras_detector", "duras_core"]
REACH_UM = 20.0

# layer       (layer, datatype)
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def far_parts(layout, cell, reach_um=REACH_UM):
    """Portions of N+Activ in PWell beyond reach_um of every pSD-PWell tie,
    as boxes in um."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    ties = (activ & psd) & pwell
    nmos = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell

    # A 64-gon inscribed in the 20 um circle keeps the reach on the safe side.
    radius = reach_um / layout.dbu
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                        round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    reach = ties.minkowski_sum(db.Polygon(corners)).merged()
    return [part.bbox().to_dtype(layout.dbu) for part in (nmos - reach).each()]


def synthetic(distance_um):
    """One tie and one NMOS diffusion whose top lies distance_um above the
    tie's top edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ties")

    def draw(layer, left, bottom, right, top):
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    draw(ACTIV, -2.0, 0.0, 2.0, 0.36)
    draw(PSD, -2.03, -0.03, 2.03, 0.39)
    draw(ACTIV, -1.0, 5.0, 1.0, 0.36 + distance_um)
    return layout, cell


def test_a_row_reaching_past_the_limit_is_flagged():
    layout, cell = synthetic(20.35)
    parts = far_parts(layout, cell)
    assert len(parts) == 1
    assert parts[0].top == pytest.approx(20.71, abs=1e-3)
    assert parts[0].bottom == pytest.approx(20.36, abs=0.03)


def test_a_row_within_the_limit_passes():
    layout, cell = synthetic(19.9)
    assert far_parts(layout, cell) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block(block):
    path = ROOT / "build" / "layout" / f"{block}.gds"
    assert path.exists(), f"{path} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(block)
    assert cell is not None, f"{path} has no cell {block}"
    assert far_parts(layout, cell) == [], f"{block}: N+Activ beyond {REACH_UM} um of a substrate tie"
