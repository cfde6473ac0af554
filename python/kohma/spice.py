"""ngspice plumbing shared by the design's measurement decks."""

import os
import re
import shutil
from pathlib import Path

from kohma.plan import DesignError

MOS_LIBRARIES = {"tt": "mos_tt", "ss_hot": "mos_ss", "ff_cold": "mos_ff"}


def kit_environment():
    if shutil.which("ngspice") is None:
        raise DesignError("ngspice is not on the PATH")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.exists():
        raise DesignError(f"{kit} is missing")
    return kit, dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root), OMP_NUM_THREADS="1")


def parse_results(output, keys):
    """One number from each of the deck's KEY value lines."""
    figures = []
    for key in keys:
        found = re.search(rf"^{key}\s+(\S+)\s*$", output, re.MULTILINE)
        if not found:
            raise DesignError(f"no {key} line in the ngspice output")
        try:
            figures.append(float(found.group(1)))
        except ValueError:
            raise DesignError(f"unreadable {key} line: {found.group(0)!r}") from None
    return tuple(figures)


def ota_netlist_path(ota_netlist):
    netlist = Path(ota_netlist).resolve()
    if not netlist.exists():
        raise DesignError(f"{netlist} is missing; make build/xschem/ota.spice first")
    return netlist
