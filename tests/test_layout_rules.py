"""layout/rules.py: M1.e, Mn.e and LU.b as the kit's rule table states them, on small drawn
cases and on every drawn block's built GDS (make layout)."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

KIT = rules.kit_rules()
# the drawn blocks: every configuration in signoff/ but the chip's and the locked limits
DRAWN = sorted(p.stem for p in (ROOT / "signoff").glob("*.toml")
               if not p.name.endswith(".limits.toml") and p.stem != "pga")


def um(v):
    return round(v * 1000)


def layout_of(shapes):
    """A one-cell layout from {(layer, datatype): [(x1, y1, x2, y2) in um, ...]}."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for layer, boxes in shapes.items():
        for x1, y1, x2, y2 in boxes:
            top.shapes(ly.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    return ly, top


def metal_e(layer, gap, pad_w=3.8, pad_h=1.09):
    """Violations of the metal's .e rule: a 26 um plate and a pad gap um above it."""
    ly, top = layout_of({layer: [(0, -26, 26, 0), (5, gap, 5 + pad_w, gap + pad_h)]})
    key = "M1" if layer == rules.METALS["M1"] else "Mn"
    return rules.wide_space(rules.region(ly, top, layer), KIT[f"{key}_e"], KIT[f"{key}_e_w"],
                            KIT[f"{key}_e_cr"], ly.dbu)


def test_a_pad_at_the_plain_space_beside_a_wide_plate_breaks_mn_e():
    assert metal_e(rules.METALS["M5"], 0.21) == [(6.9, 0.105)]


def test_a_pad_at_the_wide_space_passes_mn_e():
    assert metal_e(rules.METALS["M5"], 0.25) == []


def test_m1_e_holds_only_over_a_run_longer_than_the_rule():
    assert len(metal_e(rules.METALS["M1"], 0.2)) == 1
    assert metal_e(rules.METALS["M1"], 0.2, pad_w=0.9) == []


def test_two_lines_no_wider_than_the_rule_keep_the_plain_space():
    ly, top = layout_of({rules.METALS["M2"]: [(0, 0, 10, 0.39), (0, 0.6, 10, 0.99)]})
    assert rules.wide_space(rules.region(ly, top, rules.METALS["M2"]), KIT["Mn_e"],
                            KIT["Mn_e_w"], KIT["Mn_e_cr"], ly.dbu) == []


def test_the_middle_of_a_long_device_far_from_its_end_ties_breaks_lu_b():
    # 50 um of N+Activ with a tie at each end: the middle is 25 um from both
    ly, top = layout_of({rules.ACTIV: [(0, 0, 50, 5), (-2, 0, -1, 5), (51, 0, 52, 5)],
                         rules.PSD: [(-2.1, -0.1, -0.9, 5.1), (50.9, -0.1, 52.1, 5.1)]})
    far = rules.far_from_ties(ly, top, KIT["LU_b"])
    assert len(far) == 1 and far[0][0] == pytest.approx(25.0, abs=0.1)
    assert rules.tie_reach(ly, top) == pytest.approx(26.0, abs=0.2)


def test_a_tie_in_the_middle_clears_lu_b():
    ly, top = layout_of({rules.ACTIV: [(0, 0, 24, 5), (26, 0, 50, 5), (24.5, 0, 25.5, 5),
                                       (-2, 0, -1, 5), (51, 0, 52, 5)],
                         rules.PSD: [(24.4, -0.1, 25.6, 5.1), (-2.1, -0.1, -0.9, 5.1),
                                     (50.9, -0.1, 52.1, 5.1)]})
    assert rules.far_from_ties(ly, top, KIT["LU_b"]) == []


def test_n_activ_in_an_nwell_is_no_concern_of_lu_b():
    ly, top = layout_of({rules.ACTIV: [(0, 0, 50, 5)], rules.NWELL: [(-1, -1, 51, 6)]})
    assert rules.far_from_ties(ly, top, KIT["LU_b"]) == []


@pytest.mark.parametrize("block", DRAWN)
def test_every_drawn_block_keeps_the_three_rules(block):
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: make layout builds it, and this check cannot run without it")
    found, reach = rules.check(str(gds), KIT)
    assert {k: v for k, v in found.items() if v} == {}
    assert reach <= KIT["LU_b"]
