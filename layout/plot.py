# Pictures of the drawn blocks
import klayout.db as db
import klayout.lay as lay

BLOCKS = ["bakline_core", "bakline_bank", "bakline_tail"]
if "gds" in globals():
    pictures = [(globals()["gds"], globals().get("out", "doc/layout.png"))]
else:
    pictures = [(f"build/gds/{block}.gds", f"doc/{block}.png") for block in BLOCKS]

# Show the layers that carry the design
SHOWN = {
    (1, 0): 0x30a030, (5, 0): 0xd03030, (31, 0): 0x9090c0, (8, 0): 0x3060e0,
    (10, 0): 0xc0a000, (30, 0): 0x20b0b0, (50, 0): 0xb040b0, (67, 0): 0x808080,
    (36, 0): 0xe08030, (126, 0): 0x606060, (128, 0): 0xff4080,
}


def draw(source, output):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.max_hier()

    # Draw each shown layer as a hatched outline
    for number, datatype in SHOWN:
        layer = lay.LayerProperties()
        layer.source = f"{number}/{datatype}@1"
        layer.fill_color = layer.frame_color = SHOWN[(number, datatype)]
        layer.dither_pattern = 5
        layer.width = 1
        view.insert_layer(view.end_layers(), layer)
    view.zoom_fit()

    print(f"writing {output}")
    view.save_image_with_options(output, 900, 800, 0, 0, 0, db.DBox(), True)


for source, output in pictures:
    draw(source, output)
