"""Records of the fitted model at one corner: undershoot, supply rejection and load regulation."""

import csv
import sys
import time

import numpy as np

from . import decks
from .fit import read_figures
from .measure import MeasureError, check_regulated
from .model import BenchError, characterise, corner, model_text, prepare, simulate, step_undershoot
from .waves import read_wrdata

EDGES_US = (0.2, 0.5, 1, 2, 5, 10)
HEAVY_MA = 2
STEP_EDGE_US = 5
STEPS_MA = (0.5, 1, 2)
REJECTION_HZ = (1e3, 1e4, 1e5, 1e6)
LOADS_UA = (10, 100, 500, 1000, 2000)
LOAD_INCREMENT_UA = 10
FAILURES = (BenchError, MeasureError, OSError)
SCALES = {"hz": ((1e6, "mhz"), (1e3, "khz")), "ua": ((1e3, "ma"),)}


def label(value, unit):
    """A figure's name part for a value, as in 0p2us, 500ua, 1ma or 10khz."""
    for factor, larger in SCALES.get(unit, ()):
        if value >= factor:
            value, unit = value / factor, larger
            break
    return f"{value:g}".replace(".", "p") + unit


def at_frequency(frequency, value, at):
    """A curve read at a frequency, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.interp(np.log10(at), np.log10(frequency), value))


def at_load(load, vout, at):
    load = np.asarray(load, dtype=float)
    if not load[0] * (1 - 1e-9) <= at <= load[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} A lies outside the sweep ({load[0]:g} to {load[-1]:g} A)")
    return float(np.interp(at, load, vout))


def edge_name(edge):
    return f"model_undershoot_edge_{label(edge, 'us')}_mv"


def step_name(heavy):
    return f"model_undershoot_step_{label(heavy, 'ma')}_mv"


def undershoot_names():
    return [edge_name(edge) for edge in EDGES_US] + [step_name(heavy) for heavy in STEPS_MA]


def step_runs():
    """Each load step once, with the names of the figures it gives."""
    runs = {}
    for edge in EDGES_US:
        runs.setdefault((edge, HEAVY_MA), []).append(edge_name(edge))
    for heavy in STEPS_MA:
        runs.setdefault((STEP_EDGE_US, heavy), []).append(step_name(heavy))
    return runs


def rejection_names():
    return [f"model_psrr_{label(frequency, 'hz')}_db" for frequency in REJECTION_HZ]


def load_names():
    return [f"model_vout_{label(load, 'ua')}_v" for load in LOADS_UA] + ["model_load_regulation_mv"]


def figure_names():
    """Every model figure that a full run prints, in order."""
    return undershoot_names() + rejection_names() + load_names()


def undershoots(site, parameters, osdi):
    folder = site["folder"]
    figures, rows, failures = {}, [], []
    for (edge, heavy), names in step_runs().items():
        run = f"model_step_{label(edge, 'us')}_{label(heavy, 'ma')}"
        try:
            (folder / "load_step.txt").unlink(missing_ok=True)
            text = model_text(decks.MODEL_STEP, site, f"TOULA load step {heavy:g} mA in {edge:g} us, model",
                              parameters, osdi, edge=f"{edge:g}u", heavy=f"{heavy:g}m")
            read_figures(simulate(folder, run, text), ())
            dip = step_undershoot(folder, "load_step.txt")
            (folder / "load_step.txt").rename(folder / f"{run}.txt")
        except FAILURES as error:
            failures.append(f"{run}: {error}")
            continue
        for name in names:
            figures[name] = dip * 1e3
        rows.append((edge, heavy, round(dip * 1e3, 4)))
    figures = {name: figures[name] for name in undershoot_names() if name in figures}

    with open(folder / "model_undershoot.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(("edge_us", "step_to_ma", "undershoot_mv"))
        writer.writerows(rows)
    return figures, failures


def supply_rejection(site, parameters, osdi):
    folder = site["folder"]
    text = model_text(decks.MODEL_SUPPLY, site, "TOULA supply rejection at 2 mA, model", parameters, osdi)
    log = simulate(folder, "model_supply", text)
    check_regulated(read_figures(log, ("vout_v",))["vout_v"], "VOUT at 2 mA")
    data = read_wrdata(folder / "supply_rejection.txt", ("rejection",))
    return {name: at_frequency(data["x"], data["rejection"], frequency)
            for name, frequency in zip(rejection_names(), REJECTION_HZ)}


def load_regulation(site, parameters, osdi):
    folder = site["folder"]
    text = model_text(decks.MODEL_LOAD, site, "TOULA load regulation, model", parameters, osdi,
                      light=f"{LOADS_UA[0]}u", heavy=f"{LOADS_UA[-1]}u", increment=f"{LOAD_INCREMENT_UA}u")
    read_figures(simulate(folder, "model_load", text), ())
    data = read_wrdata(folder / "load_regulation.txt", ("vout",))
    levels = []
    for load in LOADS_UA:
        levels.append(at_load(data["x"], data["vout"], load * 1e-6))
        check_regulated(levels[-1], f"VOUT at {load} uA")
    return dict(zip(load_names(), levels + [(levels[0] - levels[-1]) * 1e3]))


def main():
    began = time.monotonic()
    try:
        site = corner()
        osdi = prepare(site)
        parameters, residuals = characterise(site)
    except FAILURES as error:
        print(f"model records: fit failed: {error}", file=sys.stderr)
        return 1

    figures, failures = undershoots(site, parameters, osdi)
    for name, measure in (("supply rejection", supply_rejection), ("load regulation", load_regulation)):
        try:
            figures.update(measure(site, parameters, osdi))
        except FAILURES as error:
            failures.append(f"{name}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in residuals.items():
        print(f"fit_rms_{name} = {value:.4g}")
    print(f"run_s = {time.monotonic() - began:.1f}")
    for failure in failures:
        print(f"model records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
