# A picture of one drawn block for the datasheet: build/gds/CELL.gds drawn
# with the layer colours of the kit's sg13g2.lyp into doc/img/CELL.png.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cell=CELL -r layout/png.py   (make png)
# Only the drawn layers that make the array readable are shown (wells,
# diffusion, poly, the resistor body, Metal1-5, the MIM); marker and text
# layers are hidden.
import os
import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
name = globals().get("cell")
if not name:
    raise SystemExit("layout/png.py: name the block with -rd cell=NAME")
gds = os.path.join(root, "build", "gds", name + ".gds")
png = os.path.join(root, "doc", "img", name + ".png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(31, 0), (1, 0), (14, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (6, 0), (19, 0), (29, 0),
         (50, 0), (67, 0), (36, 0), (49, 0), (66, 0)}
LONGEST = 700  # pixels along the block's longer side

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
scale = LONGEST / max(box.width(), box.height())
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
print("wrote", png, os.path.getsize(png), "bytes")
