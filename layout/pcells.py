# Run inside KLayout: klayout -zz -rd specs=JSON -rd out=GDS -r layout/pcells.py
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the SG13_dev PCell library did not load; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.technology_name = "sg13g2"

# One variant at a time, each flattened into a plain cell of its own name
for name, device, parameters in json.loads(specs):
    variant = layout.create_cell(device, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {device}")
    plain = layout.create_cell(name)
    plain.copy_tree(variant)
    layout.delete_cell(variant.cell_index())

layout.write(out)
