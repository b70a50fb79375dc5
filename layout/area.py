# Cell area from the GDS bounding box
#
# Run as klayout -zz -rd gds=FILE -r layout/area.py. The bounding box
# holds every layer that Magic's GDS output grows, such as the implants
# around the body-bias resistor, so it is the footprint that a
# neighbouring cell must clear.
import sys

import pya

# Read the file and find its one top cell
layout = pya.Layout()
try:
    layout.read(gds)
except Exception as error:
    print(f"area: cannot read {gds}: {error}")
    sys.exit(1)
tops = layout.top_cells()
if len(tops) != 1:
    print(f"area: {gds} has {len(tops)} top cells, not one")
    sys.exit(1)

# Print the top cell's size and corners in um
box = tops[0].dbbox()
print(f"area: {tops[0].name} {box.width():.4f} {box.height():.4f} {box.width() * box.height():.5f}")
print(f"bbox: {tops[0].name} {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")
