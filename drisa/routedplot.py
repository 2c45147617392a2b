# klayout exits 0 on sys.exit, so every failure raises
import pya

# the routing layers, each its own colour; the cells and their outlines hide the wires
SHOWN = {"M2": 0x4a7bd0, "M3": 0xd0463c, "M4": 0x3fa34d, "M5": 0xe8a33d, "M6": 0xa05cc8, "M7": 0x3cc3c8}
PIXELS = 700

for name in ("gds", "lyp", "out"):
    if name not in globals():
        raise RuntimeError(f"routedplot: give -rd {name}=...")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
shown = 0
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    # the platform's names read "19 / 0 M1 drawing"
    words = props.name.split()
    if props.has_children():
        keep = True
    else:
        keep = len(words) == 5 and words[3] in SHOWN and words[4] == "drawing"
        shown += keep
        if keep:
            props.fill_color = props.frame_color = SHOWN[words[3]]
            props.dither_pattern = 0
    props.visible = keep
    view.set_layer_properties(layer, props)
    layer.next()
if shown == 0:
    raise RuntimeError(f"routedplot: no routing layer of {sorted(SHOWN)} in {lyp}")
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, PIXELS, PIXELS)
print(f"routedplot: wrote {out} with {shown} layers shown")
