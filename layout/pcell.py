"""Write one device from the kit's KLayout PCell library to a GDS file.

Run as: klayout -zz -n sg13g2 -r layout/pcell.py -rd device=rhigh -rd params="w=0.5u l=60u" -rd out=FILE
with KLAYOUT_PATH pointing at the kit's klayout folder. The device's cell keeps the PCell's name.
"""

import pya

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

values = dict(pair.split("=", 1) for pair in params.split())  # noqa: F821 (set by -rd)
layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell(device, "SG13_dev", values)  # noqa: F821
if cell is None:
    raise SystemExit(f"no PCell {device} in SG13_dev")  # noqa: F821
static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
static.name = device  # noqa: F821
layout.delete_cell(cell.cell_index())
layout.write(out)  # noqa: F821
