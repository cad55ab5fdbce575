"""Draw a layout GDS as a PNG with the kit's KLayout layer colours: plot_layout.py GDS PNG [WIDTH_PX]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top; implants, markers and cut layers are left out to keep the picture readable
SHOWN = [
    (64, 20),  # nwell
    (65, 20),  # diff
    (66, 20),  # poly
    (67, 20),  # li
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (89, 44),  # capm
    (71, 20),  # met4
]


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: plot_layout.py GDS PNG [WIDTH_PX]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 900
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no GDS at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"plot_layout: {gds} holds no cell")

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    wanted = {f"{layer}/{datatype}" for layer, datatype in SHOWN}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        source = node.source.split("@")[0]
        node.visible = source in wanted
        it.next()

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot_layout: {png} {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
