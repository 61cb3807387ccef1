import sys

import klayout.db as db
import klayout.lay as lay


def render(gds_path, properties_path, png_path, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    view.load_layout(gds_path, True)
    view.load_layer_props(properties_path)
    view.max_hier()

    layout = view.cellview(0).layout()
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        raise RuntimeError(f"{gds_path} holds no drawn top cell")
    box = layout.top_cell().dbbox()
    view.zoom_box(box.enlarged(0.03 * box.width(), 0.03 * box.height()))

    view.save_image(png_path, width, height)


# COMMAND LINE
if len(sys.argv) != 4:
    sys.exit("usage: render_layout.py GDS LYP PNG")
try:
    render(sys.argv[1], sys.argv[2], sys.argv[3], 640, 400)
except Exception as error:
    sys.exit(f"render_layout.py: {error}")
