import importlib.util
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "trim_sweep.py"


def sweep_tool():
    spec = importlib.util.spec_from_file_location("trim_sweep_page", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_post(folder, figures, extra=()):
    folder.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in figures.items()] + list(extra)
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def flat_figures(tool):
    return {tool.figure_name(kind, pair): 0.5 for kind in ("pull", "overshoot", "undershoot") for pair in tool.PAIRS}


def test_page_names_the_worst_pair_in_either_order(tmp_path):
    tool = sweep_tool()
    runs = tmp_path / "spec" / "trim_sweep"
    for corner in tool.CORNERS:
        for name, (first, second) in (("0.0", (120.0, 80.0)), ("10u", (80.0, 120.0)), ("2m", (1.0, 2.0))):
            figures = flat_figures(tool)
            figures["pull_0_7_na"], figures["pull_7_0_na"] = first, second
            figures["overshoot_3_5_mv"] = 4.25
            figures["undershoot_6_1_mv"] = 3.5
            write_post(runs / f"{corner}_iload_{name}", figures)
    text, failures = tool.page(tmp_path, "signoff sim", "today", 60, 0)
    assert failures == []
    assert "| tt | no load | 120.00 nA | 0 to 7 | 4.25 mV | 3 to 5 | 3.50 mV | 6 to 1 |" in text
    assert "| tt | 10 µA | 120.00 nA | 7 to 0 |" in text
    assert "| ff_hot | 2 mA | 2.00 nA | 7 to 0 |" in text
    assert "| ss_cold | no load | 7 to 0 | 80.0 nA |" in text


def test_page_records_missing_runs_and_garbled_figures(tmp_path):
    tool = sweep_tool()
    runs = tmp_path / "spec" / "trim_sweep"
    figures = flat_figures(tool)
    del figures["undershoot_2_4_mv"]
    figures["pull_1_2_na"] = "nan"
    write_post(runs / "tt_iload_0.0", figures, ["no figure: VOUT after the write at 0.0003 s is 1.8000 V"])
    text, failures = tool.page(tmp_path, "signoff sim", "today", 60, 1)
    reasons = [failure for _, _, failure in failures]
    assert any("not a finite figure" in reason for reason in reasons)
    assert any(reason.startswith("no figure: VOUT") for reason in reasons)
    assert any("figures missing" in reason for reason in reasons)
    assert any(reason == "no run at 10 µA" for reason in reasons)
    assert sum(reason == "no run at no load" for reason in reasons) == len(tool.CORNERS) - 1
    assert tool.main(["--folder", str(tmp_path), "--command", "c", "--date", "d", "--seconds", "1",
                      "--status", "0", "--output", str(tmp_path / "page.md")]) == 1
