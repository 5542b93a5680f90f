"""Figures that the benches leave to Python: phase margin, undershoot and settling.

Run from a bench as `python3 -m toula.post BENCH`; it reads the tables in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossover, middlebrook, overshoot, phase_margin, ripple, settling, undershoot
from .waves import read_wrdata

LOOP_NAMES = ("vf_re", "vf_im", "vr_re", "vr_im", "if_re", "if_im", "ir_re", "ir_im")
STEP_NAMES = ("vout", "edge")
RAMP_NAMES = ("vout",)

# load step timing, as in bench/load_step.inc; the edge time comes with the data
RISE_START = 100e-6
FALL_START = 150e-6
FALL_WINDOW_STOP = 200e-6

# slow ramp, as in bench/boost_band.sp
# The ramp starts at 100 us. Its first 10 us act as a small load step (VOUT dips about 12 mV
# and recovers), which is the step response rather than ripple, so the window starts after it.
RAMP_START = 110e-6
RAMP_STOP = 300e-6
RIPPLE_SPAN = 2e-6


def stability(folder, table="stability.txt"):
    data = read_wrdata(folder / table, LOOP_NAMES)
    loop = middlebrook(data["vf_re"] + 1j * data["vf_im"], data["vr_re"] + 1j * data["vr_im"],
                       data["if_re"] + 1j * data["if_im"], data["ir_re"] + 1j * data["ir_im"])
    return {"pm_deg": phase_margin(data["x"], loop), "crossover_khz": crossover(data["x"], loop) / 1e3}


def load_step(folder):
    data = read_wrdata(folder / "load_step.txt", STEP_NAMES)
    edge = float(np.median(data["edge"]))
    if not 0 < edge < FALL_START - RISE_START:
        raise MeasureError(f"edge time {edge:g} s does not fit between the two edges")
    time, vout = data["x"], data["vout"]
    dip = undershoot(time, vout, RISE_START, RISE_START + edge, FALL_START)
    settle = settling(time, vout, RISE_START + edge, FALL_START)
    rise = overshoot(time, vout, FALL_START, FALL_WINDOW_STOP)
    return {"undershoot_mv": dip * 1e3, "settle_us": settle * 1e6, "fall_overshoot_mv": rise * 1e3}


def boost_band(folder):
    data = read_wrdata(folder / "boost_band.txt", RAMP_NAMES)
    return {"ramp_ripple_mv": ripple(data["x"], data["vout"], RAMP_START, RAMP_STOP, RIPPLE_SPAN) * 1e3}


def boost_loop(folder):
    figures = stability(folder, "boost_loop.txt")
    return {"inband_pm_deg": figures["pm_deg"], "inband_crossover_khz": figures["crossover_khz"]}


BENCHES = {"stability": stability, "load_step": load_step, "boost_band": boost_band, "boost_loop": boost_loop}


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
