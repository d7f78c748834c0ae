# ==============================================================================
# corners.py  corner list and kit model files for plain ngspice
# ==============================================================================

import os
from pathlib import Path

from orgbal import crossings

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech/combined"

# name, process, vdd, temperature, passives
CORNERS = [
    ("tt",            "tt", 1.80,  27, "typical"),
    ("ss_hot",        "ss", 1.62,  85, "low"),
    ("ss_cold",       "ss", 1.62, -40, "high"),
    ("ff_cold",       "ff", 1.98, -40, "low"),
]
# The crossings of the corners, with typical passives named as here
CROSSINGS = [(name, process, vdd, temperature, passives or "typical")
             for name, process, vdd, temperature, passives in crossings.CROSSINGS]


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

def models(process, passives):
    """The model includes of the kit's .lib sections for one corner."""
    resistor = "nom" if passives == "typical" else passives
    rescap = "res_typical__cap_typical" if passives == "typical" else f"res_{passives}__cap_{passives}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{resistor}.spice",
             f"continuous/parameters_cap_{resistor}.spice"]
    names += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    return lines + [f".include {COMBINED / name}" for name in names]
