import numpy as np
import pytest

from toula import fit, model
from toula.measure import MeasureError
from toula.waves import read_wrdata


def test_pass_gate_fit_returns_known_parameters():
    vsg = np.arange(0, 1.2, 0.004)
    current = fit.pass_gate_current(vsg, 2e-3, 0.7, 0.045)
    fitted, rms = fit.fit_pass_gate(vsg, current)
    assert fitted["ispec"] == pytest.approx(2e-3, rel=0.1)
    assert fitted["vth"] == pytest.approx(0.7, abs=0.01)
    assert fitted["nvt"] == pytest.approx(0.045, rel=0.1)
    assert rms < 1e-3


def test_pass_drain_fit_returns_known_parameters():
    vsd = np.arange(0, 1.8, 0.01)
    sweeps = [(vsd, 1e-3 * fit.pass_drain_factor(vsd, 0.4, 0.08)),
              (vsd, 1e-5 * fit.pass_drain_factor(vsd, 0.4, 0.08))]
    fitted, _ = fit.fit_pass_drain(sweeps, 0.6)
    assert fitted["lambda"] == pytest.approx(0.4, rel=0.1)
    assert fitted["vknee"] == pytest.approx(0.08, rel=0.1)


def test_clamp_and_tail_fits_return_known_parameters():
    ipass = np.logspace(-9, -2, 300)
    isense = fit.clamped(0.15 * ipass, 1e-6, 3.0)
    fitted, _ = fit.fit_clamp(ipass, isense)
    assert fitted["replica"] == pytest.approx(0.15, rel=0.1)
    assert fitted["clamp"] == pytest.approx(1e-6, rel=0.1)
    assert fitted["clamp_sharpness"] == pytest.approx(3.0, rel=0.1)

    tail, _ = fit.fit_tail(isense, 0.3e-6 + 1.9 * isense)
    assert tail["tail_fixed"] == pytest.approx(0.3e-6, rel=0.1)
    assert tail["tail_gain"] == pytest.approx(1.9, rel=0.1)


def test_ota_fit_returns_known_parameters():
    vd = np.arange(-0.15, 0.15, 0.0005)
    vsg = np.arange(0.4, 0.8, 0.002)
    amplitude, vsg_bal = 2e-6, 0.6
    iout_input = fit.ota_current(vd, vsg_bal, amplitude, 0.08, 0.002, 4e6, vsg_bal)
    iout_output = fit.ota_current(0.0, vsg, amplitude, 0.08, 0.002, 4e6, vsg_bal)
    fitted, _ = fit.fit_ota(vd, iout_input, vsg, iout_output, amplitude, vsg_bal)
    assert fitted["vlin"] == pytest.approx(0.08, rel=0.1)
    assert fitted["vos"] == pytest.approx(0.002, abs=0.5e-3)
    assert fitted["rota"] == pytest.approx(4e6, rel=0.1)


def test_comparator_and_lag_fits_return_known_parameters():
    static = {"pull_max": 25e-6, "trip": 0.013, "trip_slope": 0.0007, "pull_span": 0.06, "pull_exponent": 1.25}
    overdrive = np.arange(-0.04, 0.2, 0.0005)
    fitted, _ = fit.fit_comparator(overdrive, fit.pull_current(overdrive, **static))
    for name, value in static.items():
        assert fitted[name] == pytest.approx(value, rel=0.1), name

    time = np.arange(0, 8e-6, 2e-9)
    steps = (0.03, 0.06)
    pulls = [fit.lagged_pull(time, 2e-6, 0.0, step, 30e-9, static) for step in steps]
    lag, _ = fit.fit_lag(time, pulls, 2e-6, steps, static)
    assert lag["tau_pull"] == pytest.approx(30e-9, rel=0.1)


def trim_lower(rbot=600e3, unit=5e3, switch=170.0):
    return np.array([rbot + fit.trim_segments(code, unit, switch) for code in range(8)])


def test_trim_segments_follow_the_bits():
    assert fit.trim_segments(0, 5e3, 170) == pytest.approx(35e3)
    assert fit.trim_segments(1, 5e3, 170) == pytest.approx(30e3 + 1 / (1 / 5e3 + 1 / 170))
    assert fit.trim_segments(4, 5e3, 170) == pytest.approx(15e3 + 1 / (1 / 20e3 + 1 / 170))


def test_trim_fit_returns_known_parameters():
    fitted, rms = fit.fit_trim(trim_lower())
    assert fitted["rbot"] == pytest.approx(600e3, rel=1e-4)
    assert fitted["trim_unit"] == pytest.approx(5e3, rel=0.01)
    assert fitted["trim_switch"] == pytest.approx(170, rel=0.02)
    assert rms < 1e-6


def test_trim_fit_refuses_a_false_divider():
    lower = trim_lower()
    swapped = [code & 1 | (code >> 1 & 1) << 2 | (code >> 2 & 1) << 1 for code in range(8)]
    for data in (lower[::-1], lower[swapped], lower[:7], np.where(np.arange(8) == 3, np.nan, lower)):
        with pytest.raises(fit.FitError):
            fit.fit_trim(data)


def pwl_level(line, moment):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.interp(moment, np.array(words[0::2], float), np.array(words[1::2], float))


def test_trim_register_holds_each_code_over_its_window():
    lines = model.trim_levels().splitlines()
    assert [line.split()[0] for line in lines] == ["vlevel0", "vlevel1", "vlevel2"]
    for code in model.TRIM_CODES:
        end = model.TRIM_FIRST_END + code * model.TRIM_HOLD
        for moment in (end - model.TRIM_WINDOW, end - 1e-9):
            assert sum(round(pwl_level(lines[bit], moment)) << bit for bit in range(3)) == code


def trim_table(path, stop):
    time = np.arange(0, stop, 100e-9)
    code = np.clip(np.floor((time - model.TRIM_FIRST_END - 50e-9) / model.TRIM_HOLD) + 1, 0, 7)
    vout = 1.18 + 0.005 * code
    np.savetxt(path, np.column_stack((time, vout)), header="time vout", comments="")


def test_trim_plateaus_are_read_at_each_code(tmp_path):
    stop = model.TRIM_FIRST_END + 7 * model.TRIM_HOLD
    trim_table(tmp_path / "trim.txt", stop + 50e-9)
    levels = model.trim_vout(tmp_path, "trim.txt", "test")
    assert levels == pytest.approx([1.18 + 0.005 * code for code in range(8)], abs=1e-9)

    trim_table(tmp_path / "short.txt", stop - 5e-6)
    with pytest.raises(MeasureError):
        model.trim_vout(tmp_path, "short.txt", "test")
    with pytest.raises(MeasureError):
        model.trim_vout(tmp_path, "absent.txt", "test")


def test_a_curve_that_is_not_the_model_is_refused():
    vsg = np.arange(0, 1.2, 0.004)
    with pytest.raises(fit.FitError):
        fit.fit_pass_gate(vsg, 1e-6 * (1 + np.sin(40 * vsg)) + 1e-6)


def test_missing_characterisation_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "pass_vsg.txt", ("ipass",))
    with pytest.raises(MeasureError):
        fit.read_figures(tmp_path / "pass.log", ("vsg_light",))


def test_garbled_characterisation_files_fail(tmp_path):
    table = tmp_path / "pass_vsg.txt"
    table.write_text("v-sweep ipass\n0 1e-9\n0.1 1e-8\n0.2 garbage\n0.3 1e-6\n")
    with pytest.raises(MeasureError):
        read_wrdata(table, ("ipass",))

    log = tmp_path / "pass.log"
    log.write_text("vsg_light = 0.6.1\ndone = 1\n")
    with pytest.raises(MeasureError):
        fit.read_figures(log, ("vsg_light",))

    log.write_text("vsg_light = 0.6\n")
    with pytest.raises(MeasureError, match="did not reach its end"):
        fit.read_figures(log, ("vsg_light",))

    log.write_text("vsg_heavy = 0.9\ndone = 1\n")
    with pytest.raises(MeasureError, match="lacks vsg_light"):
        fit.read_figures(log, ("vsg_light",))
