"""SKY130 model set-up for our own ngspice runs outside signoff (device tables)."""

import os
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = PDK / "libs.tech" / "combined"

# process, res/cap, temperature, supply of the locked corners
CORNERS = {
    "tt": ("tt", "typical", 27, 1.8),
    "ss_cold": ("ss", "high", -20, 1.62),
    "ss_hot": ("ss", "high", 85, 1.62),
    "ff_hot": ("ff", "low", 85, 1.98),
}


def header(corner):
    """Model includes and temperature for one corner, the continuous sky130 models."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, rescap, temp, vdd = CORNERS[corner]
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"no combined sky130 models under {COMBINED}")
    rc = "res_typical__cap_typical" if rescap == "typical" else f"res_{rescap}__cap_{rescap}"
    param = {"typical": "nom"}.get(rescap, rescap)
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
              f".include {COMBINED}/continuous/parameters_res_{param}.spice",
              f".include {COMBINED}/continuous/parameters_cap_{param}.spice"]
    lines += [f".include {COMBINED}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rc}.spice",
              f".include {COMBINED}/rescap/{rc}__lin.spice",
              f".temp {temp}",
              f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"
