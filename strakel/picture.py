from pathlib import Path

from strakel import template
from strakel.errors import StrakelError

PIXELS_PER_UM = 60
HIDDEN = ("Substrate", "EdgeSeal", "NoRCX", "Recog", "prBoundary", "DigiBnd", "TEXT")


def layer_properties(kit):
    path = template.kit_root(kit) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise StrakelError(f"{path} does not exist")
    return path


def render(gds, cell, output, kit=template.KIT):
    import klayout.db as db
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise StrakelError(f"{gds} does not exist; run strakel build {cell}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise StrakelError(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.load_layer_props(str(layer_properties(kit)))
    for properties in view.each_layer():
        if properties.name.split(".")[0] in HIDDEN:
            properties.visible = False
    view.max_hier()
    box = layout.cell(cell).dbbox()
    margin = 0.3
    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin))
    width = round((box.width() + 2 * margin) * PIXELS_PER_UM)
    height = round((box.height() + 2 * margin) * PIXELS_PER_UM)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), width, height)
    if not output.is_file() or output.stat().st_size == 0:
        raise StrakelError(f"KLayout wrote no picture {output}")
    return output
