"""Phase margin, undershoot, settling and noise from simulated waveforms and spectra."""

import numpy as np

NOMINAL_V = 1.2
BAND_V = 0.045


class MeasureError(ValueError):
    """The waveform cannot give the figure: missing, garbled, or not a working regulator."""


def _trace(time, value, name="trace"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"{name}: time and value differ in shape ({time.shape} against {value.shape})")
    if len(time) < 3:
        raise MeasureError(f"{name}: only {len(time)} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not rise strictly")
    return time, value


def _window(time, value, start, stop, name):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name}: window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"{name}: fewer than two points between {start:g} and {stop:g} s")
    return time[inside], value[inside]


def check_regulated(level, what, nominal=NOMINAL_V, band=BAND_V):
    """Raise unless an output level lies within the regulation band, so a dead or latched loop gives no figure."""
    if not np.isfinite(level) or abs(level - nominal) > band:
        raise MeasureError(f"{what} is {level:.4f} V, outside {nominal} V +/- {band * 1e3:.0f} mV: the regulator is not regulating")


def plateau(time, value, start, stop, name="plateau"):
    """Mean of a settled stretch of a waveform."""
    time, value = _trace(time, value, name)
    _, part = _window(time, value, start, stop, name)
    return float(np.mean(part))


def _after_edge(time, vout, edge_start, edge_stop, window_stop, reference, reference_window):
    """VOUT's level before an edge and its samples from the edge's start to window_stop, both checked to be regulated.

    The level before the edge is the mean over reference_window ahead of edge_start unless given.
    """
    time, vout = _trace(time, vout, "vout")
    if not edge_start < edge_stop < window_stop:
        raise MeasureError(f"edge {edge_start:g} to {edge_stop:g} s and window end {window_stop:g} s are out of order")
    if reference is None:
        reference = plateau(time, vout, edge_start - reference_window, edge_start, "level before the edge")
    check_regulated(reference, "VOUT before the edge")
    _, after = _window(time, vout, edge_start, window_stop, "after the edge")
    check_regulated(after[-1], "VOUT at the end of the window")
    return reference, after


def undershoot(time, vout, edge_start, edge_stop, window_stop, reference=None, reference_window=1e-6):
    """Largest drop of VOUT below its level before the load edge, from the edge's start to window_stop."""
    reference, after = _after_edge(time, vout, edge_start, edge_stop, window_stop, reference, reference_window)
    return float(reference - after.min())


def rise(time, vout, edge_start, edge_stop, window_stop, reference=None, reference_window=1e-6):
    """Largest rise of VOUT above its level before an edge, from the edge's start to window_stop."""
    reference, after = _after_edge(time, vout, edge_start, edge_stop, window_stop, reference, reference_window)
    return float(after.max() - reference)


def _final_level(time, vout, window_start, window_stop, final_window):
    """Mean of VOUT over the last final_window before window_stop, checked to be regulated."""
    if not window_start + final_window < window_stop:
        raise MeasureError("the window after the edge is shorter than the span that sets the final value")
    final = plateau(time, vout, window_stop - final_window, window_stop, "final level")
    check_regulated(final, "VOUT at the end of the window")
    return final


def settling(time, vout, edge_stop, window_stop, tolerance=0.01, final_window=1e-6):
    """Time from edge_stop until VOUT stays within tolerance (a fraction) of its final value.

    The final value is the mean over the last final_window before window_stop, which must itself be settled.
    """
    time, vout = _trace(time, vout, "vout")
    final = _final_level(time, vout, edge_stop, window_stop, final_window)
    part_time, part = _window(time, vout, edge_stop, window_stop, "after the edge")
    outside = np.abs(part - final) > tolerance * abs(final)
    tail = part_time >= window_stop - final_window
    if np.any(outside & tail):
        raise MeasureError("VOUT is still moving at the end of the window, so it never settled")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    # crossing back into the band, interpolated
    t0, t1 = part_time[last], part_time[last + 1]
    e0, e1 = abs(part[last] - final), abs(part[last + 1] - final)
    limit = tolerance * abs(final)
    crossing = t0 + (t1 - t0) * (e0 - limit) / (e0 - e1) if e0 != e1 else t1
    return float(crossing - edge_stop)


def overshoot(time, vout, edge_start, window_stop, final_window=1e-6):
    """Largest rise of VOUT above its final level, from the start of a falling load edge to window_stop.

    The final level is the mean over the last final_window before window_stop.
    """
    time, vout = _trace(time, vout, "vout")
    final = _final_level(time, vout, edge_start, window_stop, final_window)
    _, after = _window(time, vout, edge_start, window_stop, "after the edge")
    return float(max(after.max() - final, 0.0))


def ripple(time, vout, start, stop, span):
    """Peak-to-peak of VOUT about its own running mean over span, between start and stop.

    A slow drift such as load regulation along a ramp stays in the running mean; an oscillation
    much faster than span does not.
    """
    time, vout = _trace(time, vout, "vout")
    if span <= 0 or not start + 2 * span < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is too short for a running mean over {span:g} s")
    part_time, part = _window(time, vout, start, stop, "ripple window")
    step = np.diff(part_time)
    if np.ptp(step) > 1e-3 * step.mean():
        raise MeasureError("the ripple window is not on a uniform time grid")
    width = int(round(span / step.mean()))
    if width < 3:
        raise MeasureError("the running mean spans fewer than three points")
    check_regulated(float(np.mean(part)), "VOUT over the ripple window")
    mean = np.convolve(part, np.ones(width) / width, mode="valid")
    residual = part[width // 2: width // 2 + len(mean)] - mean
    return float(np.ptp(residual))


def middlebrook(v_forward, v_return, i_forward, i_return):
    """Loop gain from Middlebrook's double injection.

    v_forward and v_return are the voltages on the two sides of the series voltage probe during voltage
    injection. i_forward and i_return are the currents that flow from the probe's node into the forward
    side and into the return side during current injection.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (v_forward, v_return, i_forward, i_return)]
    if len({a.shape for a in arrays}) != 1:
        raise MeasureError("the four probe vectors differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("a probe vector holds NaN or infinity")
    v_forward, v_return, i_forward, i_return = arrays
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("a forward probe quantity is zero, so the probe is not in the loop")
    tv = -v_return / v_forward
    ti = i_return / i_forward
    return (tv * ti - 1) / (tv + ti + 2)


def _spectrum(frequency, values, name, spectrum, dtype, shortest):
    """Frequency and values of a swept spectrum as arrays, refused when unusable."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if frequency.ndim != 1 or values.shape != frequency.shape or len(frequency) < shortest:
        raise MeasureError(f"frequency and {name} differ in shape or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError(f"the {spectrum} holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not rise strictly from above zero")
    return frequency, values


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at each unity crossing of |T|; the worst is returned.

    T is the return ratio, positive and real at low frequency for negative feedback.
    """
    frequency, loop_gain = _spectrum(frequency, loop_gain, "loop gain", "loop gain", complex, 3)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, so the loop has no gain to cross over with")
    if abs(phase[0]) > 45:
        raise MeasureError(f"T has a phase of {phase[0]:.0f} degrees at low frequency: the feedback is positive or the probe is reversed")
    log_magnitude = np.log10(magnitude)
    crossings = np.flatnonzero((log_magnitude[:-1] > 0) & (log_magnitude[1:] <= 0))
    if crossings.size == 0:
        raise MeasureError("|T| never falls through 1 in the swept range")
    margins = []
    for index in crossings:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        margins.append(180.0 + phase[index] + share * (phase[index + 1] - phase[index]))
    return float(min(margins))


def crossover(frequency, loop_gain):
    """First unity-gain frequency of |T|, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    log_magnitude = np.log10(np.abs(np.asarray(loop_gain, dtype=complex)))
    crossings = np.flatnonzero((log_magnitude[:-1] > 0) & (log_magnitude[1:] <= 0))
    if crossings.size == 0:
        raise MeasureError("|T| never falls through 1 in the swept range")
    index = crossings[0]
    share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
    return float(10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])))


def integrated_noise(frequency, density, start, stop):
    """RMS of a noise density (per root hertz) from start to stop.

    Between points the power density follows a power law, as ngspice assumes for onoise_total,
    so a 1/f or white spectrum integrates exactly on any grid.
    """
    frequency, density = _spectrum(frequency, density, "density", "noise spectrum", float, 2)
    if np.any(density <= 0):
        raise MeasureError("the noise density is zero or negative somewhere")
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise MeasureError(f"band {start:g} to {stop:g} Hz lies outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")

    # band edges on the power law of their segments
    log_frequency = np.log(frequency)
    log_power = np.log(density ** 2)
    edges = np.log([start, stop])
    inside = (log_frequency > edges[0]) & (log_frequency < edges[1])
    log_f = np.concatenate([[edges[0]], log_frequency[inside], [edges[1]]])
    log_p = np.interp(log_f, log_frequency, log_power)

    # each segment's power, with 1/f segments apart
    low = np.exp(log_f[:-1])
    ratio = np.exp(np.diff(log_f))
    power_low = np.exp(log_p[:-1])
    exponent = np.diff(log_p) / np.diff(log_f) + 1
    power = power_low * low * np.log(ratio)
    other = np.abs(exponent) > 1e-9
    power[other] = power_low[other] * low[other] * (ratio[other] ** exponent[other] - 1) / exponent[other]
    return float(np.sqrt(power.sum()))
