"""KLayout script: a copy of the routed block with a square prBoundary around it, for the kit's seal ring.

klayout -b -r tile.py -rd input=6_final.gds -rd output=tile.gds -rd margin=60
"""

import math
import sys

import klayout.db as db

PR_BOUNDARY = (189, 0)
GRID_UM = 2


def fail(message):
    print(f"tile: {message}", file=sys.stderr)
    sys.exit(2)


layout = db.Layout()
try:
    layout.read(input)
except RuntimeError as error:
    fail(f"cannot read {input}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{input} has {len(tops)} top cells, not one")
top = tops[0]
box = top.dbbox()
if box.empty():
    fail(f"{input} is empty")

# the kit's sealring.py passes its width as the ring's height, so a square tile keeps both right
margin = float(margin)
side = GRID_UM * math.ceil((max(box.width(), box.height()) + 2 * margin) / GRID_UM + 1)
left = GRID_UM * math.floor(box.center().x / GRID_UM) - side / 2
bottom = GRID_UM * math.floor(box.center().y / GRID_UM) - side / 2
tile = db.DBox(left, bottom, left + side, bottom + side)
if not box.inside(tile.enlarged(-margin, -margin)):
    fail(f"tile {tile} leaves less than {margin} um around {box}")

top.shapes(layout.layer(*PR_BOUNDARY)).insert(tile)
layout.write(output)
print(f"tile {top.name} {left:g} {bottom:g} {side:g}")
