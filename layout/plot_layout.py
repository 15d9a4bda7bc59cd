# ============================================================================
# plot_layout.py    PNG of the comparator layout from its GDS
# ============================================================================
# klayout -zz -r layout/plot_layout.py -rd gds=build/gds/kpc_comp.gds -rd png=doc/kpc_comp_layout.png
import pya

# GDS layer: fill colour, stipple (0 solid, 5 and 9 hatched)
colours = {
    (1, 0):   (0x00cc66, 9),   # Activ
    (5, 0):   (0xd00000, 9),   # GatPoly
    (31, 0):  (0x9999ff, 5),   # NWell
    (44, 0):  (0xcc99cc, 5),   # ThickGateOx
    (8, 0):   (0x3366ff, 5),   # Metal1
    (10, 0):  (0xff9933, 5),   # Metal2
    (30, 0):  (0x33cccc, 5),   # Metal3
    (50, 0):  (0x996633, 5),   # Metal4
    (67, 0):  (0x666666, 9),   # Metal5
    (36, 0):  (0xffcc00, 9),   # MIM
    (126, 0): (0x339933, 5),   # TopMetal1
}

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

view = pya.LayoutView()
index = view.create_layout(True)
view.active_cellview().layout().assign(layout)
view.active_cellview().cell_name = top.name
view.clear_layers()
for (number, datatype), (colour, stipple) in colours.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 600, 800, 0, 0, 0, pya.DBox(), False)
