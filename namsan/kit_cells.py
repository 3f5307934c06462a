"""Kit standard cells that a bench deck uses beyond those the signoff netlist already holds."""

import os
import re
from pathlib import Path

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def write_kit_cells(netlist, path, cells):
    """Write the .subckt of every cell missing from the netlist into path and return path."""
    text = Path(netlist).read_text()
    missing = [cell for cell in cells
               if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M | re.I)]
    path = Path(path)
    if not missing:
        path.write_text("* no extra kit cells\n")
        return path
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set and kit cells are missing from the netlist")
    library_text = (Path(pdk) / LIBRARY).read_text()
    found = []
    for cell in missing:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", library_text, re.M | re.S)
        if not match:
            raise RuntimeError(f"kit cell {cell} not found")
        found.append(match.group(0))
    path.write_text("\n\n".join(found) + "\n")
    return path
