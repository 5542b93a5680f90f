import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import trim_record  # noqa: E402

GOOD = """vout_test_v = 1.1951
code = 5
code_wanted = 5
clipped = 0
trim_error_mv = 3.5
"""


def die(folder, corner, sample, text):
    path = folder / "spec" / "trim" / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    if text is not None:
        (path / "command.log").write_text(text)


def test_histogram_and_worst_die(tmp_path):
    die(tmp_path, "tt", 1, GOOD)
    die(tmp_path, "tt", 2, GOOD.replace("code = 5", "code = 3").replace("3.5", "6.25"))
    die(tmp_path, "tt", 3, GOOD.replace("clipped = 0", "clipped = 1").replace("3.5", "1.0"))
    found = trim_record.dies(tmp_path)
    lines = trim_record.corner_lines("tt", found["tt"])
    assert "| Dies | 0 | 0 | 0 | 1 | 0 | 2 | 0 | 0 |" in lines
    assert "| Error after trim, worst | 6.25 mV (die 2) |" in lines
    assert "| Dies clipped at code 0 or 7 | 1 |" in lines


def test_missing_and_garbled_logs_are_failures(tmp_path):
    die(tmp_path, "tt", 1, None)
    die(tmp_path, "tt", 2, GOOD.replace("3.5", "three"))
    die(tmp_path, "tt", 3, "trim bench: ngspice failed\n")
    die(tmp_path, "tt", 4, GOOD.replace("3.5", "nan"))
    rows = trim_record.dies(tmp_path)["tt"]
    assert [figures for _, figures, _ in rows] == [None] * 4
    assert all(failure for _, _, failure in rows)


def test_corner_without_dies_is_a_failure(tmp_path):
    die(tmp_path, "tt", 1, GOOD)
    _, failures = trim_record.page(tmp_path, "command", "date", 1, 0)
    assert {corner for corner, _, _ in failures} == {"ss_cold", "ss_hot", "ff_hot"}
