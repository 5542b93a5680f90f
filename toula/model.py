"""Model bench: block runs, fitted Verilog-A model and the transistors' load step at one corner."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import decks
from .fit import (COMPARATOR_NAMES, clamped, fit_clamp, fit_comparator, fit_lag, fit_ota, fit_pass_drain, fit_pass_gate, fit_tail,
                  fit_trim, pass_drain_factor, read_figures)
from .measure import MeasureError, check_regulated, plateau, undershoot
from .post import FALL_START, RISE_START, STEP_NAMES
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "toula.va"
CORE = ROOT / "spice" / "toula_core.spice"
RUN_TIMEOUT_S = 900
LIGHT_LOAD = 10e-6

# comparator steps, below VREF
FB_STEPS_V = (0.03, 0.06)
FB_STEP_START = 2.0025e-6

# trim run: code 0 from power-up to TRIM_FIRST_END, then one code up every TRIM_HOLD; each code is
# read over the last TRIM_WINDOW of its plateau
TRIM_CODES = decks.TRIM_CODES
TRIM_FIRST_END = 60e-6
TRIM_HOLD = 30e-6
TRIM_WINDOW = 4e-6
TRIM_EDGE = 2e-9

# Model parameters in the order of model/toula.va; each is printed as a figure.
PARAMETERS = ("ibias", "tail_fixed", "tail_gain", "vlin", "vos", "rota", "vsg_bal", "cota",
              "ispec", "vth", "nvt", "lambda", "vknee", "cgs", "cgd", "replica", "clamp", "clamp_sharpness",
              "cc", "rtop", "rbot", "cff", "cfb", "cout", "cvout", "trim_unit", "trim_switch",
              "pull_max", "trip", "trip_slope", "pull_span", "pull_exponent", "tau_pull")


class BenchError(RuntimeError):
    """A simulation that failed or left no result."""


def corner():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "name": os.environ["SIGNOFF_CORNER"]}


def compile_model(folder):
    osdi = folder / "toula.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {SOURCE} (exit {result.returncode}), see {folder / 'openvaf.log'}")
    return osdi


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


def finish(folder, run):
    name, process, log = run
    try:
        code = process.wait(timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{name}.sp ran past {RUN_TIMEOUT_S} s") from None
    finally:
        log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if code != 0 or errors:
        raise BenchError(f"{name}.sp failed (exit {code}): {errors[0] if errors else 'see its log'}")
    return folder / f"{name}.log"


def simulate(folder, name, text):
    return finish(folder, start(folder, name, text))


def deck_text(template, site, title, **values):
    return template.format(title=title, header=site["header"], netlist=site["netlist"], vdd=site["vdd"],
                           root=ROOT, **values)


def characterise(site):
    folder, vdd = site["folder"], site["vdd"]
    parameters, residuals = {}, {}

    # pass device
    log = simulate(folder, "pass", deck_text(decks.PASS, site, "TOULA model: pass device"))
    figures = read_figures(log, ("vsg_light", "vsg_heavy", "cgate_light", "cgate_heavy", "cgd_light", "cgd_heavy",
                                 "cdrain_light", "cdrain_heavy"))
    vsd_reference = vdd - 1.2
    drain = []
    for load in ("heavy", "light"):
        table = read_wrdata(folder / f"pass_vsd_{load}.txt", ("ipass",))
        drain.append((vdd - table["x"], table["ipass"]))
    fitted, residuals["pass_drain"] = fit_pass_drain(drain, vsd_reference)
    parameters.update(fitted)
    table = read_wrdata(folder / "pass_vsg.txt", ("ipass",))
    factor = float(pass_drain_factor(vsd_reference, parameters["lambda"], parameters["vknee"]))
    fitted, residuals["pass_gate"] = fit_pass_gate(table["x"], table["ipass"] / factor, low=5e-6)
    parameters.update(fitted)
    cgate = (figures["cgate_light"] + figures["cgate_heavy"]) / 2
    parameters["cgd"] = (figures["cgd_light"] + figures["cgd_heavy"]) / 2
    parameters["cgs"] = cgate - parameters["cgd"]
    drain_to_ground = (figures["cdrain_light"] + figures["cdrain_heavy"]) / 2 - parameters["cgd"]
    vsg_light = figures["vsg_light"]

    # OTA, replica clamp and tail
    log = simulate(folder, "ota", deck_text(decks.OTA, site, "TOULA model: OTA, tail and replica",
                                            vsg_light=vsg_light, vsg_low=vsg_light - 0.2, vsg_high=vsg_light + 0.2))
    figures = read_figures(log, ("vbn", "cota", "cin_ota"))
    check_vbn(figures["vbn"], "OTA run")
    table = read_wrdata(folder / "ota_tail.txt", ("ipass", "isense", "tail", "vbn"))
    check_vbn(float(np.min(table["vbn"])), "tail sweep")
    fitted, residuals["clamp"] = fit_clamp(table["ipass"], table["isense"])
    parameters.update(fitted)
    fitted, residuals["tail"] = fit_tail(table["isense"], table["tail"])
    parameters.update(fitted)
    gm_table = read_wrdata(folder / "ota_gm.txt", ("iout",))
    rout_table = read_wrdata(folder / "ota_rout.txt", ("iout",))
    isense_light = clamped(parameters["replica"] * LIGHT_LOAD, parameters["clamp"], parameters["clamp_sharpness"])
    tail_light = parameters["tail_fixed"] + parameters["tail_gain"] * isense_light
    fitted, residuals["ota"] = fit_ota(gm_table["x"] - 0.6, gm_table["iout"], rout_table["x"], rout_table["iout"],
                                       tail_light, vsg_light)
    parameters.update(fitted)
    parameters["vsg_bal"] = vsg_light
    parameters["cota"] = figures["cota"]
    fb_to_ground = figures["cin_ota"]

    # dip comparator
    log = simulate(folder, "comparator", deck_text(decks.COMPARATOR, site, "TOULA model: dip comparator",
                                                   vsg_light=vsg_light, fb_step=0.6 - FB_STEPS_V[0],
                                                   fb_large_step=0.6 - FB_STEPS_V[1]))
    fb_to_ground += read_figures(log, ("cin_comparator",))["cin_comparator"]
    table = read_wrdata(folder / "comparator_dc.txt", ("pull", "vbn"))
    check_vbn(float(np.min(table["vbn"])), "comparator sweep")
    fitted, residuals["comparator"] = fit_comparator(0.6 - table["x"], table["pull"])
    parameters.update(fitted)
    table = read_wrdata(folder / "comparator_step.txt", ("pull", "pull_large"))
    static = {name: parameters[name] for name in COMPARATOR_NAMES}
    fitted, residuals["lag"] = fit_lag(table["x"], (table["pull"], table["pull_large"]), FB_STEP_START,
                                       FB_STEPS_V, static)
    parameters.update(fitted)

    # divider, capacitors and bias
    log = simulate(folder, "passive", deck_text(decks.PASSIVE, site, "TOULA model: divider, capacitors, bias"))
    divider_names = [f"{kind}_code{code}" for code in TRIM_CODES for kind in ("fb", "divider_current")]
    figures = read_figures(log, divider_names + ["cff", "cc", "cout", "cdivider_top", "cdivider_fb", "cmiller_out",
                                                 "ibias", "vbn"])
    check_vbn(figures["vbn"], "bias run")
    lower = []
    for code in TRIM_CODES:
        fb, current = figures[f"fb_code{code}"], figures[f"divider_current_code{code}"]
        if not (0.5 < fb < 0.7 and current > 0):
            raise BenchError(f"divider at a false point at code {code}: FB {fb:.4g} V")
        lower.append(fb / current)
    parameters["rtop"] = (1.2 - figures["fb_code4"]) / figures["divider_current_code4"]
    fitted, residuals["trim"] = fit_trim(lower)
    parameters.update(fitted)
    for name in ("cff", "cc", "cout", "ibias"):
        parameters[name] = figures[name]

    # plates, junctions and gates on VOUT and FB
    parameters["cvout"] = (drain_to_ground + figures["cdivider_top"] - figures["cff"]
                           + figures["cmiller_out"] - figures["cc"])
    parameters["cfb"] = fb_to_ground + figures["cdivider_fb"] - figures["cff"]

    # route loads of the top level; INP is FB there
    routes = route_loads()
    parameters["cota"] += routes["GATE"]
    parameters["cfb"] += routes["FB"] + routes.get("INP", 0.0)
    parameters["cvout"] += routes["VOUT"]
    return parameters, residuals


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
ROUTE = re.compile(r"^\s*(cw_\w+)\s+(\w+)\s+VSS\s+([0-9.]+)([fpnum]?)\s*$", re.IGNORECASE)


def route_loads(path=CORE):
    """Capacitance of the routes between cells in the top level, summed by net."""
    loads = {}
    for line in Path(path).read_text().splitlines():
        match = ROUTE.match(line)
        if match:
            net = match.group(2).upper()
            loads[net] = loads.get(net, 0.0) + float(match.group(3)) * SUFFIXES.get(match.group(4).lower(), 1.0)
    if not {"GATE", "FB", "VOUT"} <= loads.keys():
        raise BenchError(f"{path} gives no route load on GATE, FB or VOUT")
    return loads


def check_vbn(level, where):
    if not 0.3 < level < 0.8:
        raise BenchError(f"{where}: VBN at {level:.3f} V, so the bias cell is not at its operating point")


def model_card(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return "\n".join(f"+ {name}={parameters[name]:.9g}" for name in PARAMETERS)


def model_text(template, site, title, parameters, osdi, **values):
    return template.format(title=title, vdd=site["vdd"], parameters=model_card(parameters), osdi=osdi, root=ROOT,
                           **values)


def trim_levels():
    """The register's level sources: each bit's edge takes TRIM_EDGE, and TRIM1 and TRIM2 follow
    TRIM0 by one and two edges, as a register's outputs skew."""
    lines = []
    for bit in range(3):
        points = ["0 0"]
        for code in TRIM_CODES[1:]:
            before, after = (code - 1) >> bit & 1, code >> bit & 1
            if before != after:
                change = TRIM_FIRST_END + (code - 1) * TRIM_HOLD + bit * TRIM_EDGE
                points += [f"{change:.9g} {before}", f"{change + TRIM_EDGE:.9g} {after}"]
        lines.append(f"vlevel{bit} level{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def trim_values(table):
    stop = TRIM_FIRST_END + TRIM_CODES[-1] * TRIM_HOLD
    return {"levels": trim_levels(), "stop": f"{stop:.9g}", "bias_from": f"{stop - 10e-6:.9g}", "table": table}


def trim_vout(folder, table, what):
    """VOUT at the end of each code's plateau."""
    data = read_wrdata(folder / table, ("vout",))
    levels = []
    for code in TRIM_CODES:
        end = TRIM_FIRST_END + code * TRIM_HOLD
        levels.append(plateau(data["x"], data["vout"], end - TRIM_WINDOW, end, f"{what} at code {code}"))
        check_regulated(levels[-1], f"{what} VOUT at code {code}")
    return levels


def prepare(site):
    """Empty the corner's folder of old tables and compile the model into it."""
    folder = site["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    return compile_model(folder)


def step_undershoot(folder, table):
    data = read_wrdata(folder / table, STEP_NAMES)
    edge = float(np.median(data["edge"]))
    return undershoot(data["x"], data["vout"], RISE_START, RISE_START + edge, FALL_START)


def abandon(run):
    """Stop a run that is still going, and close its log."""
    _, process, log = run
    if process.poll() is None:
        process.kill()
        process.wait()
    log.close()


def main():
    began = time.monotonic()
    try:
        site = corner()
        folder = site["folder"]
        osdi = prepare(site)

        # the transistors' load step and trim codes run beside the block runs
        background = [start(folder, "transistor_step",
                            deck_text(decks.TRANSISTOR_STEP, site, "TOULA load step, transistors")),
                      start(folder, "transistor_trim",
                            deck_text(decks.TRANSISTOR_TRIM, site, "TOULA trim codes, transistors",
                                      **trim_values("transistor_trim.txt")))]
        try:
            parameters, residuals = characterise(site)

            model_deck = model_text(decks.MODEL_TRIM, site, "TOULA trim codes, model", parameters, osdi,
                                    **trim_values("model_trim.txt"))
            read_figures(simulate(folder, "model_trim", model_deck), ())
            model_codes = trim_vout(folder, "model_trim.txt", "model")

            finish(folder, background[0])
            transistor_dip = step_undershoot(folder, "load_step.txt")
            (folder / "load_step.txt").rename(folder / "transistor_step.txt")

            model_deck = model_text(decks.MODEL_STEP, site, "TOULA load step, model", parameters, osdi,
                                    edge="5u", heavy="2m")
            read_figures(simulate(folder, "model_step", model_deck), ())
            model_dip = step_undershoot(folder, "load_step.txt")

            log = finish(folder, background[1])
            check_vbn(read_figures(log, ("vbn",))["vbn"], "transistors' trim run")
            transistor_codes = trim_vout(folder, "transistor_trim.txt", "transistors'")
        finally:
            for run in background:
                abandon(run)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"undershoot_error_pct = {abs(model_dip - transistor_dip) / transistor_dip * 100:.6g}")
    print(f"model_undershoot_mv = {model_dip * 1e3:.6g}")
    print(f"undershoot_mv = {transistor_dip * 1e3:.6g}")
    errors = [abs(model - transistors) for model, transistors in zip(model_codes, transistor_codes)]
    print(f"trim_model_error_mv = {max(errors) * 1e3:.6g}")
    for code, (model, transistors) in enumerate(zip(model_codes, transistor_codes)):
        print(f"model_vout_code{code}_v = {model:.6g}")
        print(f"vout_code{code}_v = {transistors:.6g}")
    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    for name, value in residuals.items():
        print(f"fit_rms_{name} = {value:.4g}")
    print(f"run_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
