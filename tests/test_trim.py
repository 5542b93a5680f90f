import math

import pytest

from toula.trim import NOMINAL_STEP_V, TrimError, choose_code

STEP = 5e-3


# codes of known answer

@pytest.mark.parametrize("offset_steps, code", [(0.0, 4), (0.4, 4), (0.6, 5), (-0.4, 4), (-0.6, 3),
                                                (1.0, 5), (-2.0, 2), (2.49, 6), (2.51, 7)])
def test_code_rounds_to_the_nearest_step(offset_steps, code):
    # a die reading low needs a higher code
    trim = choose_code(1.2 - offset_steps * STEP, step=STEP)
    assert trim.code == code
    assert not trim.clipped


def test_half_step_rounds_to_the_higher_code():
    # binary fractions, so the half step is exact
    assert choose_code(1.0 - 0.03125, step=0.0625, target=1.0).code == 5
    assert choose_code(1.0 + 0.03125, step=0.0625, target=1.0).code == 4


def test_code_follows_the_step_size():
    # 12 mV low is two 5 mV steps but only one 10 mV step
    assert choose_code(1.188, step=5e-3).code == 6
    assert choose_code(1.188, step=10e-3).code == 5


def test_default_step_is_the_nominal_one():
    assert choose_code(1.2 - 2 * NOMINAL_STEP_V).code == 6


# both ends of the range

def test_highest_code_is_reached_and_then_clipped():
    top = choose_code(1.2 - 3.4 * STEP, step=STEP)
    assert (top.code, top.wanted, top.clipped) == (7, 7, False)
    over = choose_code(1.2 - 3.6 * STEP, step=STEP)
    assert (over.code, over.wanted, over.clipped) == (7, 8, True)


def test_lowest_code_is_reached_and_then_clipped():
    bottom = choose_code(1.2 + 4.4 * STEP, step=STEP)
    assert (bottom.code, bottom.wanted, bottom.clipped) == (0, 0, False)
    under = choose_code(1.2 + 4.6 * STEP, step=STEP)
    assert (under.code, under.wanted, under.clipped) == (0, -1, True)


def test_reading_as_text_is_accepted():
    assert choose_code("1.195", step=STEP).code == 5


# refused readings

@pytest.mark.parametrize("vout", [math.nan, math.inf, -math.inf, None, "", "1.2 V", "abc", [1.2], True])
def test_garbled_reading_is_refused(vout):
    with pytest.raises(TrimError):
        choose_code(vout, step=STEP)


@pytest.mark.parametrize("vout", [1.8, 0.0, 0.9, 1.45])
def test_dead_or_latched_die_is_refused(vout):
    with pytest.raises(TrimError, match="from"):
        choose_code(vout, step=STEP)


@pytest.mark.parametrize("step", [0.0, -5e-3, math.nan, "five"])
def test_bad_step_is_refused(step):
    with pytest.raises(TrimError):
        choose_code(1.2, step=step)
