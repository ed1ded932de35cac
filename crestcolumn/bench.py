"""Command benches: signoff's variables and ngspice's log"""

import os
import re

from crestcolumn.levels import MeasurementError

STANDARD_CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
SIMULATOR_ERROR = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def environment():
    """Folder, included files, corner and rails of one run, from signoff's variables."""
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vrefp": float(os.environ["SIGNOFF_VREFP"]),
            "vrefn": float(os.environ["SIGNOFF_VREFN"]),
            "step_halved": int(float(os.environ.get("SIGNOFF_STEP_HALVED", "0"))),
        }
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"signoff environment incomplete: {error}") from error


def standard_cells():
    """The kit's standard-cell netlist, which must come from $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise MeasurementError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = os.path.join(root, STANDARD_CELLS)
    if not os.path.isfile(path):
        raise MeasurementError(f"PDK_ROOT={root} holds no sky130A kit: {path} is missing")
    return path
