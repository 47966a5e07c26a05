"""Three of the kit's rules read as its rule table states them: python3 layout/rules.py GDS ...

M1.e and Mn.e (Metal2 to Metal5): the space beside a line wider than the rule's width, over a
parallel run longer than the rule's run. LU.b: every part of N+Activ in the p-well within
the rule's distance of a substrate tie. The kit's KLayout deck (run_drc.py, main rules) holds
these more loosely, and passed layouts that break them: its M1.e and Mn.e check each metal
against its own wide part with a shielded separation, where the wide shape's own edge hides a
line beside it (on an earlier bias drawing, 0 pairs shielded and 10 unshielded, KLayout's
Python API), and its LU.b flags an N+Activ shape only when no part of it is near a tie. The
values come from the kit's technology file. Prints every violation and exits 1 if there is one.
"""

import json
import os
import sys

import klayout.db as db

TECH = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def kit_rules(path=None):
    """The rule values (um) from the kit's technology file under $PDK_ROOT."""
    path = path or os.path.join(os.environ.get("PDK_ROOT", ""), TECH)
    if not os.path.isfile(path):
        raise SystemExit(f"rules: the kit's technology file is missing: {path}")
    with open(path) as f:
        tech = json.load(f)
    values = {}
    for section in tech.values():
        if isinstance(section, dict):
            values.update(section)
    need = ("M1_e", "M1_e_w", "M1_e_cr", "Mn_e", "Mn_e_w", "Mn_e_cr", "LU_b")
    missing = [k for k in need if k not in values]
    if missing:
        raise SystemExit(f"rules: {path} has no {', '.join(missing)}")
    return {k: float(values[k]) for k in need}


def region(layout, cell, layer):
    """The merged shapes of one layer over the whole hierarchy under cell."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def centre(box, dbu):
    return (round((box.left + box.right) / 2 * dbu, 3), round((box.bottom + box.top) / 2 * dbu, 3))


def wide_space(metal, space, width, run, dbu):
    """Centres of the edge pairs closer than space over more than run, one edge on a part
    wider than width (the metal opened by half the width); every value in um."""
    s, w, r = (round(v / dbu) for v in (space, width, run))
    wide = metal.sized(-(w // 2)).sized(w // 2).edges()
    pairs = metal.space_check(s, False, db.Metrics.Euclidian, None, r + 1, None)
    hits = []
    for pair in pairs.each():
        if any((db.Edges([e]) & wide).length() > 0 for e in (pair.first, pair.second)):
            hits.append(centre(pair.bbox(), dbu))
    return hits


def nactiv_and_ties(layout, cell):
    """N+Activ in the p-well and the substrate ties (p+ Activ in the p-well)."""
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL)
    return (activ - psd) & pwell, (activ & psd) & pwell


def far_from_ties(layout, cell, reach):
    """Centres of the parts of N+Activ in the p-well further than reach (um) from every tie."""
    nact, ties = nactiv_and_ties(layout, cell)
    far = nact - ties.sized(round(reach / layout.dbu))
    return [centre(p.bbox(), layout.dbu) for p in far.each()]


def tie_reach(layout, cell, step=0.1):
    """The largest distance (um, to step) from N+Activ in the p-well to its nearest tie."""
    nact, ties = nactiv_and_ties(layout, cell)
    if nact.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")
    lo, hi = 0, round(1000 / layout.dbu)
    if not (nact - ties.sized(hi)).is_empty():
        return float("inf")
    while hi - lo > round(step / layout.dbu):
        mid = (lo + hi) // 2
        if (nact - ties.sized(mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return round(hi * layout.dbu, 1)


def check(gds, rules=None):
    """{rule: [(x, y), ...]} of one layout's top cell, and its largest tie distance (um)."""
    rules = rules or kit_rules()
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules: {gds} has {len(tops)} top cells, not one")
    top = tops[0]
    found = {}
    for name, layer in METALS.items():
        key = "M1" if name == "M1" else "Mn"
        metal = region(layout, top, layer)
        found[f"{name}.e"] = wide_space(metal, rules[f"{key}_e"], rules[f"{key}_e_w"],
                                        rules[f"{key}_e_cr"], layout.dbu)
    found["LU.b"] = far_from_ties(layout, top, rules["LU_b"])
    return found, tie_reach(layout, top)


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 layout/rules.py GDS [GDS ...]")
    rules = kit_rules()
    status = 0
    for gds in argv[1:]:
        if not os.path.isfile(gds):
            raise SystemExit(f"rules: no layout {gds}")
        found, reach = check(gds, rules)
        count = sum(len(v) for v in found.values())
        print(f"{gds}: {count} violations of M1.e, M2.e..M5.e, LU.b; "
              f"N+Activ at most {reach} um from a tie")
        for rule, places in found.items():
            for x, y in places:
                print(f"  {rule} at ({x}, {y})")
        status |= count > 0
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
