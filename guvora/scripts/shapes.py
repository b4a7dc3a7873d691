"""KLayout script: the flat shape count of a layout's top cell, and the extent of its EdgeSeal boundary.

klayout -b -r shapes.py -rd input=sealed.gds
"""

import sys

import klayout.db as db

EDGESEAL_BOUNDARY = (39, 4)

layout = db.Layout()
try:
    layout.read(input)
except RuntimeError as error:
    print(f"shapes: cannot read {input}: {error}", file=sys.stderr)
    sys.exit(2)
tops = layout.top_cells()
if len(tops) != 1:
    print(f"shapes: {input} has {len(tops)} top cells, not one", file=sys.stderr)
    sys.exit(2)
top = tops[0]

total = 0
for index in layout.layer_indexes():
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        total += 1
        iterator.next()

edge = layout.find_layer(*EDGESEAL_BOUNDARY)
if edge is not None:
    box = top.dbbox_per_layer(edge)
    if not box.empty():
        print(f"edgeseal {box.left:g} {box.bottom:g} {box.right:g} {box.top:g}")
print(f"shapes {total}")
