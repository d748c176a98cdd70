# ============================================================================
# extblock.py    Adds EXTBlock over the rppd cells of a GDS
# ============================================================================

import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), which the kit's rules need over
# every poly resistor. It is drawn in each resistor cell as the resistor's
# heads (GatPoly) and body (PolyRes) grown by 0.18 um (Rppd.b), so a layout
# that places the cell more than once gets it everywhere.
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path, prefix):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith(prefix):
            resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
            grown = resistor.sized(round(MARGIN_UM / layout.dbu))
            cell.shapes(extblock).insert(grown.merged())
            count += 1
    if count == 0:
        sys.exit(f"extblock: no cell named {prefix}* in {path}")
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py GDS CELL_PREFIX")
    add_extblock(sys.argv[1], sys.argv[2])
