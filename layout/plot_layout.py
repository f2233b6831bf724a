# Draws doc/dco_core_layout.png, a generated file committed with this script, from the core's GDS.
# Run by make core-png: klayout -zz -r layout/plot_layout.py -rd gds=... -rd png=...
import pya

# layer, colour; lower layers first
LAYERS = [
    ((31, 0), 0x7f7f00),   # NWell
    ((1, 0), 0x00a000),    # Activ
    ((5, 0), 0xc00000),    # GatPoly
    ((128, 0), 0xff40a0),  # PolyRes
    ((8, 0), 0x4060ff),    # Metal1
    ((10, 0), 0xa0a0a0),   # Metal2
    ((30, 0), 0x00c0c0),   # Metal3
    ((50, 0), 0xc080ff),   # Metal4
    ((67, 0), 0xff9000),   # Metal5
    ((36, 0), 0xffffff),   # MIM
    ((126, 0), 0xc06020),  # TopMetal1
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = {36: 1, 126: 9}.get(layer, 0)
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
