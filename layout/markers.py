"""Adds the resistor markers that Magic leaves out of the kit's GDS: python3 layout/markers.py IN OUT."""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GATPOLY = (5, 0)
RHI_C = 0.18  # nSD around an rhigh's poly, contact heads included (rule Rhi.c)


def rhigh_nsd(layout, cell):
    """nSD over an rhigh's poly with the rule's enclosure, gaps between bars closed."""
    poly = db.Region()
    for layer in (GATPOLY, POLYRES):
        poly += db.Region(cell.shapes(layout.layer(*layer)))
    grow, close = int(RHI_C / layout.dbu), int(0.3 / layout.dbu)
    return poly.sized(grow).sized(close).sized(-close).merged()


def add_markers(layout):
    """EXTBlock over every rppd and rhigh body, nSD over every rhigh body; returns the count."""
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "rhigh")):
            continue
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            raise SystemExit(f"markers: resistor cell {cell.name} has no PolyRes shape")
        cell.shapes(extblock).insert(body)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(rhigh_nsd(layout, cell))
        count += 1
    return count


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 layout/markers.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    n = add_markers(layout)
    layout.write(argv[2])
    # a block with no resistor (the output buffer) has nothing to mark
    print(f"markers: {n} resistor cells marked")


if __name__ == "__main__":
    main(sys.argv)
