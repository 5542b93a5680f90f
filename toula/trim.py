"""Production trim of the output: one reading of VOUT at code 4, one write."""

import math
from typing import NamedTuple

TARGET_V = 1.2
RESET_CODE = 4
LOWEST_CODE = 0
HIGHEST_CODE = 7

# mean step of codes 0 to 7 at the trim load at tt (trim_steps: 1.1810 V to 1.2149 V, 4.84 mV)
NOMINAL_STEP_V = 4.8e-3

# test conditions
TRIM_LOAD_A = 150e-6
TEST_SUPPLY_V = 1.8
TEST_TEMPERATURE_C = 27

# A reading this far from the target is a dead or latched die, not one to trim.
PLAUSIBLE_SPAN_V = 0.2


class TrimError(ValueError):
    """A reading or a step that the procedure refuses."""


class Trim(NamedTuple):
    code: int
    wanted: int
    clipped: bool


def choose_code(vout, step=NOMINAL_STEP_V, target=TARGET_V):
    """Code to write for a die that reads vout at code 4; a reading half a step off rounds to the higher code."""
    vout = reading(vout, "VOUT")
    step = reading(step, "step")
    if step <= 0:
        raise TrimError(f"step of {step:g} V is not positive")
    if abs(vout - target) > PLAUSIBLE_SPAN_V:
        raise TrimError(f"VOUT of {vout:g} V is more than {PLAUSIBLE_SPAN_V:g} V from {target:g} V")

    wanted = RESET_CODE + math.floor((target - vout) / step + 0.5)
    code = min(max(wanted, LOWEST_CODE), HIGHEST_CODE)
    return Trim(code, wanted, code != wanted)


def reading(value, name):
    if isinstance(value, bool):
        raise TrimError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{name} is not finite: {value!r}")
    return number
