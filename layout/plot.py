# ============================================================================
# plot.py    PNG pictures of the drawn blocks for doc/
# ============================================================================
# Run as: klayout -zz -r layout/plot.py -rd cells="duras_preamp duras_core"
# from the project root, after `make layout`.

import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 800

for cell in cells.split():  # noqa: F821, set by klayout's -rd
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(f"build/layout/{cell}.gds", True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(f"doc/layout_{cell}.png", WIDTH, min(height, 1200))
    print(f"doc/layout_{cell}.png: {box.width():.1f} x {box.height():.1f} um")
