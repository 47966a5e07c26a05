"""layout/markers.py: EXTBlock over every resistor body, a resistor cell with no body refused."""

import importlib.util
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

spec = importlib.util.spec_from_file_location("markers", Path(__file__).parent.parent / "layout" / "markers.py")
markers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(markers)


def layout_with(cells):
    """A layout whose top holds one child per (name, has_body); a body is a PolyRes box."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for name, body in cells:
        c = ly.create_cell(name)
        c.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 500, 500))
        if body:
            c.shapes(ly.layer(*markers.POLYRES)).insert(db.Box(0, 0, 500, 20000))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans()))
    return ly


def test_every_rppd_body_gets_extblock():
    ly = layout_with([("rppd_a", True), ("rppd_b", True), ("nmos_c", False)])
    assert markers.add_markers(ly) == 2
    for name in ("rppd_a", "rppd_b"):
        assert not ly.cell(name).shapes(ly.layer(*markers.EXTBLOCK)).is_empty()


def test_a_layout_with_no_resistor_passes(tmp_path):
    ly = layout_with([("sg13_hv_nmos_x", False)])
    ly.write(str(tmp_path / "in.gds"))
    markers.main(["markers", str(tmp_path / "in.gds"), str(tmp_path / "out.gds")])
    assert (tmp_path / "out.gds").exists()


def test_a_resistor_cell_with_no_polyres_fails(tmp_path):
    ly = layout_with([("rppd_a", True), ("rhigh_b", False)])
    ly.write(str(tmp_path / "in.gds"))
    with pytest.raises(SystemExit):
        markers.main(["markers", str(tmp_path / "in.gds"), str(tmp_path / "out.gds")])
    assert not (tmp_path / "out.gds").exists()
