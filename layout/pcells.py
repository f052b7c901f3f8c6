# Kit PCells for the core layout

# Magic writes rhigh without EXTBlock and nSD, so R1's segments and C_FB are
# the kit's own KLayout PCells, flattened into cells that core.tcl reads.
# Run as: klayout -zz -r layout/pcells.py -rd out=build/gds/core_pcells.gds

import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"),
             os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

cells = {
    "rhigh_2x36": ("rhigh", {"w": "2u", "l": "36u", "b": "0"}),
    "cmim_18p2": ("cmim", {"w": "18.2u", "l": "18.2u"}),
}

layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, params) in cells.items():
    print(f"pcells: {name} from {pcell} {params}")
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"no PCell {pcell} in SG13_dev")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

os.makedirs(os.path.dirname(out), exist_ok=True)  # noqa: F821  set by -rd
layout.write(out)  # noqa: F821
print(f"pcells: wrote {out}")  # noqa: F821
