import importlib.util
from pathlib import Path

import numpy as np
import pytest

from toula import records
from toula.measure import MeasureError

TOOL = Path(__file__).resolve().parent.parent / "tools" / "model_records.py"


def record_tool():
    spec = importlib.util.spec_from_file_location("model_records", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_figure_names_read_as_values():
    assert records.edge_name(0.2) == "model_undershoot_edge_0p2us_mv"
    assert records.edge_name(1) == "model_undershoot_edge_1us_mv"
    assert records.step_name(0.5) == "model_undershoot_step_0p5ma_mv"
    assert records.rejection_names() == ["model_psrr_1khz_db", "model_psrr_10khz_db", "model_psrr_100khz_db",
                                         "model_psrr_1mhz_db"]
    assert records.load_names()[:3] == ["model_vout_10ua_v", "model_vout_100ua_v", "model_vout_500ua_v"]
    assert len(set(records.figure_names())) == len(records.figure_names())


def test_the_shared_step_runs_once():
    runs = records.step_runs()
    assert len(runs) == 8
    assert runs[5, 2] == [records.edge_name(5), records.step_name(2)]


def test_rejection_is_read_on_a_log_scale():
    frequency = np.logspace(1, 7, 121)
    rejection = 60 - 20 * np.log10(frequency / 10)
    assert records.at_frequency(frequency, rejection, 1e3) == pytest.approx(20, abs=1e-9)
    assert records.at_frequency(frequency, rejection, 3e4) == pytest.approx(60 - 20 * np.log10(3e3), abs=1e-9)
    with pytest.raises(MeasureError):
        records.at_frequency(frequency, rejection, 1e8)


def test_load_outside_the_sweep_is_refused():
    load = np.arange(10e-6, 2e-3 + 1e-9, 10e-6)
    vout = 1.2 - 3 * load
    assert records.at_load(load, vout, 2e-3) == pytest.approx(1.2 - 6e-3)
    with pytest.raises(MeasureError):
        records.at_load(load, vout, 3e-3)


def test_record_page_lists_missing_and_garbled_figures(tmp_path):
    tool = record_tool()
    log = tmp_path / "command.log"
    names = records.figure_names()
    lines = [f"{name} = 1.5" for name in names[1:]]
    lines += ["run_s = 40", "model_psrr_1khz_db = nan?", "model_psrr_10khz_db = nan", "Traceback (most recent call last):",
              "model records: supply rejection: model_supply.sp failed"]
    log.write_text("\n".join(lines) + "\n")
    figures, failures = tool.read_printed(log)
    assert names[0] not in figures
    assert "unread line: model_psrr_1khz_db = nan?" in failures
    assert "not a finite figure: model_psrr_10khz_db = nan" in failures
    assert "unread line: Traceback (most recent call last):" in failures
    assert "supply rejection: model_supply.sp failed" in failures
    assert any(names[0] in failure for failure in failures)

    _, failures = tool.read_printed(tmp_path / "absent.log")
    assert failures and "no log" in failures[0]


def test_record_page_names_the_model_and_every_failure(tmp_path):
    tool = record_tool()
    text, failures = tool.page(tmp_path, "signoff sim", "2000-01-01", 10, 1)
    assert "not from the transistors" in text
    assert len(failures) == len(tool.CORNERS)
    assert text.count("| failed |") == len(tool.CORNERS) * len(records.figure_names())
