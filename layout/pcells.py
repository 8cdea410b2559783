import os
import sys

import pya

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # registers SG13_dev

# name pcell key=value ... output
name, pcell, *pairs, output = sys.argv[1:]
params = dict(pair.split("=", 1) for pair in pairs)

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(pcell, "SG13_dev", params)
if variant is None:
    sys.exit(f"no PCell {pcell} in SG13_dev")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(output)
