"""Page of the model's records, from the figures that the model_records bench printed at each corner."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import record_page  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from toula import records  # noqa: E402

BENCH = "model_records"
CORNERS = {"tt": "tt, 27 °C, 1.8 V", "ss_cold": "ss, -20 °C, 1.62 V, high R and C",
           "ss_hot": "ss, 85 °C, 1.62 V, high R and C", "ff_hot": "ff, 85 °C, 1.98 V, low R and C"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE_PREFIX = "model records:"

# transistor figures as the overview reports them, with the run that made each
SIGNOFF = "sign-off"
MODEL_BENCH = "model bench"
FAST_STEP = "load_step_fast"
TRANSISTORS = {
    ("tt", records.edge_name(1)): ("142 mV", FAST_STEP),
    ("tt", records.edge_name(5)): ("80.97 mV", MODEL_BENCH),
    ("ss_cold", records.edge_name(5)): ("80.17 mV", MODEL_BENCH),
    ("ss_hot", records.edge_name(5)): ("94.51 mV", MODEL_BENCH),
    ("ff_hot", records.edge_name(5)): ("81.06 mV", MODEL_BENCH),
    ("tt", "model_psrr_1khz_db"): ("43.4 dB", SIGNOFF),
    ("ss_cold", "model_psrr_1khz_db"): ("40.0 dB", SIGNOFF),
    ("tt", "model_load_regulation_mv"): ("6.54 mV", SIGNOFF),
    ("ss_hot", "model_load_regulation_mv"): ("7.34 mV", SIGNOFF),
}
for corner_name in CORNERS:
    if (corner_name, records.edge_name(5)) in TRANSISTORS:
        TRANSISTORS[corner_name, records.step_name(2)] = TRANSISTORS[corner_name, records.edge_name(5)]


def frequency_text(frequency):
    return f"{frequency / 1e3:g} kHz" if frequency < 1e6 else f"{frequency / 1e6:g} MHz"


def describe(name):
    """Words and unit for a figure's row."""
    for edge in records.EDGES_US:
        if name == records.edge_name(edge):
            return f"Undershoot, 10 µA to 2 mA in {edge:g} µs", "mV", 1
    for heavy in records.STEPS_MA:
        if name == records.step_name(heavy):
            return f"Undershoot, 10 µA to {heavy:g} mA in {records.STEP_EDGE_US:g} µs", "mV", 1
    for frequency, figure in zip(records.REJECTION_HZ, records.rejection_names()):
        if name == figure:
            return f"Supply rejection at 2 mA, {frequency_text(frequency)}", "dB", 1
    for load, figure in zip(records.LOADS_UA, records.load_names()):
        if name == figure:
            return f"VOUT at {load:g} µA" if load < 1000 else f"VOUT at {load / 1000:g} mA", "V", 4
    if name == "model_load_regulation_mv":
        return "Load regulation, VOUT at 10 µA less VOUT at 2 mA", "mV", 2
    raise KeyError(name)


def read_printed(path):
    """Figures and failures from a corner's command log; every line is either one or the other."""
    path = Path(path)
    if not path.is_file():
        return {}, [f"no log at {path}"]
    figures, failures = {}, []
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith(FAILURE_PREFIX):
            failures.append(text[len(FAILURE_PREFIX):].strip())
            continue
        match = FIGURE_LINE.match(text)
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            failures.append(f"unread line: {text}")
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
        else:
            failures.append(f"not a finite figure: {text}")
    missing = [name for name in records.figure_names() if name not in figures]
    if missing:
        failures.append(f"no figure for {', '.join(missing)}")
    return figures, failures


def corner_table(corner, figures):
    lines = ["| Figure | Model | Transistors |", "|---|---|---|"]
    for name in records.figure_names():
        words, unit, digits = describe(name)
        model = f"{figures[name]:.{digits}f} {unit}" if name in figures else "failed"
        transistors = TRANSISTORS.get((corner, name))
        beside = f"{transistors[0]} ({transistors[1]})" if transistors else ""
        lines.append(f"| {words} | {model} | {beside} |")
    return lines


def page(folder, command, date, seconds, status):
    lines = ["# Records of the Verilog-A model", "",
             "These figures come from the Verilog-A model of the whole regulator, not from the transistors.",
             "At each corner the `model_records` bench fits the model's parameters from block runs on the",
             "extracted core, as the `model` bench does, and then simulates the model alone. The bench has",
             "no row, so sign-off does not run it and these figures gate nothing.", "",
             f"The run that made them began on {date}, took {seconds} s on two cores and exited with",
             f"status {status}. `make records` ran it and then `tools/model_records.py`, which wrote this",
             "page from the figures that the bench printed at each corner.", "",
             "```", command, "```", "",
             "The transistors' figures beside them are the ones that the overview (TOULA) reports, each",
             f"with the run that made it. \"{SIGNOFF}\" is the CI run of its Results section, \"{MODEL_BENCH}\"",
             f"the transistors' step in the table of its Model section, and \"{FAST_STEP}\" the single run at tt",
             "named in its Load transient section. Where it gives no figure, the cell is empty.", ""]
    all_failures = []
    for corner, words in CORNERS.items():
        figures, failures = read_printed(Path(folder) / "spec" / BENCH / corner / "command.log")
        all_failures += [(corner, failure) for failure in failures]
        lines += [f"## {corner}", "", f"{words}."]
        if "run_s" in figures:
            lines[-1] += f" The bench took {figures['run_s']:.0f} s at this corner."
        lines += [""] + corner_table(corner, figures) + [""]
    lines += record_page.failure_section(("Corner", "Failure"), all_failures,
                                         "None: every simulation and fit at the four corners gave its figures.")
    return "\n".join(lines) + "\n", all_failures


def main(argv=None):
    return record_page.run(page, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
