# Kit npn13G2 PCell to GDS

import sys

import pya


def fail(message):
    print(f"pcell_npn: {message}", file=sys.stderr)
    sys.exit(1)


# Read -rd nx=N -rd gds=PATH and the optional -rd library=NAME
# KLAYOUT_PATH must be the kit's libs.tech/klayout so that SG13_dev is registered.
try:
    nx = nx
    gds = gds
except NameError:
    fail("give -rd nx=N -rd gds=PATH")
try:
    library_name = library
except NameError:
    library_name = "SG13_dev"

# Find the kit library
layout = pya.Layout()
layout.technology_name = "sg13g2"
source = pya.Library.library_by_name(library_name, "sg13g2")
if source is None:
    fail(f"library {library_name} not found; is KLAYOUT_PATH the kit's libs.tech/klayout?")
declaration = source.layout().pcell_declaration("npn13G2")
if declaration is None:
    fail(f"no npn13G2 PCell in {library_name}")

# Place the PCell variant at the origin
variant = layout.create_cell("npn13G2", library_name, {"Nx": str(nx)})
if variant is None:
    fail(f"PCell npn13G2 with Nx={nx} could not be made")
top = layout.create_cell("npn13G2_pcell")
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)

# Refuse an empty drawing
if top.bbox().empty():
    fail(f"PCell npn13G2 with Nx={nx} drew nothing")

layout.write(gds)
print(f"pcell_npn: Nx={nx} written to {gds}, bbox {top.dbbox()}")
