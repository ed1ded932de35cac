"""Command benches: signoff's variables and ngspice's log"""

import os
import re

from crestcolumn.levels import MeasurementError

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
        }
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"signoff environment incomplete: {error}") from error
