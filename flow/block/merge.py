# ------------------------------------------------------------------------------
# merge.py  Routed DEF and cell layouts into the block GDS
# ------------------------------------------------------------------------------

import argparse
import re
import sys

import klayout.db as db

parser = argparse.ArgumentParser()
parser.add_argument("--def", dest="routed", required=True)
parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first")
parser.add_argument("--gds", nargs="+", required=True)
parser.add_argument("--map", required=True)
parser.add_argument("--top", required=True)
parser.add_argument("--out", required=True)
args = parser.parse_args()

# Routed block
options = db.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = args.map
config.lef_files = args.lef
config.read_lef_with_def = False
config.paths_relative_to_cwd = True
config.dbu = 0.001

layout = db.Layout()
layout.read(args.routed, options)
top = layout.cell(args.top)
if top is None:
    sys.exit(f"{args.routed}: no cell {args.top}")

# Cell layouts in place of the abstracts
masters = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
masters = {name for name in masters if not name.startswith("VIA")}
for name in masters:
    layout.cell(name).clear()
for path in args.gds:
    layout.read(path)

empty = sorted(name for name in masters if layout.cell(name).is_empty())
if empty:
    sys.exit("no layout for " + ", ".join(empty))

# Port labels
# The map file writes each DEF pin's name on its metal's text layer (datatype 25),
# and every port, supply included, must have one in the top cell.
with open(args.routed) as file:
    text = file.read()
pins = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.S | re.M)
if pins is None:
    sys.exit(f"{args.routed}: no PINS section")
ports = set(re.findall(r"^\s*- (\S+) \+ NET", pins.group(1), re.M))

labels = set()
for index in layout.layer_indexes():
    if layout.get_info(index).datatype != 25:
        continue
    for shape in top.shapes(index).each(db.Shapes.STexts):
        labels.add(shape.text_string)

missing = sorted(ports - labels)
if missing:
    sys.exit("no label in the top cell for " + ", ".join(missing))

# Only the block and the cells it places
block = db.Layout()
block.dbu = layout.dbu
block.create_cell(args.top).copy_tree(top)
block.write(args.out)
print(f"{args.out}: {len(masters)} cells, {len(ports)} ports labelled")
