# Layout picture

import os

import pya

# run as: klayout -zz -r layout/snapshot.py [-rd gds=...] [-rd png=...] [-rd width=...] [-rd box=x0,y0,x1,y1]
GDS = globals().get("gds", "build/layout/frontend.gds")
PNG = globals().get("png", "doc/frontend_layout.png")
WIDTH = int(globals().get("width", "900"))
BOX = globals().get("box", "")

# show the drawn layers only, and hide the markers that PCells leave
HIDDEN = {(51, 0), (52, 0), (63, 0), (128, 0), (40, 0), (111, 0), (28, 0)}


def main():
    if not os.path.exists(GDS):
        raise SystemExit(f"snapshot: {GDS} is missing; run make layout first")
    print(f"snapshot: reading {GDS}")
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        print(f"snapshot: {properties} is missing, using KLayout's colours")
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) not in HIDDEN and node.source_datatype in (0, 25)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    extent = pya.DBox(*map(float, BOX.split(","))) if BOX else view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = max(1, int(WIDTH * extent.height() / extent.width()))
    view.resize(WIDTH, height)
    view.zoom_box(extent)
    os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
    view.save_image(PNG, WIDTH, height)
    print(f"snapshot: wrote {PNG}, {WIDTH} x {height}, {os.path.getsize(PNG) // 1024} kB")


main()
