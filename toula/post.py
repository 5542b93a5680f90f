"""Figures that the benches leave to Python: phase margin, undershoot, settling, trim code changes and noise.

Run from a bench as `python3 -m toula.post BENCH`; it reads the tables in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, check_regulated, crossover, integrated_noise, middlebrook, overshoot, phase_margin,
                      plateau, rise, ripple, settling, undershoot)
from .waves import read_wrdata

LOOP_NAMES = ("vf_re", "vf_im", "vr_re", "vr_im", "if_re", "if_im", "ir_re", "ir_im")
STEP_NAMES = ("vout", "edge")
RAMP_NAMES = ("vout",)

# load step timing, as in bench/load_step.inc; the edge time comes with the data
RISE_START = 100e-6
FALL_START = 150e-6
FALL_WINDOW_STOP = 200e-6

# repeated steps, as in bench/load_step_repeat.sp: the reference step, then steps 2, 5 and 10 us
# after a release, each window running to the next release
REPEAT_NAMES = ("vout", "heavy")
REPEAT_EDGE = 5e-6
REPEAT_LEVEL = (95e-6, 100e-6)
REPEAT_SETTLED = (100e-6, 155e-6)
REPEAT_STEPS = ((2, 162e-6, 217e-6), (5, 227e-6, 282e-6), (10, 297e-6, 340e-6))
REPEAT_HEAVY_BEFORE = ((150e-6, 155e-6), (212e-6, 217e-6), (277e-6, 282e-6))
HEAVY_LIGHT_SHARE = 0.1
HEAVY_FULL_SHARE = 0.9

# supply steps, as in bench/line_step.sp: (name, edge start, edge stop, window stop, supply after)
LINE_NAMES = ("vout", "vin")
LINE_EDGES = (("fall_1us", 100e-6, 101e-6, 150e-6, 1.62), ("rise_1us", 150e-6, 151e-6, 200e-6, 1.98),
              ("fall_10us", 200e-6, 210e-6, 260e-6, 1.62), ("rise_10us", 260e-6, 270e-6, 320e-6, 1.98))
LINE_SUPPLY_TOLERANCE = 0.01

# slow ramp, as in bench/boost_band.sp
# The ramp starts at 100 us. Its first 10 us act as a small load step (VOUT dips about 12 mV
# and recovers), which is the step response rather than ripple, so the window starts after it.
RAMP_START = 110e-6
RAMP_STOP = 300e-6
RAMP_DOWN_START = 330e-6
RAMP_DOWN_STOP = 520e-6
RIPPLE_SPAN = 2e-6

# trim code changes, as in bench/trim_change.sp and bench/trim_sweep.sp
TRIM_NAMES = ("vout", "fb", "vref", "code", "pull")
WRITE_GAP = 1e-6
LEVEL_SPAN = 1e-6
SETTLE_FRACTION = 0.01
FINE_BAND_V = 1e-3
SINGLE_STEPS = ((4, 5), (5, 6), (6, 7), (7, 6), (6, 5), (5, 4), (4, 3), (3, 2), (2, 1), (1, 0))
JUMP = (0, 7)
CODES = range(8)

# output noise band, as in bench/noise.sp
NOISE_NAMES = ("density", "quiet_divider")
NOISE_BAND = (10.0, 100e3)


def stability(folder, table="stability.txt"):
    data = read_wrdata(folder / table, LOOP_NAMES)
    loop = middlebrook(data["vf_re"] + 1j * data["vf_im"], data["vr_re"] + 1j * data["vr_im"],
                       data["if_re"] + 1j * data["if_im"], data["ir_re"] + 1j * data["ir_im"])
    return {"pm_deg": phase_margin(data["x"], loop), "crossover_khz": crossover(data["x"], loop) / 1e3}


def stability_band(folder):
    return stability(folder, "stability_band.txt")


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


def load_step_repeat(folder):
    """Dips of steps that follow a release, below the settled 10 uA level, against the settled step's own.

    The detector must read light before the reference step and heavy before every release, or the
    run does not test what it claims to.
    """
    data = read_wrdata(folder / "load_step_repeat.txt", REPEAT_NAMES)
    time, vout, heavy = data["x"], data["vout"], data["heavy"]
    level = plateau(time, vout, *REPEAT_LEVEL, "VOUT at 10 uA before the reference step")
    check_regulated(level, "VOUT at 10 uA before the reference step")
    share = plateau(time, heavy, *REPEAT_LEVEL, "HEAVY before the reference step")
    if share > HEAVY_LIGHT_SHARE:
        raise MeasureError(f"HEAVY reads {share:.3f} of VIN at 10 uA: the detector has not settled light")
    for start, stop in REPEAT_HEAVY_BEFORE:
        share = plateau(time, heavy, start, stop, f"HEAVY before the release at {stop:g} s")
        if share < HEAVY_FULL_SHARE:
            raise MeasureError(f"HEAVY reads {share:.3f} of VIN before the release at {stop:g} s: not settled heavy")
    start, stop = REPEAT_SETTLED
    settled = undershoot(time, vout, start, start + REPEAT_EDGE, stop, reference=level)
    figures = {"settled_mv": settled * 1e3}
    for gap, start, stop in REPEAT_STEPS:
        figures[f"dip_after_{gap}us_mv"] = undershoot(time, vout, start, start + REPEAT_EDGE, stop, reference=level) * 1e3
    worst = max(figures[f"dip_after_{gap}us_mv"] for gap, _, _ in REPEAT_STEPS)
    figures.update({"undershoot_mv": worst, "excess_mv": worst - figures["settled_mv"]})
    return figures


def line_step(folder):
    """VOUT's dip on each supply fall and its rise on each supply rise, from its level before the edge."""
    data = read_wrdata(folder / "line_step.txt", LINE_NAMES)
    time, vout, vin = data["x"], data["vout"], data["vin"]
    figures = {}
    for name, start, stop, window_stop, supply in LINE_EDGES:
        level = plateau(time, vin, window_stop - 1e-6, window_stop, f"VIN before {window_stop:g} s")
        if abs(level - supply) > LINE_SUPPLY_TOLERANCE:
            raise MeasureError(f"VIN reads {level:.3f} V before {window_stop:g} s, not {supply} V")
        if name.startswith("fall"):
            figures[f"{name}_mv"] = undershoot(time, vout, start, stop, window_stop) * 1e3
        else:
            figures[f"{name}_mv"] = rise(time, vout, start, stop, window_stop) * 1e3
    figures["fall_dip_mv"] = max(figures["fall_1us_mv"], figures["fall_10us_mv"])
    figures["rise_mv"] = max(figures["rise_1us_mv"], figures["rise_10us_mv"])
    return figures


def boost_band(folder):
    data = read_wrdata(folder / "boost_band.txt", RAMP_NAMES)
    time, vout = data["x"], data["vout"]
    return {"ramp_ripple_mv": ripple(time, vout, RAMP_START, RAMP_STOP, RIPPLE_SPAN) * 1e3,
            "ramp_down_ripple_mv": ripple(time, vout, RAMP_DOWN_START, RAMP_DOWN_STOP, RIPPLE_SPAN) * 1e3}


def boost_loop(folder):
    figures = stability(folder, "boost_loop.txt")
    return {"inband_pm_deg": figures["pm_deg"], "inband_crossover_khz": figures["crossover_khz"]}


def whole_code(value, time):
    code = int(round(value))
    if code not in CODES or abs(value - code) > 0.01:
        raise MeasureError(f"the register reads {value:.3f} at {time:g} s, not a code from 0 to 7")
    return code


def code_writes(time, code, gap=WRITE_GAP):
    """Writes of the trim register as (start, stop, old code, new code).

    Bit edges less than gap apart belong to one write, so the codes that skewed bits pass through
    are not writes of their own.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code, dtype=float)
    if code.shape != time.shape or len(time) < 3:
        raise MeasureError("the code trace does not match the time axis")
    changes = np.flatnonzero(np.abs(np.diff(code)) > 1e-6)
    if changes.size == 0:
        raise MeasureError("the register was never written")
    breaks = np.flatnonzero(time[changes[1:]] - time[changes[:-1] + 1] > gap)
    firsts = np.concatenate(([changes[0]], changes[breaks + 1]))
    lasts = np.concatenate((changes[breaks], [changes[-1]]))
    writes = []
    for first, last in zip(firsts, lasts):
        old = whole_code(code[first], time[first])
        new = whole_code(code[last + 1], time[last + 1])
        if old == new:
            raise MeasureError(f"the write at {time[first]:g} s leaves the code at {old}")
        writes.append((float(time[first]), float(time[last + 1]), old, new))
    return writes


def write_figures(data, writes):
    """VOUT, FB and the pull-down after each write, up to the next write or the end of the run.

    Overshoot and undershoot are VOUT's excursions above the higher and below the lower of its
    levels before and after the write.
    """
    time, vout = data["x"], data["vout"]
    below_ref = data["vref"] - data["fb"]
    stops = [write[0] for write in writes[1:]] + [float(time[-1])]
    figures = []
    for (start, stop, old, new), window_stop in zip(writes, stops):
        before = plateau(time, vout, start - LEVEL_SPAN, start, f"VOUT before the write at {start:g} s")
        after = plateau(time, vout, window_stop - LEVEL_SPAN, window_stop, f"VOUT after the write at {start:g} s")
        check_regulated(before, f"VOUT before the write at {start:g} s")
        check_regulated(after, f"VOUT after the write at {start:g} s")
        inside = (time >= start) & (time <= window_stop)
        figures.append({
            "pair": (old, new),
            "start": start,
            "pull": float(data["pull"][inside].max()),
            "below_ref": float(below_ref[inside].max()),
            "overshoot": max(float(vout[inside].max()) - max(before, after), 0.0),
            "undershoot": max(min(before, after) - float(vout[inside].min()), 0.0),
            "settle": settling(time, vout, stop, window_stop, SETTLE_FRACTION, LEVEL_SPAN),
            "settle_fine": settling(time, vout, stop, window_stop, FINE_BAND_V / after, LEVEL_SPAN),
        })
    return figures


def trim_changes(folder, table):
    data = read_wrdata(folder / table, TRIM_NAMES)
    time = data["x"]
    return write_figures(data, code_writes(time, data["code"]))


def trim_change(folder):
    changes = trim_changes(folder, "trim_change.txt")
    pairs = tuple(change["pair"] for change in changes)
    if pairs != SINGLE_STEPS + (JUMP,):
        raise MeasureError(f"the register went through {pairs}, not the single steps and the jump")
    steps, jump = changes[:-1], changes[-1]
    worst = lambda key: max(step[key] for step in steps)
    return {"pull_step_na": worst("pull") * 1e9, "settle_step_us": worst("settle") * 1e6,
            "settle_fine_us": worst("settle_fine") * 1e6, "step_overshoot_mv": worst("overshoot") * 1e3,
            "step_undershoot_mv": worst("undershoot") * 1e3, "fb_below_ref_step_mv": worst("below_ref") * 1e3,
            "pull_jump_na": jump["pull"] * 1e9, "jump_overshoot_mv": jump["overshoot"] * 1e3,
            "settle_jump_us": jump["settle"] * 1e6, "settle_fine_jump_us": jump["settle_fine"] * 1e6,
            "fb_below_ref_jump_mv": jump["below_ref"] * 1e3}


def trim_sweep(folder):
    changes = trim_changes(folder, "trim_sweep.txt")
    pairs = sorted(change["pair"] for change in changes)
    expected = [(old, new) for old in CODES for new in CODES if old != new]
    if pairs != expected:
        missing = sorted(set(expected) - set(pairs))
        raise MeasureError(f"the sweep wrote {len(pairs)} pairs, {len(set(pairs))} of them distinct, missing {missing}")
    figures = {}
    for change in changes:
        old, new = change["pair"]
        figures[f"pull_{old}_{new}_na"] = change["pull"] * 1e9
        figures[f"overshoot_{old}_{new}_mv"] = change["overshoot"] * 1e3
        figures[f"undershoot_{old}_{new}_mv"] = change["undershoot"] * 1e3
    return figures


def noise(folder):
    data = read_wrdata(folder / "noise.txt", NOISE_NAMES)
    total = integrated_noise(data["x"], data["density"], *NOISE_BAND)
    quiet = integrated_noise(data["x"], data["quiet_divider"], *NOISE_BAND)
    return {"noise_uv": total * 1e6, "noise_quiet_divider_uv": quiet * 1e6}


BENCHES = {"stability": stability, "stability_band": stability_band, "load_step": load_step, "load_step_repeat": load_step_repeat,
           "line_step": line_step, "boost_band": boost_band, "boost_loop": boost_loop,
           "trim_change": trim_change, "trim_sweep": trim_sweep, "noise": noise}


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
