# ----------------------------------------------------------------------------
# doc/plot_layout.py: the drawn leaves and the analog part joined
# ----------------------------------------------------------------------------
"""make layout_png: reads build/layout/*.gds with KLayout's Python module ($PYTHON_EXE); writes
doc/nosh_core_layout.png, doc/nosh_ladder_layout.png, doc/nosh_cco_layout.png and doc/nosh_analog_layout.png
(the analog part joined)."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# picture: its cells side by side, and its size in pixels
PICTURES = {"nosh_core_layout": (("nosh_thermo", "nosh_mirror", "nosh_divider"), (1400, 420)),
            "nosh_ladder_layout": (("nosh_ladder",), (1400, 330)),
            "nosh_cco_layout": (("nosh_cco",), (1000, 760)),
            "nosh_analog_layout": (("nosh_analog",), (1400, 460))}
GAP_UM = 8.0
# (GDS layer, datatype): colour, IHP SG13G2 layer names
LAYERS = {(31, 0): 0x30a030,   # NWell
          (1, 0): 0x2060ff,    # Activ
          (5, 0): 0xff2020,    # GatPoly
          (8, 0): 0x7070ff,    # Metal1
          (10, 0): 0xd040d0,   # Metal2
          (30, 0): 0x20b0b0,   # Metal3
          (50, 0): 0xe0a000,   # Metal4
          (128, 0): 0xff9020,  # PolyRes (rppd bodies)
          (36, 0): 0x909090,   # MIM
          (126, 0): 0xa08000}  # TopMetal1


def picture(stem: str, cells: tuple, size: tuple) -> int:
    top_layout = db.Layout()
    top_layout.dbu = 0.001
    top = top_layout.create_cell(stem)
    x = 0.0
    for name in cells:
        gds = ROOT / "build" / "layout" / f"{name}.gds"
        if not gds.is_file():
            print(f"{gds} is missing (make layout)", file=sys.stderr)
            return 1
        src = db.Layout()
        src.read(str(gds))
        cell = top_layout.create_cell(name)
        cell.copy_tree(src.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        text = db.DText(name, x, -4.0)
        text.size = 2.0
        top.shapes(top_layout.layer(63, 0)).insert(text)
        x += box.width() + GAP_UM
    out = ROOT / "build" / "layout" / f"{stem}.gds"
    top_layout.write(str(out))
    view = lay.LayoutView()
    view.load_layout(str(out), True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        key = (lp.source_layer, lp.source_datatype)
        lp.visible = key in LAYERS or key == (63, 0)
        if key in LAYERS:
            lp.fill_color = lp.frame_color = LAYERS[key]
            lp.dither_pattern = 12 if key in ((31, 0), (36, 0)) else 2
        view.set_layer_properties(it, lp)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "1")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.zoom_fit()
    png = ROOT / "doc" / f"{stem}.png"
    view.save_image(str(png), *size)
    print(f"{png}")
    return 0


def main() -> int:
    for stem, (cells, size) in PICTURES.items():
        if picture(stem, cells, size):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
