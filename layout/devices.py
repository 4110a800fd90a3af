# Kit device cells for the drawn core, from KLayout's SG13_dev PCells (run by klayout -zz -r)
import os

import pya

requests = [line.split() for line in os.environ["TWIGA_DEVICES"].splitlines() if line.strip()]
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("devices: the SG13_dev library is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")

layout = pya.Layout()
layout.technology_name = "sg13g2"

# one PCell at a time, each flattened into a cell of our own name
for name, pcell, *pairs in requests:
    params = dict(pair.split("=", 1) for pair in pairs)
    if library.layout().pcell_declaration(pcell) is None:
        raise SystemExit(f"devices: no PCell {pcell} in SG13_dev")
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"devices: {pcell} {params} was not created")
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    holder.flatten(True)

layout.write(os.environ["TWIGA_DEVICE_GDS"])
