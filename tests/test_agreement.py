# ---------------------------------------------------------------------------
# test_agreement.py    Model against the transistors
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig import model
from vensig.agreement import compare
from vensig.wrdata import MeasureError

COUNT = 400
FIRST = 32
WINDOW = 256


def loop_run(level, params=model.Parameters()):
    x = np.full(COUNT, level)
    codes, v1, v2 = model.run(x, params)
    return x, codes, v1, v2


def test_ideal_loop_agrees_with_itself():
    x, codes, v1, v2 = loop_run(0.25)
    result = compare(x, codes, v1, v2, model.Parameters(), FIRST, WINDOW)
    assert result.model_error == 0
    assert result.state_error < 1e-12
    assert result.v1_error < 1e-12
    assert result.model_mean == pytest.approx(codes[FIRST:FIRST + WINDOW].mean())


def test_reading_noise_shows_at_root_two():
    x, codes, v1, v2 = loop_run(0.25)
    noise = 0.01 * np.random.default_rng(20).standard_normal(COUNT)
    result = compare(x, codes, v1, v2 + noise, model.Parameters(), FIRST, WINDOW)
    assert result.state_error == pytest.approx(0.01 * np.sqrt(2), rel=0.15)
    assert result.v1_error < 1e-12


def test_constant_state_offset_cancels():
    x, codes, v1, v2 = loop_run(0.25)
    assert compare(x, codes, v1, v2 + 0.05, model.Parameters(), FIRST, WINDOW).state_error < 1e-12


def test_heavier_integrating_capacitor_shows_in_both_states():
    x, codes, v1, v2 = loop_run(0.25, model.Parameters(ci1=3.3e-12))
    result = compare(x, codes, v1, v2, model.Parameters(), FIRST, WINDOW)
    assert 0.02 < result.state_error < 0.2


def test_codes_from_another_input_move_the_mean():
    x, _, v1, v2 = loop_run(0.25)
    _, other, _, _ = loop_run(0.5)
    result = compare(x, other, v1, v2, model.Parameters(), FIRST, WINDOW)
    assert result.model_error == pytest.approx(abs(0.25 - other[FIRST:FIRST + WINDOW].mean()), abs=1e-12)
    assert result.model_error > 0.2


def test_short_or_garbled_input_fails():
    x, codes, v1, v2 = loop_run(0.25)
    with pytest.raises(MeasureError):
        compare(x[:100], codes[:100], v1[:100], v2[:100], model.Parameters(), FIRST, WINDOW)
    with pytest.raises(MeasureError):
        compare(x[:-1], codes, v1, v2, model.Parameters(), FIRST, WINDOW)
    bad = v2.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        compare(x, codes, v1, bad, model.Parameters(), FIRST, WINDOW)
    wrong = codes.copy()
    wrong[50] = 2
    with pytest.raises(MeasureError):
        compare(x, wrong, v1, v2, model.Parameters(), FIRST, WINDOW)


def test_integrator_two_error_shows_over_a_code_cycle():
    # at +0.25 FS the codes repeat every eight periods, where an error in
    # Ci2 cancels, so the shorter replays must catch it
    x, codes, v1, v2 = loop_run(0.25, model.Parameters(ci2=1.0e-12))
    assert compare(x, codes, v1, v2, model.Parameters(), FIRST, WINDOW).state_error > 0.05
