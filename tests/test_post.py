import shutil
from pathlib import Path

import numpy as np
import pytest

from toula import post
from toula.measure import MeasureError
from toula.waves import read_wrdata

CASES = Path(__file__).parent / "cases"


def write_table(path, scale_name, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join([scale_name, *names[1:]])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, loop, frequency):
    # a gate on the forward side: almost no current enters it, so T is the voltage ratio
    write_table(folder / "stability.txt", "frequency", {
        "x": frequency, "vf_re": np.ones_like(frequency), "vf_im": np.zeros_like(frequency),
        "vr_re": -loop.real, "vr_im": -loop.imag,
        "if_re": np.full_like(frequency, 1e-15), "if_im": np.zeros_like(frequency),
        "ir_re": np.ones_like(frequency), "ir_im": np.zeros_like(frequency)})


def test_stability_post_reads_a_known_loop(tmp_path):
    frequency = np.logspace(1, 8, 400)
    loop = 1000 / (1 + 1j * frequency / 1e3)
    write_loop(tmp_path, loop, frequency)
    figures = post.stability(tmp_path)
    assert figures["pm_deg"] == pytest.approx(90, abs=0.5)
    assert figures["crossover_khz"] == pytest.approx(1000, rel=0.02)


def step_table(folder, dip, rise, edge=5e-6):
    time = np.linspace(0, 200e-6, 20001)
    vout = np.full_like(time, 1.2)
    down = (time > post.RISE_START) & (time < post.RISE_START + 2e-6)
    vout[down] -= dip * np.sin(np.pi * (time[down] - post.RISE_START) / 2e-6)
    up = (time > post.FALL_START) & (time < post.FALL_START + 2e-6)
    vout[up] += rise * np.sin(np.pi * (time[up] - post.FALL_START) / 2e-6)
    write_table(folder / "load_step.txt", "time", {"x": time, "vout": vout, "edge": np.full_like(time, edge)})


@pytest.mark.parametrize("dip, rise", [(0.080, 0.030), (0.030, 0.080)])
def test_load_step_post_reads_a_known_dip_and_overshoot(tmp_path, dip, rise):
    step_table(tmp_path, dip, rise)
    figures = post.load_step(tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(dip * 1e3, abs=0.5)
    assert figures["fall_overshoot_mv"] == pytest.approx(rise * 1e3, abs=0.5)
    assert figures["settle_us"] == pytest.approx(0, abs=0.01)


def test_load_step_post_refuses_an_edge_longer_than_the_gap(tmp_path):
    step_table(tmp_path, 0.05, 0.02, edge=60e-6)
    with pytest.raises(MeasureError, match="edge time"):
        post.load_step(tmp_path)


def test_boost_band_post_reads_a_known_ripple(tmp_path):
    time = np.arange(0, 320e-6, 10e-9)
    vout = 1.204 - 0.005 * np.clip((time - post.RAMP_START) / 200e-6, 0, 1)
    vout += 0.0008 * np.sin(2 * np.pi * time / 0.3e-6)
    write_table(tmp_path / "boost_band.txt", "time", {"x": time, "vout": vout})
    assert post.boost_band(tmp_path)["ramp_ripple_mv"] == pytest.approx(1.6, rel=0.05)


def test_main_prints_figures_and_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "stability"]) == 1
    assert "pm_deg" not in capsys.readouterr().out
    frequency = np.logspace(1, 8, 400)
    write_loop(tmp_path, 1000 / (1 + 1j * frequency / 1e3), frequency)
    assert post.main(["post", "stability"]) == 0
    assert "pm_deg = " in capsys.readouterr().out


def test_main_needs_its_folder_and_a_known_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "stability"]) == 2
    assert post.main(["post", "noise"]) == 2


@pytest.mark.parametrize("case", ["loop_garbled.txt", "loop_wrong_names.txt"])
def test_garbled_loop_tables_fail(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "stability.txt")
    with pytest.raises(MeasureError):
        post.stability(tmp_path)


def test_reader_refuses_missing_empty_and_short_files(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "none.txt", ["vout"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(tmp_path / "empty.txt", ["vout"])
    (tmp_path / "short.txt").write_text("time vout\n0 1.2\n1e-6 1.2\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "short.txt", ["vout"])


def test_flat_supply_trace_gives_no_undershoot(tmp_path):
    time = np.linspace(0, 200e-6, 2001)
    write_table(tmp_path / "load_step.txt", "time",
                {"x": time, "vout": np.full_like(time, 1.8), "edge": np.full_like(time, 5e-6)})
    with pytest.raises(MeasureError, match="not regulating"):
        post.load_step(tmp_path)
