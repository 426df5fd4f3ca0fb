# =============================================================================
# plot_layout.py  A PNG of a drawn cell, with the kit's layer colours
# =============================================================================
"""Draw one cell of a GDS, or several drawn blocks in their shared frame, into a PNG.

    $PYTHON_EXE scripts/plot_layout.py build/layout/column.gds column doc/column_layout.png
    $PYTHON_EXE scripts/plot_layout.py build/layout/array.gds array doc/array_layout.png \
        build/layout/row_decoder.gds row_decoder

A tall, narrow picture is turned a quarter left (the column's top, the array,
comes out on the left) so that it fills a wide image. The layer colours are
the kit's (sg13g2.lyp).
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1800
HEIGHT = 120
SQUARE = 700


def main():
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        sys.exit("usage: plot_layout.py GDS CELL PNG [GDS CELL ...]")
    png = sys.argv[3]
    blocks = [(sys.argv[1], sys.argv[2])] + list(zip(sys.argv[4::2], sys.argv[5::2]))
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    lyp = os.path.join(pdk, "libs.tech", "klayout", "tech", "sg13g2.lyp")

    # a copy of every block in a new top cell, each in its own frame
    layout = db.Layout()
    shown = layout.create_cell("plot")
    copies = []
    for gds, top in blocks:
        source = db.Layout()
        source.read(gds)
        cell = source.cell(top)
        if cell is None:
            sys.exit(f"no cell {top} in {gds}")
        layout.dbu = source.dbu
        copy = layout.create_cell(top)
        copy.copy_tree(cell)
        copies.append(copy)
    box = db.Box()
    for copy in copies:
        box += copy.bbox()
    turn = db.Trans(db.Trans.R90) if box.height() > 4 * box.width() else db.Trans()
    for copy in copies:
        shown.insert(db.CellInstArray(copy.cell_index(), turn))
    width, height = (WIDTH, HEIGHT) if turn != db.Trans() else (SQUARE, SQUARE)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = shown
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}, {os.path.getsize(png)} bytes, cell view {index}")


if __name__ == "__main__":
    main()
