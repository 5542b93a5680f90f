"""Page of the trim code sweep, from the figures that the trim_sweep bench printed at each load and corner."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import record_page  # noqa: E402

BENCH = "trim_sweep"
CORNERS = {"tt": "tt, 27 °C, 1.8 V", "ss_cold": "ss, -20 °C, 1.62 V, high R and C",
           "ss_hot": "ss, 85 °C, 1.62 V, high R and C", "ff_hot": "ff, 85 °C, 1.98 V, low R and C"}
LOADS = {0.0: "no load", 10e-6: "10 µA", 2e-3: "2 mA"}
CODES = range(8)
PAIRS = [(old, new) for old in CODES for new in CODES if old != new]
REST_LIMIT_NA = 50
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def load_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([mun]?)", text)
    if not match:
        raise ValueError(f"unread load {text}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def figure_name(kind, pair):
    unit = "na" if kind == "pull" else "mv"
    return f"{kind}_{pair[0]}_{pair[1]}_{unit}"


def read_post(path):
    """Figures and failures from one run's post log; every line is either a figure or a failure."""
    path = Path(path)
    if not path.is_file():
        return {}, [f"no post log at {path}"]
    figures, failures = {}, []
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        if not text:
            continue
        match = FIGURE_LINE.match(text)
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            failures.append(text)
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
        else:
            failures.append(f"not a finite figure: {text}")
    missing = [figure_name(kind, pair) for kind in ("pull", "overshoot", "undershoot") for pair in PAIRS
               if figure_name(kind, pair) not in figures]
    if missing:
        failures.append(f"{len(missing)} figures missing, {missing[0]} the first")
    return figures, failures


def runs(folder, corner):
    """Run folders of a corner by load, and failures for loads that did not run."""
    found, failures = {}, []
    for run in sorted((Path(folder) / "spec" / BENCH).glob(f"{corner}_iload_*")):
        try:
            found[load_value(run.name.split("_iload_", 1)[1])] = run
        except ValueError as error:
            failures.append(str(error))
    for load, words in LOADS.items():
        if not any(math.isclose(load, value, rel_tol=1e-9, abs_tol=1e-12) for value in found):
            failures.append(f"no run at {words}")
    return {load: run for value, run in found.items() for load in LOADS
            if math.isclose(load, value, rel_tol=1e-9, abs_tol=1e-12)}, failures


def worst(figures, kind):
    named = [(figures[figure_name(kind, pair)], pair) for pair in PAIRS if figure_name(kind, pair) in figures]
    return max(named) if named else None


def cell(found, digits, unit):
    if found is None:
        return "failed", ""
    value, pair = found
    return f"{value:.{digits}f} {unit}", f"{pair[0]} to {pair[1]}"


def page(folder, command, date, seconds, status):
    rows, failures, above = [], [], []
    for corner in CORNERS:
        found, missing = runs(folder, corner)
        failures += [(corner, "", failure) for failure in missing]
        for load, words in LOADS.items():
            if load not in found:
                continue
            figures, problems = read_post(found[load] / "post.log")
            failures += [(corner, words, problem) for problem in problems]
            pull = cell(worst(figures, "pull"), 2, "nA")
            rise = cell(worst(figures, "overshoot"), 2, "mV")
            fall = cell(worst(figures, "undershoot"), 2, "mV")
            rows.append(f"| {corner} | {words} | {' | '.join(pull + rise + fall)} |")
            for pair in PAIRS:
                value = figures.get(figure_name("pull", pair))
                if value is not None and value > REST_LIMIT_NA:
                    above.append(f"| {corner} | {words} | {pair[0]} to {pair[1]} | {value:.1f} nA |")
    lines = ["# Trim code sweep", "",
             "The `trim_sweep` bench writes every ordered pair of the eight trim codes once, each as a single",
             "write from one code to the other, 20 µs after the one before, in one transient per load and",
             "corner. The register starts at code 4 and the codes follow an Eulerian circuit of all 56 pairs.",
             "Each bit is driven through 10 kΩ with 2 ns edges, TRIM1 2 ns and TRIM2 4 ns after TRIM0. The",
             "bench has no row, so sign-off does not run it and these figures gate nothing.", "",
             f"The run began on {date}, took {seconds} s on three cores and exited with status {status}.",
             "`make trim_sweep` ran it and then `tools/trim_sweep.py`, which wrote this page from the",
             "figures that the bench printed.", "",
             "```", command, "```", "",
             "The pull-down peak is the largest drain current of the dip comparator's pull-down from a write",
             "to the next one. The levels of a write are VOUT's means over the microsecond before it and the",
             "microsecond before the next write. Overshoot is how far VOUT rises above the higher of the two,",
             "and undershoot how far it falls below the lower.", "",
             "## Worst pairs", "",
             "| Corner | Load | Pull-down peak | Pair | Overshoot | Pair | Undershoot | Pair |",
             "|---|---|---|---|---|---|---|---|"] + rows
    corners = ", ".join(f"{name} ({words})" for name, words in CORNERS.items())
    lines += ["", f"The corners are {corners}."]
    lines += ["", f"## Writes above {REST_LIMIT_NA} nA", ""]
    if above:
        lines += ["| Corner | Load | Pair | Pull-down peak |", "|---|---|---|---|"] + above
    else:
        lines.append(f"None: no write drove the pull-down above the {REST_LIMIT_NA} nA rest limit.")
    lines += [""] + record_page.failure_section(("Corner", "Load", "Failure"), failures,
                                                "None: every load and corner gave all 168 figures.")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    return record_page.run(page, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
