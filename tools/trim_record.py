"""Page of the production trim on simulated dies, from what the trim bench printed for each die."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import record_page  # noqa: E402

BENCH = "trim"
CORNERS = {"tt": "tt, 27 °C, 1.8 V", "ss_cold": "ss, -20 °C, 1.62 V, high R and C",
           "ss_hot": "ss, 85 °C, 1.62 V, high R and C", "ff_hot": "ff, 85 °C, 1.98 V, low R and C"}
FIGURES = ("vout_test_v", "code", "code_wanted", "clipped", "trim_error_mv")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
CODES = range(8)


def read_die(path):
    """Figures of one die from its command log, or the reason there are none."""
    path = Path(path)
    if not path.is_file():
        return None, f"no log at {path}"
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            return None, f"unread line: {line.strip()}"
        if not math.isfinite(value):
            return None, f"not a finite figure: {line.strip()}"
        figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        last = path.read_text(errors="replace").strip().splitlines()[-1:] or ["empty log"]
        return None, f"no {', '.join(missing)}: {last[0]}"
    return figures, None


def dies(folder):
    """Every sample folder of the bench, by corner: (sample, figures or None, failure or None)."""
    found = {}
    for sample_folder in sorted((Path(folder) / "spec" / BENCH).glob("*_sample_*")):
        match = SAMPLE_FOLDER.match(sample_folder.name)
        if not match or match.group(1) not in CORNERS:
            continue
        figures, failure = read_die(sample_folder / "command.log")
        found.setdefault(match.group(1), []).append((int(match.group(2)), figures, failure))
    return {corner: sorted(found[corner]) for corner in CORNERS if corner in found}


def corner_lines(corner, rows):
    measured = [figures for _, figures, _ in rows if figures]
    lines = [f"## {corner}", "", f"{CORNERS[corner]}. {len(rows)} dies, {len(measured)} with figures.", ""]
    if not measured:
        return lines
    errors = [figures["trim_error_mv"] for figures in measured]
    readings = [figures["vout_test_v"] for figures in measured]
    clipped = sum(int(figures["clipped"]) for figures in measured)
    worst = max(range(len(measured)), key=lambda index: errors[index])
    lines += ["| Figure | Value |", "|---|---|",
              f"| VOUT read at code 4 | {min(readings):.4f} V to {max(readings):.4f} V |",
              f"| Error after trim, worst | {errors[worst]:.2f} mV (die {rows[worst][0]}) |",
              f"| Error after trim, mean | {sum(errors) / len(errors):.2f} mV |",
              f"| Dies clipped at code 0 or 7 | {clipped} |", "",
              "| Code | " + " | ".join(str(code) for code in CODES) + " |",
              "|---|" + "---|" * len(CODES),
              "| Dies | " + " | ".join(str(sum(int(figures["code"]) == code for figures in measured))
                                    for code in CODES) + " |", ""]
    return lines


def page(folder, command, date, seconds, status):
    found = dies(folder)
    lines = ["# Production trim on simulated dies", "",
             "Each die is a corner's process with one fixed-seed mismatch draw. The `trim` bench reads its",
             "VOUT at code 4 at 27 °C, 1.8 V and 150 µA, chooses the code with `toula.trim.choose_code`,",
             "and then runs the same die with that code at the corner's own temperature and supply at",
             "10 µA, 100 µA, 1 mA and 2 mA. The error after trim is the worst of |VOUT - 1.2 V| there.",
             "The figures come from the transistors, with the four drawn cells extracted.", "",
             f"The run began on {date}, took {seconds} s and exited with status {status}.",
             "`make trim_record` ran it and then `tools/trim_record.py`, which wrote this page.", "",
             "```", command, "```", ""]
    failures = []
    for corner in CORNERS:
        rows = found.get(corner, [])
        if not rows:
            failures.append((corner, "-", "no die was run"))
            continue
        lines += corner_lines(corner, rows)
        failures += [(corner, sample, failure) for sample, _, failure in rows if failure]
    lines += record_page.failure_section(("Corner", "Die", "Failure"), failures,
                                         "None: every die at the four corners gave its figures.")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    return record_page.run(page, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
