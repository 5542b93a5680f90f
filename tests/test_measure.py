import numpy as np
import pytest
from scipy.optimize import brentq

from toula.measure import (MeasureError, crossover, integrated_noise, middlebrook, overshoot, phase_margin, rise, ripple,
                           settling, undershoot)

FREQUENCY = np.logspace(0, 9, 2000)


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(dc_gain, first, second):
    magnitude = lambda f: abs(two_pole(dc_gain, first, second, np.array([f]))[0]) - 1
    unity = brentq(magnitude, first, 1e10)
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


# phase margin

@pytest.mark.parametrize("second", [2e5, 1e6, 5e6])
def test_phase_margin_matches_two_pole_answer(second):
    expected, unity = two_pole_margin(1000, 1e3, second)
    loop = two_pole(1000, 1e3, second)
    assert phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=0.5)
    assert crossover(FREQUENCY, loop) == pytest.approx(unity, rel=0.01)


def test_phase_margin_tells_45_from_90_degrees():
    single = phase_margin(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 1e3))
    assert single == pytest.approx(90, abs=0.5)
    close = two_pole(1000, 1e3, 1e6)
    assert phase_margin(FREQUENCY, close) < 60


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(FREQUENCY, -two_pole(1000, 1e3, 1e6))


def test_worst_of_two_crossings_in_both_orders():
    frequency = np.array([1e2, 1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([10.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    for first, second in ((-100.0, -150.0), (-150.0, -100.0)):
        phase = np.array([0.0, first, first, second, second, second])
        loop = magnitude * np.exp(1j * np.radians(phase))
        assert phase_margin(frequency, loop) == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("damage", ["nan", "short", "reversed", "no_gain", "no_crossing"])
def test_garbled_loop_gain_fails(damage):
    frequency, loop = FREQUENCY.copy(), two_pole(1000, 1e3, 1e6)
    if damage == "nan":
        loop[100] = np.nan
    elif damage == "short":
        loop = loop[:-1]
    elif damage == "reversed":
        frequency = frequency[::-1]
    elif damage == "no_gain":
        loop = loop / 1e4
    elif damage == "no_crossing":
        frequency, loop = frequency[:200], loop[:200]
    with pytest.raises(MeasureError):
        phase_margin(frequency, loop)


# double injection

def test_middlebrook_recovers_loaded_loop_gain():
    # forward side: input impedance z_in; return side: source -A*v behind z_out
    gain, z_in, z_out = 40.0 * np.exp(-1j * 0.3), 1e5, 2.5e4 * (1 + 0.5j)
    v_forward = 1.0
    v_return = -(gain + z_out / z_in) * v_forward
    i_forward = 1.0 / z_in
    i_return = (1 + gain) / z_out
    expected = gain * z_in / (z_in + z_out)
    assert middlebrook(v_forward, v_return, i_forward, i_return) == pytest.approx(expected, rel=1e-12)


def test_middlebrook_with_a_gate_input_is_the_voltage_ratio():
    result = middlebrook(np.array([1.0]), np.array([-200.0]), np.array([1e-18]), np.array([1.0]))
    assert abs(result[0]) == pytest.approx(200, rel=1e-6)


def test_middlebrook_refuses_a_probe_outside_the_loop():
    with pytest.raises(MeasureError):
        middlebrook([0.0], [1.0], [1.0], [1.0])


# load step

def step_trace(dip, tau=1e-6, level=1.2, final=1.195, glitch=0.0):
    time = np.linspace(0, 40e-6, 40001)
    vout = np.full_like(time, level)
    edge_start, edge_stop = 10e-6, 15e-6
    after = time >= edge_start
    shape = (time[after] - edge_start) / tau * np.exp(1 - (time[after] - edge_start) / tau)
    vout[after] = final + (level - final) * np.exp(-(time[after] - edge_start) / (3 * tau)) - dip * shape
    vout[(time > 2e-6) & (time < 3e-6)] -= glitch
    return time, vout, edge_start, edge_stop


@pytest.mark.parametrize("dip", [0.030, 0.070])
def test_undershoot_known_dip(dip):
    time, vout, start, stop = step_trace(dip)
    result = undershoot(time, vout, start, stop, 38e-6)
    # the recovery toward the final level adds a little to the bare dip
    assert dip < result < dip + 0.004


def test_undershoot_ignores_a_glitch_before_the_edge():
    time, vout, start, stop = step_trace(0.050, glitch=0.2)
    assert undershoot(time, vout, start, stop, 38e-6) < 0.055


def test_undershoot_is_a_drop_not_a_rise():
    time, vout, start, stop = step_trace(-0.050)
    assert undershoot(time, vout, start, stop, 38e-6) == pytest.approx(0.005, abs=0.001)


@pytest.mark.parametrize("level", [1.8, 0.0])
def test_undershoot_of_a_flat_or_dead_output_fails(level):
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(MeasureError, match="not regulating"):
        undershoot(time, np.full_like(time, level), 10e-6, 15e-6, 38e-6)


def test_undershoot_window_outside_the_run_fails():
    time, vout, start, stop = step_trace(0.05)
    with pytest.raises(MeasureError):
        undershoot(time, vout, start, stop, 60e-6)


def test_settling_of_a_known_exponential():
    time = np.linspace(0, 40e-6, 40001)
    edge_stop, tau, final, step = 15e-6, 1.5e-6, 1.19, 0.05
    vout = np.where(time < edge_stop, final + step, final + step * np.exp(-(time - edge_stop) / tau))
    expected = tau * np.log(step / (0.01 * final))
    assert settling(time, vout, edge_stop, 38e-6) == pytest.approx(expected, rel=0.01)


def test_settling_counts_the_last_excursion():
    time = np.linspace(0, 40e-6, 40001)
    vout = np.full_like(time, 1.2)
    vout[(time > 16e-6) & (time < 17e-6)] -= 0.05
    vout[(time > 21e-6) & (time < 22e-6)] += 0.03
    assert settling(time, vout, 15e-6, 38e-6) == pytest.approx(7e-6, abs=0.01e-6)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 40e-6, 40001)
    vout = 1.2 + 0.03 * np.sin(2 * np.pi * time / 2e-6)
    with pytest.raises(MeasureError, match="never settled"):
        settling(time, vout, 15e-6, 38e-6)


@pytest.mark.parametrize("level", [1.8, 0.0])
def test_settling_of_a_flat_or_dead_output_fails(level):
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(MeasureError, match="not regulating"):
        settling(time, np.full_like(time, level), 15e-6, 38e-6)


def test_garbled_trace_fails():
    time = np.linspace(0, 40e-6, 4001)
    vout = np.full_like(time, 1.2)
    vout[5] = np.nan
    with pytest.raises(MeasureError):
        settling(time, vout, 15e-6, 38e-6)
    with pytest.raises(MeasureError):
        undershoot(time[:-1], vout[1:] * 0 + 1.2, 10e-6, 15e-6, 38e-6 + 1)


# overshoot after a falling load edge

def fall_trace(rise):
    time = np.linspace(0, 50e-6, 50001)
    vout = np.full_like(time, 1.197)
    after = time >= 10e-6
    vout[after] = 1.201 + rise * (time[after] - 10e-6) / 1e-6 * np.exp(1 - (time[after] - 10e-6) / 1e-6)
    return time, vout


@pytest.mark.parametrize("rise", [0.010, 0.040])
def test_overshoot_known_rise(rise):
    time, vout = fall_trace(rise)
    assert overshoot(time, vout, 10e-6, 48e-6) == pytest.approx(rise, rel=0.01)


def test_overshoot_is_a_rise_not_a_drop():
    time, vout = fall_trace(-0.030)
    assert overshoot(time, vout, 10e-6, 48e-6) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("level", [1.8, 0.0])
def test_overshoot_of_a_flat_or_dead_output_fails(level):
    time = np.linspace(0, 50e-6, 5001)
    with pytest.raises(MeasureError, match="not regulating"):
        overshoot(time, np.full_like(time, level), 10e-6, 48e-6)


# rise after a supply step

def supply_rise_trace(height):
    time = np.linspace(0, 50e-6, 50001)
    vout = np.full_like(time, 1.199)
    after = time >= 10e-6
    vout[after] += height * (time[after] - 10e-6) / 1e-6 * np.exp(1 - (time[after] - 10e-6) / 1e-6)
    return time, vout


@pytest.mark.parametrize("height", [0.020, 0.150])
def test_rise_known_height(height):
    time, vout = supply_rise_trace(height)
    assert rise(time, vout, 10e-6, 11e-6, 48e-6) == pytest.approx(height, rel=0.01)


def test_rise_is_a_rise_not_a_drop():
    time, vout = supply_rise_trace(-0.030)
    assert rise(time, vout, 10e-6, 11e-6, 48e-6) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("level", [1.8, 0.0])
def test_rise_of_a_flat_or_dead_output_fails(level):
    time = np.linspace(0, 50e-6, 5001)
    with pytest.raises(MeasureError, match="not regulating"):
        rise(time, np.full_like(time, level), 10e-6, 11e-6, 48e-6)


def test_rise_with_edges_out_of_order_fails():
    time, vout = supply_rise_trace(0.02)
    with pytest.raises(MeasureError, match="out of order"):
        rise(time, vout, 11e-6, 10e-6, 48e-6)


# ripple on a slow ramp

def ramp_trace(amplitude, period=0.5e-6):
    time = np.arange(0, 200e-6, 10e-9)
    vout = 1.204 - 0.006 * time / 200e-6 + amplitude * np.sin(2 * np.pi * time / period)
    return time, vout


@pytest.mark.parametrize("amplitude", [0.0005, 0.002])
def test_ripple_known_sine_on_a_drift(amplitude):
    time, vout = ramp_trace(amplitude)
    assert ripple(time, vout, 10e-6, 190e-6, 2e-6) == pytest.approx(2 * amplitude, rel=0.05)


def test_ripple_leaves_the_drift_out():
    time, vout = ramp_trace(0.0)
    assert ripple(time, vout, 10e-6, 190e-6, 2e-6) < 1e-5


def test_ripple_of_a_dead_output_fails():
    time = np.arange(0, 200e-6, 10e-9)
    with pytest.raises(MeasureError, match="not regulating"):
        ripple(time, np.zeros_like(time), 10e-6, 190e-6, 2e-6)


def test_ripple_on_an_uneven_grid_fails():
    time, vout = ramp_trace(0.001)
    time = time * (1 + 0.1 * (time / time[-1]) ** 2)
    with pytest.raises(MeasureError, match="uniform"):
        ripple(time, vout, 10e-6, 190e-6, 2e-6)


# integrated output noise

NOISE_FREQUENCY = np.logspace(1, 5, 81)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    density = np.full_like(NOISE_FREQUENCY, 100e-9)
    expected = 100e-9 * np.sqrt(100e3 - 10)
    assert integrated_noise(NOISE_FREQUENCY, density, 10, 100e3) == pytest.approx(expected, rel=1e-6)


def test_flicker_noise_integrates_to_the_log_of_the_band():
    density = 1e-6 / np.sqrt(NOISE_FREQUENCY)
    expected = 1e-6 * np.sqrt(np.log(100e3 / 10))
    assert integrated_noise(NOISE_FREQUENCY, density, 10, 100e3) == pytest.approx(expected, rel=1e-6)


def test_band_edges_between_points():
    density = np.full_like(NOISE_FREQUENCY, 100e-9)
    expected = 100e-9 * np.sqrt(4567 - 123)
    assert integrated_noise(NOISE_FREQUENCY, density, 123, 4567) == pytest.approx(expected, rel=1e-6)


def test_flicker_corner_on_white_noise():
    frequency = np.logspace(1, 5, 401)
    density = 50e-9 * np.sqrt(1 + 1e3 / frequency)
    expected = 50e-9 * np.sqrt(100e3 - 10 + 1e3 * np.log(100e3 / 10))
    assert integrated_noise(frequency, density, 10, 100e3) == pytest.approx(expected, rel=1e-3)


def garble(kind):
    frequency = NOISE_FREQUENCY.copy()
    density = np.full_like(frequency, 100e-9)
    if kind == "nan":
        density[10] = np.nan
    elif kind == "negative":
        density[10] = -density[10]
    elif kind == "unsorted":
        frequency[[10, 11]] = frequency[[11, 10]]
    elif kind == "short":
        density = density[:-1]
    elif kind == "empty":
        frequency, density = frequency[:0], density[:0]
    return frequency, density


@pytest.mark.parametrize("kind", ["nan", "negative", "unsorted", "short", "empty"])
def test_garbled_noise_spectrum_fails(kind):
    frequency, density = garble(kind)
    with pytest.raises(MeasureError):
        integrated_noise(frequency, density, 10, 100e3)


@pytest.mark.parametrize("start, stop", [(1, 100e3), (10, 1e6), (1e3, 1e3)])
def test_noise_band_outside_the_spectrum_fails(start, stop):
    with pytest.raises(MeasureError):
        integrated_noise(NOISE_FREQUENCY, np.full_like(NOISE_FREQUENCY, 100e-9), start, stop)
