# Layout picture

import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="+")
parser.add_argument("--layers", required=True)
parser.add_argument("--out", required=True)
parser.add_argument("--gap", type=float, default=5.0)
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

# place every cell side by side in one top cell
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("layout_plot")
x = 0.0
for path in args.gds:
    source = db.Layout()
    source.read(path)
    cell = source.top_cell()
    print(f"plot: {cell.name} from {path}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
    copy = combined.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    shift = db.DCplxTrans(1, 0, False, x - box.left, -box.bottom)
    top.insert(db.DCellInstArray(copy.cell_index(), shift))
    x += box.width() + args.gap
work = args.out + ".gds"
combined.write(work)

# render it with the kit's layer colours
view = lay.LayoutView()
view.load_layout(work, True)
view.load_layer_props(args.layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = combined.top_cell().dbbox()
height = max(200, int(args.width * box.height() / box.width()))
view.save_image(args.out, args.width, height)
os.remove(work)
print(f"plot: wrote {args.out}, {args.width} x {height} pixels")
