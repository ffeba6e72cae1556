# ----------------------------------------------------------------------------
# test_layout_figures.py: coupling and die figures
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import layout_figures  # noqa: E402

CASES = Path(__file__).parent / "cases" / "layout"


def test_coupling_sums_both_orders_and_units():
    found = layout_figures.coupling(CASES / "column.spice", "RBL", ("WBL", "WBLB"))
    assert found["WBL"] == pytest.approx(4.0025)
    assert found["WBLB"] == pytest.approx(0.1)


def test_garbled_capacitor_fails():
    with pytest.raises(layout_figures.LayoutError):
        layout_figures.coupling(CASES / "garbled.spice", "RBL", ("WBL",))


def test_no_capacitor_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(layout_figures.LayoutError):
        layout_figures.coupling(empty, "RBL", ("WBL",))


def test_die_width_and_height_not_swapped():
    assert layout_figures.die(CASES / "die.def") == (60.705, 40.0)


def test_die_missing_fails(tmp_path):
    bad = tmp_path / "bad.def"
    bad.write_text("UNITS DISTANCE MICRONS 1000 ;\n")
    with pytest.raises(layout_figures.LayoutError):
        layout_figures.die(bad)
