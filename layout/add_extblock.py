# ----------------------------------------------------------------------------
# layout/add_extblock.py: EXTBlock (111/0) over the rppd resistors of drawn leaves
# ----------------------------------------------------------------------------
"""Magic writes an rppd without EXTBlock, which the kit's rules require over the resistor's poly, body and heads,
with 0.18 um of enclosure (Rppd.d). Run by `make layout` on each drawn leaf's GDS (KLayout's Python module,
$PYTHON_EXE): the EXTBlock drawn is the resistor poly (PolyRes 128/0 and the GatPoly heads that touch it) grown by
0.18 um, which is also where Magic draws the resistor's pSD. A GDS with no PolyRes is left as it is."""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(path: str) -> int:
    """Adds EXTBlock to each cell of the GDS at path that holds resistor poly in itself or in its device cells
    (cells with no children), where Magic, which reads small device cells into their parent, looks for it; returns
    the number of polygons added. In a leaf's GDS that is the leaf; in the joined cell's, the ladder within it."""
    layout = db.Layout()
    layout.read(path)
    added = 0
    for cell in layout.each_cell():
        shapes = {}
        for lay in (POLYRES, GATPOLY):
            li = layout.layer(*lay)
            r = db.Region(cell.shapes(li))
            for inst in cell.each_inst():
                child = inst.cell
                if child.child_cells() == 0:
                    r += db.Region(child.begin_shapes_rec(li)).transformed(inst.cplx_trans)
            shapes[lay] = r
        res = shapes[POLYRES]
        if res.is_empty():
            continue
        heads = shapes[GATPOLY].interacting(res.sized(1))    # heads abut the body; 1 dbu of growth makes them overlap
        block = (res + heads).merged().sized(round(ENCLOSURE_UM / layout.dbu))
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
        added += block.count()
    if added:
        layout.write(path)
    return added


def main(paths: list[str]) -> int:
    for path in paths:
        n = add_extblock(path)
        if n:
            print(f"{path}: EXTBlock over {n} resistor(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
