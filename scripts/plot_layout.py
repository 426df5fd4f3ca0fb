# =============================================================================
# plot_layout.py  A PNG of a drawn cell, with the kit's layer colours
# =============================================================================
"""Draw one cell of a GDS into a PNG.

    $PYTHON_EXE scripts/plot_layout.py build/layout/column.gds column doc/column_layout.png

The cell is turned a quarter left (the column's top, the array, comes out on
the left) so that a tall, narrow cell fills a wide image. The layer colours
are the kit's (sg13g2.lyp).
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1800
HEIGHT = 120


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    gds, top, png = sys.argv[1:]
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    lyp = os.path.join(pdk, "libs.tech", "klayout", "tech", "sg13g2.lyp")

    source = db.Layout()
    source.read(gds)
    cell = source.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {gds}")

    # a copy of the cell, placed turned by 90 degrees in a new top cell
    layout = db.Layout()
    layout.dbu = source.dbu
    copy = layout.create_cell(top)
    copy.copy_tree(cell)
    shown = layout.create_cell("plot")
    shown.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Trans.R90)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = shown
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}, {os.path.getsize(png)} bytes, cell view {index}")


if __name__ == "__main__":
    main()
