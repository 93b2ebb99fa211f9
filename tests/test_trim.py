import pytest

from model import trim


def test_midscale_on_target_keeps_code_8():
    ideal, codes = trim.candidates(10e3)
    assert ideal == pytest.approx(8)
    assert codes[0] == 8


def test_slow_oscillator_needs_a_higher_code():
    # f8 = 9.3 kHz: ideal code 40 * 10 / 9.3 - 32 = 11.01
    ideal, codes = trim.candidates(9.3e3)
    assert ideal == pytest.approx(11.0108, abs=1e-3)
    assert codes == [11, 12]


def test_fast_oscillator_needs_a_lower_code():
    # f8 = 11 kHz: ideal code 4.36, so 4 and then 5
    ideal, codes = trim.candidates(11e3)
    assert ideal == pytest.approx(4.3636, abs=1e-3)
    assert codes == [4, 5]


def test_codes_stay_in_range():
    assert trim.candidates(20e3)[1] == [0]
    assert trim.candidates(5e3)[1] == [15]


def test_best_code_in_both_orders():
    assert trim.best({11: 10.12e3, 12: 9.95e3}) == 12
    assert trim.best({12: 9.95e3, 11: 10.12e3}) == 12
    assert trim.best({4: 9.7e3, 5: 10.2e3}) == 5
    assert trim.best({5: 10.2e3, 4: 9.7e3}) == 5


def test_error_is_unsigned_percent():
    assert trim.error_pct(10.3e3) == pytest.approx(3.0)
    assert trim.error_pct(9.7e3) == pytest.approx(3.0)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        trim.candidates(0)
    with pytest.raises(ValueError):
        trim.best({})
