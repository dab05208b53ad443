# Picture of the drawn block for the documents.
# klayout -zz -rd gds=GDS -rd png=PNG -r layout/plot_layout.py
import pya

# Wells, diffusion, poly, metals and MIM; cuts and implants would only add noise at this scale.
colours = [
    ((31, 0), 0xd8d8a0), ((1, 0), 0x30a030), ((5, 0), 0xd03030), ((8, 0), 0x3050d0),
    ((10, 0), 0xa040c0), ((30, 0), 0x20a0a0), ((50, 0), 0xc08020), ((67, 0), 0x808080),
    ((36, 0), 0xe0c040), ((126, 0), 0x606060), ((134, 0), 0xb0b0b0),
]

view = pya.LayoutView()
index = view.load_layout(gds, False)
for (number, datatype), colour in colours:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if number in (67, 126, 134) else 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(png, 800, 800, 0, 0, 0, pya.DBox(), False)
