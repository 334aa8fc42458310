"""Plot of the drawn DCO cells."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["dco_core", "dco_coarse", "dco_fine"]
GAP_UM = 20


def main(gds_dir, png_path):
    # Stack the cells as in the floorplan, the core above the arrays
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dco_cells")
    y = 0
    for name in CELLS:
        path = os.path.join(gds_dir, name + ".gds")
        print(f"plot_layout: reading {path}")
        part = db.Layout()
        part.read(path)
        source = part.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.bbox()
        top.insert(db.CellInstArray(target.cell_index(),
                                    db.Trans(db.Point(-box.center().x, y - box.top))))
        y -= box.height() + int(GAP_UM / layout.dbu)

    # Render with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("dco_cells").cell_index(), index)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 1200, 1000)
    print(f"plot_layout: wrote {png_path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
