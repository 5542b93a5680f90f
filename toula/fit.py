"""Fits of the model's block parameters to characterisation runs."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from .measure import MeasureError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class FitError(MeasureError):
    """The data cannot give the parameter: too few points, or a fit that does not describe them."""


def read_figures(path, names):
    """The named "name = value" lines of an ngspice log, which must also hold "done = 1"."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    if figures.get("done") != 1:
        raise MeasureError(f"{path}: the run did not reach its end")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    values = {name: figures[name] for name in names}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise MeasureError(f"{path}: {', '.join(bad)} not finite")
    return values


def _check(result, what, limit):
    if not result.success:
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not rms < limit:
        raise FitError(f"{what}: rms residual {rms:.3g} exceeds {limit:g}")
    return rms


# pass device

def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def pass_gate_current(vsg, ispec, vth, nvt):
    """Square of a softplus: exponential below vth, square law above."""
    return ispec * softplus((np.asarray(vsg) - vth) / (2 * nvt)) ** 2


def pass_drain_factor(vsd, lam, vknee):
    return (1 + lam * np.asarray(vsd)) * np.tanh(np.asarray(vsd) / vknee)


def fit_pass_drain(sweeps, vsd_reference):
    """lambda and vknee from drain sweeps [(vsd, current), ...], each taken relative to vsd_reference."""
    rows = []
    for vsd, current in sweeps:
        vsd, current = np.asarray(vsd, float), np.asarray(current, float)
        if len(vsd) < 10:
            raise FitError("a drain sweep has fewer than 10 points")
        reference = np.interp(vsd_reference, *_rising(vsd, current))
        if not reference > 0:
            raise FitError("no current at the reference drain voltage")
        keep = vsd > 0.02
        rows.append((vsd[keep], current[keep] / reference))

    def residual(p):
        lam, vknee = p
        return np.concatenate([pass_drain_factor(v, lam, vknee) / pass_drain_factor(vsd_reference, lam, vknee) - r
                               for v, r in rows])

    result = least_squares(residual, [0.3, 0.1], bounds=([0, 0.005], [5, 1]))
    rms = _check(result, "pass drain", 0.1)
    return {"lambda": result.x[0], "vknee": result.x[1]}, rms


def fit_pass_gate(vsg, current, low=1e-6, high=4e-3):
    """ispec, vth and nvt from a gate sweep, on the log of the current between low and high."""
    vsg, current = np.asarray(vsg, float), np.asarray(current, float)
    keep = (current > low) & (current < high)
    if keep.sum() < 10:
        raise FitError(f"only {keep.sum()} points of the gate sweep lie between {low:g} and {high:g} A")
    vsg, current = vsg[keep], current[keep]
    start = [current.max() / 10, float(np.interp(np.sqrt(low * high), current, vsg)), 0.04]

    def residual(p):
        return np.log(pass_gate_current(vsg, *p) / current)

    result = least_squares(residual, start, bounds=([1e-9, -0.5, 0.005], [1, 2, 0.2]))
    rms = _check(result, "pass gate", 0.2)
    ispec, vth, nvt = result.x
    return {"ispec": ispec, "vth": vth, "nvt": nvt}, rms


def _rising(x, y):
    order = np.argsort(x)
    return np.asarray(x)[order], np.asarray(y)[order]


# replica, clamp and OTA tail

def clamped(current, clamp, sharpness):
    current = np.maximum(np.asarray(current, float), 0)
    return current / (1 + (current / clamp) ** sharpness) ** (1 / sharpness)


def fit_clamp(ipass, isense, floor=1e-9):
    """Replica ratio, clamp level and sharpness from the replica current against the pass current."""
    ipass, isense = np.asarray(ipass, float), np.asarray(isense, float)
    keep = (ipass > 1e-8) & (isense > floor)
    if keep.sum() < 10:
        raise FitError("too few points of the replica against the pass current")
    ipass, isense = ipass[keep], isense[keep]
    low = ipass < 1e-7
    ratio = float(np.median(isense[low] / ipass[low])) if low.sum() >= 3 else 1 / 7
    start = [ratio, isense.max(), 3]

    def residual(p):
        return np.log(clamped(p[0] * ipass, p[1], p[2]) / isense)

    result = least_squares(residual, start, bounds=([1e-3, 1e-9, 0.5], [1, 1e-3, 20]))
    rms = _check(result, "replica clamp", 0.2)
    return {"replica": result.x[0], "clamp": result.x[1], "clamp_sharpness": result.x[2]}, rms


def fit_tail(isense, tail):
    """Fixed tail and its gain on the clamped replica current, a straight line."""
    isense, tail = np.asarray(isense, float), np.asarray(tail, float)
    if len(isense) < 10 or np.ptp(isense) <= 0:
        raise FitError("the replica current does not vary over the tail sweep")
    gain, fixed = np.polyfit(isense, tail, 1)
    rms = float(np.sqrt(np.mean((fixed + gain * isense - tail) ** 2)) / tail.max())
    if not rms < 0.05:
        raise FitError(f"tail against replica current is not a straight line (rms {rms:.3g} of its top)")
    if not (fixed > 0 and gain > 0):
        raise FitError(f"tail fit gives a fixed part of {fixed:.3g} A and a gain of {gain:.3g}")
    return {"tail_fixed": fixed, "tail_gain": gain}, rms


# OTA

def ota_current(vd, vsg, amplitude, vlin, vos, rota, vsg_bal):
    return amplitude * np.tanh((np.asarray(vd) - vos) / vlin) + (np.asarray(vsg) - vsg_bal) / rota


def fit_ota(vd, iout_input, vsg, iout_output, amplitude, vsg_bal, span=0.15):
    """vlin, vos and the output resistance from an input sweep at vsg_bal and an output sweep at
    zero input, with the tail current as the amplitude; the output sweep is read within span of vsg_bal."""
    vd, iout_input = np.asarray(vd, float), np.asarray(iout_input, float)
    vsg, iout_output = np.asarray(vsg, float), np.asarray(iout_output, float)
    near = np.abs(vsg - vsg_bal) < span
    if len(vd) < 20 or near.sum() < 10:
        raise FitError("too few points in the OTA sweeps")
    vsg, iout_output = vsg[near], iout_output[near]
    if not np.ptp(iout_input) > amplitude / 2:
        raise FitError("the OTA output does not swing with its input")
    crossing = vd[np.argmin(np.abs(iout_input))]
    slope_out = np.polyfit(vsg, iout_output, 1)[0]
    start = [0.05, crossing, 1 / max(slope_out, 1e-10)]

    def residual(p):
        vlin, vos, rota = p
        return np.concatenate([
            (ota_current(vd, vsg_bal, amplitude, vlin, vos, rota, vsg_bal) - iout_input) / amplitude,
            (ota_current(0.0, vsg, amplitude, vlin, vos, rota, vsg_bal) - iout_output) / amplitude])

    result = least_squares(residual, start, bounds=([1e-3, -0.1, 1e4], [0.5, 0.1, 1e10]),
                           x_scale=[0.05, 0.01, start[2]])
    rms = _check(result, "OTA", 0.08)
    return dict(zip(("vlin", "vos", "rota"), result.x)), rms


# dip comparator

def pull_current(overdrive, pull_max, trip, trip_slope, pull_span, pull_exponent):
    """A ramp from the trip point with an exponential foot of width trip_slope, raised to
    pull_exponent and bent over to pull_max."""
    ramp = trip_slope * softplus((np.asarray(overdrive, float) - trip) / trip_slope)
    return pull_max * np.tanh((ramp / pull_span) ** pull_exponent)


COMPARATOR_NAMES = ("pull_max", "trip", "trip_slope", "pull_span", "pull_exponent")


def fit_comparator(overdrive, pull, share=0.002):
    """pull_max, trip, trip_slope, pull_span and pull_exponent from the static pull-down current
    against VREF - FB.

    The residual is logarithmic above a floor of share times the largest current, so that the foot
    and the top weigh alike. The rest current under the floor, a few nanoamps at ff_hot, is left out.
    """
    overdrive, pull = _rising(overdrive, pull)
    top = float(pull.max())
    if not top > 1e-7:
        raise FitError(f"the comparator pulls at most {top:.3g} A")
    floor = share * top
    keep = pull > floor
    if keep.sum() < 10:
        raise FitError("the comparator hardly pulls over its sweep")
    foot = float(np.interp(top / 20, pull, overdrive))
    start = [top, foot, 0.001, 0.05, 1.0]

    def residual(p):
        return np.log((pull_current(overdrive[keep], *p) + floor) / (pull[keep] + floor))

    result = least_squares(residual, start, bounds=([top / 2, -0.05, 1e-4, 1e-3, 0.5], [top * 3, 0.2, 0.02, 1, 4]),
                           x_scale=[top, 0.01, 0.001, 0.05, 1])
    rms = _check(result, "comparator", 0.1)
    return dict(zip(COMPARATOR_NAMES, result.x)), rms


def lagged_pull(time, start, before, after, tau, static):
    """Pull-down current after a step of the overdrive from before to after at start, through a lag tau."""
    time = np.asarray(time, float)
    elapsed = np.maximum(time - start, 0)
    overdrive = after + (before - after) * np.exp(-elapsed / tau)
    return pull_current(overdrive, **static)


def fit_lag(time, pulls, start, steps, static):
    """tau_pull from the pull-down current's answers to steps of the overdrive from zero, one
    current for each step; each is scaled to the static curve's final value."""
    time = np.asarray(time, float)
    window = time > start - 0.2e-6
    targets = []
    for pull, step in zip(pulls, steps):
        pull = np.asarray(pull, float)
        final = float(np.mean(pull[time > time[-1] - 0.5e-6]))
        if not final > 0:
            raise FitError(f"the comparator does not pull after the {step * 1e3:.0f} mV step")
        targets.append(pull[window] / final * pull_current(step, **static))

    def residuals(tau):
        return [(lagged_pull(time[window], start, 0.0, step, tau, static) - target) / pull_current(step, **static)
                for step, target in zip(steps, targets)]

    def cost(log_tau):
        return float(np.mean(np.concatenate(residuals(10 ** log_tau)) ** 2))

    result = minimize_scalar(cost, bounds=(-10, -5), method="bounded", options={"xatol": 1e-4})
    if not result.success:
        raise FitError(f"lag: the fit did not converge ({result.message})")
    tau = 10 ** result.x
    rms = float(np.sqrt(result.fun))
    if not rms < 0.15:
        raise FitError(f"lag: rms residual {rms:.3g} of the final current")
    return {"tau_pull": tau}, rms


# divider and output trim

TRIM_UNITS = (1, 2, 4)


def trim_segments(code, unit, switch):
    """The trim segments at the foot of the lower string: TRIM0, TRIM1 and TRIM2 short 1, 2 and 4
    units through a switch of resistance switch."""
    total = 0.0
    for bit, units in enumerate(TRIM_UNITS):
        total += 1 / (1 / (units * unit) + (code >> bit & 1) / switch)
    return total


def fit_trim(lower, reference=4):
    """trim_unit, trim_switch and rbot, the lower string above the segments, from the lower string's
    resistance at each of the eight codes in order.

    The unit and the switch come from the steps against the reference code, and rbot then makes the
    reference code exact, so that the model's divider there is the one the other benches run.
    """
    lower = np.asarray(lower, float)
    if lower.shape != (2 ** len(TRIM_UNITS),) or not np.all(np.isfinite(lower)) or not np.all(lower > 0):
        raise FitError(f"the lower string needs a positive, finite resistance at each of the eight codes, not {lower}")
    steps = lower - lower[reference]
    span = lower[0] - lower[-1]
    if not span > 0:
        raise FitError(f"the lower string is {-span:.4g} ohm shorter at code 0 than at code 7")
    unit_start = span / (sum(TRIM_UNITS) - 0.1)
    switch_start = max(unit_start - (lower[0] - lower[1]), unit_start / 100)

    def residual(p):
        unit, switch = p
        segments = np.array([trim_segments(code, unit, switch) for code in range(len(lower))])
        return (segments - trim_segments(reference, unit, switch) - steps) / unit_start

    result = least_squares(residual, [unit_start, switch_start], bounds=([1e-3, 1e-6], [np.inf, np.inf]),
                           x_scale=[unit_start, switch_start])
    rms = _check(result, "trim", 0.01)
    unit, switch = result.x
    rbot = lower[reference] - trim_segments(reference, unit, switch)
    if not rbot > 0:
        raise FitError(f"trim: the lower string above the segments comes out at {rbot:.4g} ohm")
    return {"rbot": rbot, "trim_unit": unit, "trim_switch": switch}, rms
