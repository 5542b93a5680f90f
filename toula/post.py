"""Figures that the benches leave to Python: phase margin, undershoot and settling.

Run from a bench as `python3 -m toula.post BENCH`; it reads the tables in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

from .measure import MeasureError, crossover, middlebrook, phase_margin, settling, undershoot
from .waves import read_wrdata

LOOP_NAMES = ("vf_re", "vf_im", "vr_re", "vr_im", "if_re", "if_im", "ir_re", "ir_im")
STEP_NAMES = ("vout",)

# load step timing, as in bench/load_step.sp
EDGE_START = 100e-6
EDGE_STOP = 105e-6
WINDOW_STOP = 150e-6


def stability(folder):
    data = read_wrdata(folder / "stability.txt", LOOP_NAMES)
    loop = middlebrook(data["vf_re"] + 1j * data["vf_im"], data["vr_re"] + 1j * data["vr_im"],
                       data["if_re"] + 1j * data["if_im"], data["ir_re"] + 1j * data["ir_im"])
    return {"pm_deg": phase_margin(data["x"], loop), "crossover_khz": crossover(data["x"], loop) / 1e3}


def load_step(folder):
    data = read_wrdata(folder / "load_step.txt", STEP_NAMES)
    dip = undershoot(data["x"], data["vout"], EDGE_START, EDGE_STOP, WINDOW_STOP)
    settle = settling(data["x"], data["vout"], EDGE_STOP, WINDOW_STOP)
    return {"undershoot_mv": dip * 1e3, "settle_us": settle * 1e6}


BENCHES = {"stability": stability, "load_step": load_step}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m toula.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except MeasureError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
