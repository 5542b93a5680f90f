import shutil
import sys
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


def hump(time, start, height, width=2e-6):
    inside = (time > start) & (time < start + width)
    shape = np.zeros_like(time)
    shape[inside] = height * np.sin(np.pi * (time[inside] - start) / width)
    return shape


def repeat_table(folder, settled, repeats, heavy_before=1.0, heavy_light=0.0):
    """A settled dip and three repeated dips, with HEAVY high on every 2 mA plateau."""
    time = np.linspace(0, 340e-6, 34001)
    vout = np.full_like(time, 1.2) - hump(time, post.REPEAT_SETTLED[0], settled)
    for (_, start, _), dip in zip(post.REPEAT_STEPS, repeats):
        vout -= hump(time, start, dip)
    heavy = np.full_like(time, heavy_light)
    for start, stop in post.REPEAT_HEAVY_BEFORE:
        heavy[(time >= start - 40e-6) & (time <= stop)] = heavy_before
    write_table(folder / "load_step_repeat.txt", "time", {"x": time, "vout": vout, "heavy": heavy})


@pytest.mark.parametrize("repeats, worst", [((0.060, 0.090, 0.070), 90.0), ((0.090, 0.060, 0.070), 90.0),
                                            ((0.050, 0.055, 0.085), 85.0)])
def test_load_step_repeat_post_reads_the_worst_repeat_and_its_excess(tmp_path, repeats, worst):
    repeat_table(tmp_path, 0.080, repeats)
    figures = post.load_step_repeat(tmp_path)
    assert figures["settled_mv"] == pytest.approx(80.0, abs=0.2)
    assert figures["undershoot_mv"] == pytest.approx(worst, abs=0.2)
    assert figures["excess_mv"] == pytest.approx(worst - 80.0, abs=0.3)
    assert figures["dip_after_2us_mv"] == pytest.approx(repeats[0] * 1e3, abs=0.2)
    assert figures["dip_after_10us_mv"] == pytest.approx(repeats[2] * 1e3, abs=0.2)


def test_load_step_repeat_post_refuses_a_detector_that_never_settled_heavy(tmp_path):
    repeat_table(tmp_path, 0.080, (0.06, 0.07, 0.08), heavy_before=0.5)
    with pytest.raises(MeasureError, match="not settled heavy"):
        post.load_step_repeat(tmp_path)


def test_load_step_repeat_post_refuses_a_detector_heavy_at_light_load(tmp_path):
    repeat_table(tmp_path, 0.080, (0.06, 0.07, 0.08), heavy_light=0.5)
    with pytest.raises(MeasureError, match="not settled light"):
        post.load_step_repeat(tmp_path)


def test_load_step_repeat_post_needs_its_table_and_a_regulating_output(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.load_step_repeat(tmp_path)
    time = np.linspace(0, 340e-6, 3401)
    write_table(tmp_path / "load_step_repeat.txt", "time",
                {"x": time, "vout": np.full_like(time, 1.8), "heavy": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="not regulating"):
        post.load_step_repeat(tmp_path)


def line_table(folder, heights, low=1.62, high=1.98):
    """VOUT dips on the supply falls and rises on the supply rises, by the heights given in the order of LINE_EDGES."""
    time = np.linspace(0, 320e-6, 32001)
    vin = np.full_like(time, high)
    vout = np.full_like(time, 1.2)
    for (name, start, stop, _, supply), height in zip(post.LINE_EDGES, heights):
        level = low if supply == 1.62 else high
        vin[time >= stop] = level
        vout += hump(time, start, height if name.startswith("rise") else -height)
    write_table(folder / "line_step.txt", "time", {"x": time, "vout": vout, "vin": vin})


@pytest.mark.parametrize("heights", [(0.070, 0.150, 0.020, 0.030), (0.020, 0.030, 0.070, 0.150)])
def test_line_step_post_reads_each_edge_and_the_worst(tmp_path, heights):
    line_table(tmp_path, heights)
    figures = post.line_step(tmp_path)
    assert figures["fall_1us_mv"] == pytest.approx(heights[0] * 1e3, abs=0.2)
    assert figures["rise_1us_mv"] == pytest.approx(heights[1] * 1e3, abs=0.2)
    assert figures["fall_10us_mv"] == pytest.approx(heights[2] * 1e3, abs=0.2)
    assert figures["rise_10us_mv"] == pytest.approx(heights[3] * 1e3, abs=0.2)
    assert figures["fall_dip_mv"] == pytest.approx(70.0, abs=0.2)
    assert figures["rise_mv"] == pytest.approx(150.0, abs=0.2)


def test_line_step_post_refuses_a_supply_that_did_not_step(tmp_path):
    line_table(tmp_path, (0.07, 0.15, 0.02, 0.03), low=1.8, high=1.8)
    with pytest.raises(MeasureError, match="VIN reads"):
        post.line_step(tmp_path)


def test_line_step_post_needs_its_table(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.line_step(tmp_path)


def test_stability_band_post_reads_its_own_table(tmp_path):
    frequency = np.logspace(1, 8, 400)
    write_loop(tmp_path, 1000 * np.sqrt(2) / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6)), frequency)
    (tmp_path / "stability.txt").rename(tmp_path / "stability_band.txt")
    figures = post.stability_band(tmp_path)
    assert figures["pm_deg"] == pytest.approx(45, abs=1.5)
    (tmp_path / "stability_band.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.stability_band(tmp_path)


@pytest.mark.parametrize("up, down", [(0.0008, 0.002), (0.002, 0.0008)])
def test_boost_band_post_reads_a_known_ripple_on_each_ramp(tmp_path, up, down):
    time = np.linspace(0, 560e-6, 56001)
    vout = 1.204 - 0.005 * np.clip((time - post.RAMP_START) / 200e-6, 0, 1)
    vout += 0.005 * np.clip((time - post.RAMP_DOWN_START) / 200e-6, 0, 1)
    ripple = np.where(time < 310e-6, up, down) * np.sin(2 * np.pi * time / 0.3e-6)
    write_table(tmp_path / "boost_band.txt", "time", {"x": time, "vout": vout + ripple})
    figures = post.boost_band(tmp_path)
    assert figures["ramp_ripple_mv"] == pytest.approx(2 * up * 1e3, rel=0.05)
    assert figures["ramp_down_ripple_mv"] == pytest.approx(2 * down * 1e3, rel=0.05)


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
    assert post.main(["post", "hum"]) == 2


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


# output noise

def test_noise_post_integrates_both_spectra(tmp_path):
    frequency = np.logspace(1, 5, 81)
    write_table(tmp_path / "noise.txt", "frequency", {
        "x": frequency, "density": np.full_like(frequency, 100e-9), "quiet_divider": 1e-6 / np.sqrt(frequency)})
    figures = post.noise(tmp_path)
    assert figures["noise_uv"] == pytest.approx(0.1 * np.sqrt(100e3 - 10), rel=1e-6)
    assert figures["noise_quiet_divider_uv"] == pytest.approx(np.sqrt(np.log(1e4)), rel=1e-6)


def test_noise_post_fails_without_its_table_or_with_a_short_band(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.noise(tmp_path)
    frequency = np.logspace(2, 4, 41)
    write_table(tmp_path / "noise.txt", "frequency", {
        "x": frequency, "density": np.full_like(frequency, 1e-7), "quiet_divider": np.full_like(frequency, 1e-7)})
    with pytest.raises(MeasureError, match="outside"):
        post.noise(tmp_path)


# trim code changes

LEVEL_STEP = 0.005
SETTLE_TAU = 1e-6
WRITE_TIMES = [50e-6 + 20e-6 * index for index in range(11)]


def code_level(code):
    return 1.18 + LEVEL_STEP * code


def code_trace(time, codes, times, skew=2e-9, edge=2e-9):
    """Register levels as the decks drive them: each bit a 2 ns ramp, TRIM1 and TRIM2 later by skew."""
    code = np.zeros_like(time)
    for bit in range(3):
        level = np.full_like(time, float((codes[0] >> bit) & 1))
        for start, old, new in zip(times, codes[:-1], codes[1:]):
            before, after = (old >> bit) & 1, (new >> bit) & 1
            if before != after:
                begin = start + skew * bit
                ramp = np.clip((time - begin) / edge, 0, 1)
                level = np.where(time >= begin, before + (after - before) * ramp, level)
        code += level * 2 ** bit
    return code


def bump(time, centre, height, width=0.3e-6):
    return height * np.exp(-((time - centre) / width) ** 2)


def change_table(folder, name, codes, times, stop, offsets=None, pulls=None, dips=None, vout_scale=1.0):
    """VOUT settles exponentially after each write from an offset above its new level.

    offsets, pulls and dips map a write's index to VOUT's offset at the write (volts), the pull-down's
    peak and FB's dip below VREF; a write without an offset starts from its old level.
    """
    offsets, pulls, dips = offsets or {}, pulls or {}, dips or {}
    edges = [start + 2e-9 * step for start in times for step in range(4)]
    time = np.unique(np.round(np.concatenate((np.arange(0, stop, 20e-9), edges)), 12))
    vout = np.full_like(time, code_level(codes[0]))
    pull = np.full_like(time, 0.1e-9)
    below = np.full_like(time, 1e-3)
    for index, (start, old, new) in enumerate(zip(times, codes[:-1], codes[1:])):
        settled = np.round(start + 6e-9, 12)
        offset = offsets.get(index, code_level(old) - code_level(new))
        after = time >= settled
        vout[after] = code_level(new) + offset * np.exp(-(time[after] - settled) / SETTLE_TAU)
        pull += bump(time, start + 2e-6, pulls.get(index, 0.0))
        below += bump(time, start + 1e-6, dips.get(index, 0.0))
    write_table(folder / name, "time", {"x": time, "vout": vout * vout_scale, "fb": 0.6 - below,
                                        "vref": np.full_like(time, 0.6), "code": code_trace(time, codes, times),
                                        "pull": pull})


def trim_change_table(folder, **settings):
    codes = [4] + [pair[1] for pair in post.SINGLE_STEPS] + [post.JUMP[1]]
    change_table(folder, "trim_change.txt", codes, WRITE_TIMES, 280e-6, **settings)


def settle_time(offset, band):
    return SETTLE_TAU * np.log(abs(offset) / band) if abs(offset) > band else 0.0


@pytest.mark.parametrize("early, late", [(0.024, 0.018), (0.018, 0.024)])
def test_trim_change_post_reads_known_steps_and_jump(tmp_path, early, late):
    # step 1 goes up (5 to 6) and overshoots, step 3 goes down (7 to 6) and undershoots
    offsets = {1: early, 3: -late, 10: 0.004}
    pulls = {2: 20e-9 if early > late else 30e-9, 6: 30e-9 if early > late else 20e-9, 10: 200e-9}
    dips = {4: 3e-3, 10: 12e-3}
    trim_change_table(tmp_path, offsets=offsets, pulls=pulls, dips=dips)
    figures = post.trim_change(tmp_path)
    worst = max(early, late)
    assert figures["pull_step_na"] == pytest.approx(30.1, abs=0.05)
    assert figures["pull_jump_na"] == pytest.approx(200.1, abs=0.05)
    assert figures["step_overshoot_mv"] == pytest.approx(early * 1e3, abs=0.01)
    assert figures["step_undershoot_mv"] == pytest.approx(late * 1e3, abs=0.01)
    assert figures["settle_step_us"] == pytest.approx(settle_time(worst, 0.01 * code_level(6)) * 1e6, abs=0.01)
    assert figures["settle_fine_us"] == pytest.approx(settle_time(worst, 1e-3) * 1e6, abs=0.01)
    assert figures["jump_overshoot_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["settle_jump_us"] == pytest.approx(0, abs=0.01)
    assert figures["settle_fine_jump_us"] == pytest.approx(settle_time(0.004, 1e-3) * 1e6, abs=0.01)
    assert figures["fb_below_ref_step_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["fb_below_ref_jump_mv"] == pytest.approx(13.0, abs=0.01)


def test_plain_steps_settle_at_once_within_one_percent(tmp_path):
    trim_change_table(tmp_path)
    figures = post.trim_change(tmp_path)
    assert figures["settle_step_us"] == 0
    assert figures["settle_fine_us"] == pytest.approx(settle_time(LEVEL_STEP, 1e-3) * 1e6, abs=0.01)
    assert figures["step_overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["jump_overshoot_mv"] == pytest.approx(0, abs=1e-6)


def test_skewed_bits_make_one_write():
    time = np.arange(0, 40e-6, 1e-9)
    # 3 to 4 passes through 2 and 0 while its bits switch one after another
    writes = post.code_writes(time, code_trace(time, [3, 4, 3], [10e-6, 25e-6], skew=5e-9))
    assert [write[2:] for write in writes] == [(3, 4), (4, 3)]
    assert writes[0][0] == pytest.approx(10e-6, abs=2e-9)
    assert writes[0][1] == pytest.approx(10e-6 + 12e-9, abs=2e-9)


def test_swapped_bits_are_refused(tmp_path):
    trim_change_table(tmp_path)
    data = read_wrdata(tmp_path / "trim_change.txt", post.TRIM_NAMES)
    code = data["code"]
    swapped = (code // 4) + 2 * ((code // 2) % 2) + 4 * (code % 2)
    columns = {"x": data["x"], **{name: data[name] for name in post.TRIM_NAMES}}
    columns["code"] = swapped
    write_table(tmp_path / "trim_change.txt", "time", columns)
    with pytest.raises(MeasureError, match="not the single steps"):
        post.trim_change(tmp_path)


def test_a_latched_output_gives_no_trim_figure(tmp_path):
    trim_change_table(tmp_path, vout_scale=1.5)
    with pytest.raises(MeasureError, match="not regulating"):
        post.trim_change(tmp_path)


def test_ringing_at_the_next_write_gives_no_trim_figure(tmp_path):
    trim_change_table(tmp_path)
    data = read_wrdata(tmp_path / "trim_change.txt", post.TRIM_NAMES)
    columns = {"x": data["x"], **{name: data[name] for name in post.TRIM_NAMES}}
    columns["vout"] = columns["vout"] + 0.02 * np.sin(2 * np.pi * data["x"] / 0.4e-6)
    write_table(tmp_path / "trim_change.txt", "time", columns)
    with pytest.raises(MeasureError, match="never settled"):
        post.trim_change(tmp_path)


def test_a_code_between_codes_is_refused():
    time = np.arange(0, 40e-6, 1e-9)
    code = code_trace(time, [4, 5], [10e-6])
    with pytest.raises(MeasureError, match="not a code"):
        post.code_writes(time, code + 0.5)
    with pytest.raises(MeasureError, match="never written"):
        post.code_writes(time, np.full_like(time, 4.0))


def test_trim_change_post_needs_its_table(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.trim_change(tmp_path)
    (tmp_path / "trim_change.txt").write_text("time vout fb vref code\n0 1.2 0.6 0.6 4\n")
    with pytest.raises(MeasureError):
        post.trim_change(tmp_path)


def sweep_codes():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import trim_sweep
    return trim_sweep.circuit(4)


def test_trim_sweep_post_names_each_pair(tmp_path):
    codes = sweep_codes()
    times = [50e-6 + 20e-6 * index for index in range(len(codes) - 1)]
    pairs = list(zip(codes, codes[1:]))
    jump, fall = pairs.index((0, 7)), pairs.index((7, 0))
    change_table(tmp_path, "trim_sweep.txt", codes, times, times[-1] + 30e-6,
                 offsets={jump: 0.003, fall: -0.006}, pulls={jump: 150e-9})
    figures = post.trim_sweep(tmp_path)
    assert len(figures) == 3 * 56
    assert figures["pull_0_7_na"] == pytest.approx(150.1, abs=0.05)
    assert figures["pull_7_0_na"] == pytest.approx(0.1, abs=0.05)
    assert figures["overshoot_0_7_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["undershoot_0_7_mv"] == pytest.approx(0, abs=0.01)
    assert figures["undershoot_7_0_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["overshoot_7_0_mv"] == pytest.approx(0, abs=0.01)


def test_trim_sweep_post_refuses_a_missing_pair(tmp_path):
    codes = sweep_codes()[:-1]
    times = [50e-6 + 20e-6 * index for index in range(len(codes) - 1)]
    change_table(tmp_path, "trim_sweep.txt", codes, times, times[-1] + 30e-6)
    with pytest.raises(MeasureError, match="missing"):
        post.trim_sweep(tmp_path)


def test_sweep_deck_visits_every_pair_once_from_reset():
    codes = sweep_codes()
    assert codes[0] == 4 and codes[-1] == 4
    assert sorted(zip(codes, codes[1:])) == [(a, b) for a in range(8) for b in range(8) if a != b]


def test_main_prints_trim_figures_and_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "trim_change"]) == 1
    assert "pull_step_na" not in capsys.readouterr().out
    trim_change_table(tmp_path)
    assert post.main(["post", "trim_change"]) == 0
    assert "pull_step_na = " in capsys.readouterr().out
