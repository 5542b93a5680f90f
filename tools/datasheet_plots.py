"""Datasheet curves at the typical corner, from signoff sim runs of the regulator's benches."""

import argparse
import io
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import EngFormatter
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from toula import post  # noqa: E402
from toula.measure import MeasureError, middlebrook  # noqa: E402
from toula.waves import read_wrdata  # noqa: E402

CONFIG = "signoff/toula.toml"
CORNER = "tt"
CORNER_TEXT = "tt, 27 °C, 1.8 V"
OUT = ROOT / "doc" / "datasheet"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
MAX_BYTES = 60_000

# benches and the loads they run at; None runs the bench's own load
RUNS = {
    "regulation": None,
    "stability": ["0", "10u", "2m"],
    "load_step": None,
    "supply_rejection": None,
    "power_up": ["10u", "2m"],
    "noise": ["10u", "2m"],
    "vout_temperature": ["10u", "2m"],
    "line_regulation": ["10u", "2m"],
}

NUMBER = r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# as in bench/regulation.sp
REGULATION_LIGHT = (90e-6, 100e-6)
REGULATION_FULL = (440e-6, 450e-6)

# as in bench/power_up.sp
POWER_UP_FINAL = (180e-6, 200e-6)


class PlotError(RuntimeError):
    """A run or a table that a plot needs is missing or unusable."""


def spice_number(text):
    match = re.fullmatch(NUMBER, text.strip().lower())
    if not match:
        raise PlotError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def load_text(amps):
    if amps == 0:
        return "no load"
    return EngFormatter(sep=" ").format_eng(amps) + "A"


# runs

def bench_folder(bench):
    return ROOT / "build" / "signoff" / f"toula.sim.{bench}" / "spec" / bench


def run_bench(bench, loads):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", "-j", "2"]
    if loads:
        command += ["--at", "iload=" + ",".join(loads)]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if not line.startswith("Not a sign-off"):
            print("  " + line)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise PlotError(f"signoff sim {bench} exited with {result.returncode}")


def run_folders(bench, loads):
    """Run folder of each load, or of the bench's own load under the key None."""
    folder = bench_folder(bench)
    if not loads:
        single = folder / CORNER
        if not single.is_dir():
            raise PlotError(f"no run folder {single.relative_to(ROOT)}")
        return {None: single}

    # signoff writes 0 as 0.0 in the folder's name, so match by value
    found = {}
    if folder.is_dir():
        for path in folder.iterdir():
            match = re.fullmatch(rf"{CORNER}_iload_({NUMBER})", path.name)
            if path.is_dir() and match:
                found[spice_number(match.group(1))] = path
    folders = {}
    for load in loads:
        amps = spice_number(load)
        if amps not in found:
            raise PlotError(f"no run folder for iload={load} under {folder.relative_to(ROOT)}")
        folders[amps] = found[amps]
    return folders


def table(folder, name, columns):
    try:
        return read_wrdata(folder / name, columns)
    except MeasureError as error:
        raise PlotError(f"{error} (see {(folder / 'run.log').relative_to(ROOT)})") from None


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise PlotError(f"fewer than two points between {start * 1e6:g} and {stop * 1e6:g} us")
    return float(np.mean(value[inside]))


def value_at(scale, value, at):
    match = np.flatnonzero(np.isclose(scale, at, rtol=0, atol=1e-6))
    if match.size != 1:
        raise PlotError(f"the table has no single row at {at:g}")
    return float(value[match[0]])


def log_interpolate(frequency, value, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise PlotError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), value))


# figures

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)
    return figure, axes


def finish(figure, axes, xlabel, ylabel, title, name, grid="major", legend_size=8, legend_loc="best"):
    """Labels, grid and legend of a single-axes curve, then the file; legend_size None draws no legend."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which=grid, alpha=0.3)
    if legend_size is not None:
        axes.legend(fontsize=legend_size, loc=legend_loc)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, name)


def save(figure, name):
    """Write a palette PNG, which keeps a line plot well under the size limit."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    path = OUT / name
    image.save(path, format="PNG", optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over {MAX_BYTES}")
    print(f"  wrote {path.relative_to(ROOT)}, {image.width} x {image.height} px, {size} bytes")


def regulation(folders):
    folder = folders[None]
    data = table(folder, "regulation.txt", ("vout", "load"))
    time, vout, load = data["x"], data["vout"], data["load"]
    light = window_mean(time, vout, *REGULATION_LIGHT)
    full = window_mean(time, vout, *REGULATION_FULL)

    ramp = (time >= REGULATION_LIGHT[0]) & (load >= 9.99e-6)
    figure, axes = new_figure()
    axes.semilogx(load[ramp], vout[ramp] * 1e3, color="tab:blue", label="along the ramp")
    axes.plot([10e-6, 2e-3], [light * 1e3, full * 1e3], "o", color="tab:red", markersize=4, label="settled")
    axes.xaxis.set_major_formatter(EngFormatter(unit="A"))
    finish(figure, axes, "load current", "VOUT (mV)",
           f"Load regulation along a slow load ramp\nbench regulation, {CORNER_TEXT}", "load_regulation.png",
           grid="both")
    return [f"VOUT {light:.4f} V at 10 uA, {full:.4f} V at 2 mA, {(light - full) * 1e3:.2f} mV apart"]


def stability(folders):
    figure, (gain_axes, phase_axes) = new_figure(2, 1, sharex=True)
    lines = []
    for amps, folder in folders.items():
        data = table(folder, "stability.txt", post.LOOP_NAMES)
        loop = middlebrook(data["vf_re"] + 1j * data["vf_im"], data["vr_re"] + 1j * data["vr_im"],
                           data["if_re"] + 1j * data["if_im"], data["ir_re"] + 1j * data["ir_im"])
        try:
            figures = post.stability(folder)
        except MeasureError as error:
            raise PlotError(f"{folder.relative_to(ROOT)}: {error}") from None
        frequency = data["x"]
        label = f"{load_text(amps)}, PM {figures['pm_deg']:.1f}° at {figures['crossover_khz']:.0f} kHz"
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=label)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
        lines.append(f"{load_text(amps)}: |T| {20 * np.log10(abs(loop[0])):.1f} dB at {frequency[0]:g} Hz, "
                     f"phase margin {figures['pm_deg']:.1f} deg at {figures['crossover_khz']:.1f} kHz")

    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase of T (°)")
    phase_axes.set_xlabel("frequency")
    phase_axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="major", alpha=0.3)
    gain_axes.legend(fontsize=7, loc="lower left")
    gain_axes.set_title(f"Loop gain, FB to INP\nbench stability, {CORNER_TEXT}", fontsize=10)
    figure.tight_layout()
    save(figure, "loop_gain.png")
    return lines


def load_step(folders):
    folder = folders[None]
    data = table(folder, "load_step.txt", post.STEP_NAMES)
    try:
        figures = post.load_step(folder)
    except MeasureError as error:
        raise PlotError(f"{folder.relative_to(ROOT)}: {error}") from None
    time, vout = data["x"], data["vout"]
    edge = float(np.median(data["edge"]))

    figure, (rise_axes, fall_axes) = new_figure(1, 2, sharey=True)
    panels = [
        (rise_axes, post.RISE_START, "10 µA to 2 mA", f"undershoot {figures['undershoot_mv']:.1f} mV"),
        (fall_axes, post.FALL_START, "2 mA to 10 µA", f"overshoot {figures['fall_overshoot_mv']:.1f} mV"),
    ]
    for axes, start, step, figure_text in panels:
        shown = (time >= start - 5e-6) & (time <= start + 30e-6)
        axes.plot((time[shown] - start) * 1e6, vout[shown], color="tab:blue")
        axes.axvspan(0, edge * 1e6, color="tab:orange", alpha=0.15)
        axes.set_xlabel("time from the edge (µs)")
        axes.set_title(f"{step} in {edge * 1e6:g} µs\n{figure_text}", fontsize=9)
        axes.grid(True, alpha=0.3)
    rise_axes.set_ylabel("VOUT (V)")
    figure.suptitle(f"Load step, bench load_step, {CORNER_TEXT}", fontsize=10)
    figure.tight_layout()
    save(figure, "load_step.png")
    return [f"undershoot {figures['undershoot_mv']:.1f} mV, settling {figures['settle_us']:.2f} us, "
            f"overshoot on the falling edge {figures['fall_overshoot_mv']:.1f} mV, edges {edge * 1e6:g} us"]


def supply_rejection(folders):
    folder = folders[None]
    data = table(folder, "supply_rejection.txt", ("rejection",))
    frequency, rejection = data["x"], data["rejection"]
    figures = {at: log_interpolate(frequency, rejection, at) for at in (1e3, 100e3)}

    figure, axes = new_figure()
    axes.semilogx(frequency, rejection, color="tab:blue")
    axes.plot(list(figures), list(figures.values()), "o", color="tab:red", markersize=4)
    for at, value in figures.items():
        axes.annotate(f"{value:.1f} dB", (at, value), textcoords="offset points", xytext=(6, 6), fontsize=8)
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    finish(figure, axes, "frequency", "supply rejection (dB)",
           f"Supply rejection at 2 mA\nbench supply_rejection, {CORNER_TEXT}", "supply_rejection.png",
           grid="both", legend_size=None)
    worst = int(np.argmin(rejection))
    return [f"rejection {figures[1e3]:.1f} dB at 1 kHz, {figures[100e3]:.1f} dB at 100 kHz, "
            f"{rejection[0]:.1f} dB at {frequency[0]:g} Hz, least {rejection[worst]:.1f} dB at {frequency[worst]:.3g} Hz"]


def power_up(folders):
    figure, axes = new_figure()
    lines = []
    supply_drawn = False
    for amps, folder in folders.items():
        data = table(folder, "power_up.txt", ("vout", "vin"))
        time, vout, vin = data["x"], data["vout"], data["vin"]
        final = window_mean(time, vout, *POWER_UP_FINAL)
        peak = int(np.argmax(vout))
        outside = np.flatnonzero(np.abs(vout - final) > 0.02 * final)
        if outside.size == 0 or outside[-1] + 1 >= len(time):
            raise PlotError(f"{folder.relative_to(ROOT)}: VOUT never settles within 2 % of {final:.4f} V")
        settled = time[outside[-1] + 1]
        if not supply_drawn:
            axes.plot(time * 1e6, vin, color="grey", linewidth=0.8, label="VIN")
            supply_drawn = True
        axes.plot(time * 1e6, vout, label=f"VOUT at {load_text(amps)}")
        lines.append(f"{load_text(amps)}: peak VOUT {vout[peak]:.5f} V, final {final:.5f} V, "
                     f"{(vout[peak] - final) * 1e3:.2f} mV above it, within 2 % from {settled * 1e6:.1f} us")

    axes.set_xlim(0, 60)
    finish(figure, axes, "time (µs)", "voltage (V)",
           f"Power-up, 10 µs supply ramp, resistive load\nbench power_up, {CORNER_TEXT}", "power_up.png",
           legend_loc="lower right")
    return lines


def noise(folders):
    figure, axes = new_figure()
    lines = []
    for amps, folder in folders.items():
        data = table(folder, "noise.txt", post.NOISE_NAMES)
        frequency, density, quiet = data["x"], data["density"], data["quiet_divider"]
        try:
            figures = post.noise(folder)
        except MeasureError as error:
            raise PlotError(f"{folder.relative_to(ROOT)}: {error}") from None
        total, quiet_total = figures["noise_uv"], figures["noise_quiet_divider_uv"]
        spot = {at: log_interpolate(frequency, density, at) for at in (1e3, 10e3)}

        curve, = axes.loglog(frequency, density * 1e9, label=f"{load_text(amps)}, {total:.1f} µV rms")
        axes.loglog(frequency, quiet * 1e9, "--", color=curve.get_color(), linewidth=0.8,
                    label=f"{load_text(amps)}, divider bodies quiet, {quiet_total:.1f} µV rms")
        axes.plot(list(spot), [value * 1e9 for value in spot.values()], "o", color=curve.get_color(), markersize=4)
        lines.append(f"{load_text(amps)}: {total:.2f} uV rms from 10 Hz to 100 kHz "
                     f"({quiet_total:.2f} uV with the divider bodies quiet), "
                     f"{spot[1e3] * 1e9:.1f} nV/rtHz at 1 kHz, {spot[10e3] * 1e9:.1f} nV/rtHz at 10 kHz")

    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    finish(figure, axes, "frequency", "VOUT noise density (nV/√Hz)",
           f"Output noise, divider thermal noise added back\nbench noise, {CORNER_TEXT}", "noise.png",
           grid="both", legend_size=7, legend_loc="lower left")
    return lines


def vout_temperature(folders):
    figure, axes = new_figure()
    lines = []
    for amps, folder in folders.items():
        data = table(folder, "vout_temperature.txt", ("vout_level",))
        temperature, vout = data["x"], data["vout_level"]
        ends = {at: value_at(temperature, vout, at) for at in (-20, 27, 85)}
        span = float(np.ptp(vout))
        axes.plot(temperature, vout * 1e3, "o-", markersize=3, label=f"{load_text(amps)}, span {span * 1e3:.2f} mV")
        lines.append(f"{load_text(amps)}: VOUT {ends[-20]:.5f} V at -20 C, {ends[27]:.5f} V at 27 C, "
                     f"{ends[85]:.5f} V at 85 C, span {span * 1e3:.3f} mV")

    finish(figure, axes, "temperature (°C)", "VOUT (mV)",
           "VOUT against temperature, VREF held at 0.6 V\nbench vout_temperature, tt, 1.8 V", "vout_temperature.png")
    return lines


def line_regulation(folders):
    figure, axes = new_figure()
    lines = []
    for amps, folder in folders.items():
        data = table(folder, "line_regulation.txt", ("vout",))
        vin, vout = data["x"], data["vout"]
        if np.any(np.diff(vin) <= 0):
            raise PlotError(f"{folder.relative_to(ROOT)}: VIN does not rise from plateau to plateau")
        change = float(vout[-1] - vout[0])
        axes.plot(vin, vout * 1e3, "o-", markersize=3, label=f"{load_text(amps)}, {change * 1e3:+.2f} mV")
        lines.append(f"{load_text(amps)}: VOUT {vout[0]:.5f} V at VIN {vin[0]:.3f} V, {vout[-1]:.5f} V at "
                     f"{vin[-1]:.3f} V, {change * 1e3:+.3f} mV")

    finish(figure, axes, "VIN at the pin (V)", "VOUT (mV)",
           "Line regulation, settled supply plateaus\nbench line_regulation, tt, 27 °C", "line_regulation.png")
    return lines


PLOTS = {
    "regulation": regulation,
    "stability": stability,
    "load_step": load_step,
    "supply_rejection": supply_rejection,
    "power_up": power_up,
    "noise": noise,
    "vout_temperature": vout_temperature,
    "line_regulation": line_regulation,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from-runs", action="store_true", help="plot the runs already in build/signoff")
    parser.add_argument("--only", nargs="+", choices=list(RUNS), metavar="BENCH", help="these benches alone")
    arguments = parser.parse_args()
    benches = arguments.only or list(RUNS)

    OUT.mkdir(parents=True, exist_ok=True)
    summary = []
    try:
        for bench in benches:
            loads = RUNS[bench]
            if not arguments.from_runs:
                run_bench(bench, loads)
            lines = PLOTS[bench](run_folders(bench, loads))
            summary += [f"{bench}: {line}" for line in lines]
    except PlotError as error:
        sys.exit(f"datasheet plots: {error}")

    print("\nread off the runs at " + CORNER)
    for line in summary:
        print("  " + line)


if __name__ == "__main__":
    main()
