#!/usr/bin/env python3
"""Operating point of every MOSFET of the design, looked up in the gm/ID tables.

Each device's L and W come from the netlisted schematics, its drain current from the design's
current plan below; the tables give gm/ID, gm and r_o at that current density.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# a switch in triode carries current with almost no VDS, where the saturation tables say nothing
SWITCH = "switch"

# drain current of each device at 10 uA of load, typical corner (A), as the budget bench reads it; 0 for off
PLAN = {
    # bias: 250 nA core branches, K = 4 pair in four units, VBN diode in five
    ("toula_bias", "XM1"): 250e-9,
    **{("toula_bias", f"XM2{unit}"): 62.5e-9 for unit in "ABCD"},
    **{("toula_bias", name): 250e-9 for name in ("XM3", "XM4", "XM5")},
    **{("toula_bias", f"XM6{unit}"): 50e-9 for unit in "ABCDE"},
    **{("toula_bias", name): 0.0 for name in ("XM7", "XM8", "XM9")},
    # OTA: tail of 0.22 uA fixed plus 1.62 uA copied 7:4 from the replica's clamped 1.0 uA
    **{("toula_ota", name): 0.92e-6 for name in ("XM1", "XM2", "XM3", "XM4")},
    ("toula_ota", "XM5"): 0.22e-6,
    ("toula_ota", "XM6"): 1.62e-6,
    ("toula_ota", "XM7"): 1.0e-6,
    ("toula_ota", "XM8"): 1.0e-6,
    **{("toula_ota", name): 0.06e-6 for name in ("XM9", "XM10", "XM11", "XM12", "XM13")},
    # dip comparator at rest at 10 uA: 1.98 uA tail in two groups, 12 fixed fingers and 22 steered
    # into the comparator below the detector's turn-over; the FB side carries the mirror's share
    # plus the bleed
    ("toula_boost", "XMTF"): 0.70e-6,
    ("toula_boost", "XMTS"): 1.28e-6,
    ("toula_boost", "XMSC"): SWITCH,
    ("toula_boost", "XMSO"): 0.0,
    **{("toula_boost", f"XMA{unit}"): 1.0e-6 / 3 for unit in range(1, 4)},
    **{("toula_boost", f"XMB{unit}"): 0.98e-6 / 2 for unit in range(1, 3)},
    **{("toula_boost", name): 0.98e-6 for name in ("XMP1", "XMP2")},
    ("toula_boost", "XMBL"): 26e-9,
    **{("toula_boost", name): 0.0 for name in ("XMZ", "XMPD", "XMLIM")},
    # load detector light at 10 uA: the replica carries under a nanoamp into the sinks, which sit
    # in triode; KEEP's follower and sink and the charge reference carry about 5 nA each
    ("toula_boost", "XMRD"): 0.5e-9,
    **{("toula_boost", name): SWITCH for name in ("XMRS", "XMRH", "XMHS", "XMIP", "XMJN")},
    **{("toula_boost", name): 5e-9 for name in ("XMKF", "XMKS", "XMBN", "XMBP")},
    **{("toula_boost", name): 0.0 for name in ("XMIN", "XMJC", "XMJP", "XMCK", "XMCA")},
    # pass: 11 uA (load and divider) over seven units; the replica unit runs at a higher VSD
    **{("toula_pass", f"XM{unit}"): 11e-6 / 7 for unit in range(1, 8)},
    ("toula_pass", "XM8"): 1.0e-6,
    # divider at code 4: the TRIM2 switch and the pfet stand-in on, in triode with the divider's 1 uA
    ("toula_divider", "XMS4"): SWITCH,
    ("toula_divider", "XMD"): SWITCH,
    ("toula_divider", "XMS2"): 0.0,
    ("toula_divider", "XMS1"): 0.0,
}

NUMBER = r"([0-9.eE+-]+)"


def devices(netlist):
    """(instance, model, L, W) of every kit MOSFET in a netlist."""
    text = Path(netlist).read_text().replace("\n+", " ")
    found = []
    for line in text.splitlines():
        match = re.match(r"^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet_01v8(?:_lvt)?)\s", line)
        if not match:
            continue
        length = float(re.search(rf"\bL={NUMBER}", line)[1])
        width = float(re.search(rf"\bW={NUMBER}", line)[1])
        found.append((match[1], match[2], length, width))
    return found


def table(folder, model, corner):
    path = Path(folder) / f"{model}_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make tables")
    return np.genfromtxt(path, delimiter=",", names=True)


def lookup(data, length, density):
    """gm/ID, gm*r_o and VGS at a current density (A/um) for the nearest tabulated L."""
    lengths = np.unique(data["l_um"])
    nearest = lengths[np.argmin(np.abs(np.log(lengths / length)))]
    rows = data[data["l_um"] == nearest]
    order = np.argsort(rows["id_per_w_a_um"])
    densities = rows["id_per_w_a_um"][order]
    if not densities[0] <= density <= densities[-1]:
        raise SystemExit(f"current density {density:.3g} A/um lies outside the table for L = {nearest}")
    log_density = np.log(densities)
    pick = lambda column: float(np.interp(np.log(density), log_density, rows[column][order]))
    return nearest, pick("gm_id"), pick("gm_ro"), pick("vgs_v")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    print(f"{'cell':14} {'device':6} {'model':14} {'L um':>6} {'W um':>7} {'I uA':>7} {'gm/ID':>6} {'gm uS':>8} {'r_o Mohm':>9} {'gm*r_o':>7} {'VGS V':>6}")
    missing = []
    for netlist in sorted(Path(args.netlists).glob("toula_*.spice")):
        cell = netlist.stem
        for instance, model, length, width in devices(netlist):
            current = PLAN.get((cell, instance))
            if current is None:
                missing.append(f"{cell}/{instance}")
                continue
            if current == SWITCH or current == 0:
                state = "on" if current == SWITCH else "off"
                print(f"{cell:14} {instance:6} {model:14} {length:6.2f} {width:7.2f} {state:>7}")
                continue
            tabulated, gm_id, gm_ro, vgs = lookup(table(args.tables, model, args.corner), length, current / width)
            gm = gm_id * current
            print(f"{cell:14} {instance:6} {model:14} {length:6.2f} {width:7.2f} {current * 1e6:7.3f} {gm_id:6.1f} "
                  f"{gm * 1e6:8.2f} {gm_ro / gm / 1e6:9.1f} {gm_ro:7.0f} {vgs:6.3f}")
    if missing:
        print(f"no planned current for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
