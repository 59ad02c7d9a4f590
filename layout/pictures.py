# Writes doc/img/CELL.png from build/gds/CELL.gds for each cell named, with the kit's layer colours.
# Run: $PYTHON_EXE layout/pictures.py cavsel_bitcell cavsel_colslice  (make pictures)
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# Layers that say nothing at this scale (implants, well markers, text) are hidden so that the
# devices and wires stay readable.
HIDE = {(93, 44), (94, 20), (95, 20), (81, 4), (81, 23), (235, 4), (83, 44), (64, 16), (64, 59),
        (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (67, 16), (68, 16), (69, 16), (70, 16), (71, 16)}


def picture(cell: str, width_px: int) -> str:
    gds = f"build/gds/{cell}.gds"
    if not os.path.isfile(gds):
        raise SystemExit(f"pictures: {gds} is missing (make layout)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if (node.source_layer, node.source_datatype) in HIDE:
            node.visible = False
        it.next()
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height_px = max(100, int(width_px * bbox.height() / max(bbox.width(), 1e-9)))
    out = f"doc/img/{cell}.png"
    view.save_image(out, width_px, height_px)
    return out


def main() -> None:
    os.makedirs("doc/img", exist_ok=True)
    for cell in sys.argv[1:]:
        out = picture(cell, 600 if cell == "cavsel_bitcell" else 300)
        size = os.path.getsize(out)
        print(f"{out}: {size // 1024} kB")
        if size > 200 * 1024:
            raise SystemExit(f"pictures: {out} is over 200 kB")


if __name__ == "__main__":
    main()
