# Layout picture

import os

import pya

# metals, vias, MIM and pin labels; the rest hides the plates
SHOWN = {(30, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (133, 0), (134, 0),
         (30, 25), (50, 25), (67, 25), (134, 25)}

# devices and the lower metals too, for the OTA and the switches
DEVICES = SHOWN | {(1, 0), (5, 0), (8, 0), (10, 0), (31, 0)}

# cell, layers, width and height in pixels, and labels; the whole core's labels would bury it
PICTURES = [("core", DEVICES, 1400, 980, False), ("core_caps", SHOWN, 900, 640, True), ("core_ota", DEVICES, 1500, 300, True)]


def picture(gds, png, shown, width, height, labels=True):
    if not os.path.exists(gds):
        raise RuntimeError(f"layout_png: {gds} is missing, run make layout first")

    # Load the layout with the kit's colours
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2", False)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        print(f"layout_png: {properties} not found, default colours")
        view.add_missing_layers()

    # Hide all but the metals, vias and MIM
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.set_config("default-text-size", "4")
    view.set_config("text-color", "#000000")
    view.max_hier()
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(8.0, 4.0))

    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}, {os.path.getsize(png)} bytes")


def main():
    # Take one picture's paths from klayout -rd gds=PATH -rd png=PATH, or draw them all
    if globals().get("gds"):
        picture(gds, globals().get("png") or gds.replace(".gds", ".png"), DEVICES, 900, 640)
        return
    for name, shown, width, height, labels in PICTURES:
        picture(f"build/layout/{name}.gds", f"doc/{name}.png", shown, width, height, labels)


main()
