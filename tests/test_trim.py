import pytest

from bukwell import trim


def test_nominal_part_takes_code_near_target():
    assert trim.code_for(1.200) == 8
    assert trim.code_for(1.230) == 7


def test_high_threshold_takes_lower_code():
    # A part that trips 10 % high needs a code whose nominal threshold is 10 % low.
    code = trim.code_for(1.1 * trim.nominal(8))
    assert code < 8
    assert abs(trim.predicted(1.1 * trim.nominal(8), code) - 1.2) <= trim.largest_step() * 1.1 / 2 + 1e-9


def test_low_threshold_takes_higher_code():
    code = trim.code_for(0.9 * trim.nominal(8))
    assert code > 8
    assert abs(trim.predicted(0.9 * trim.nominal(8), code) - 1.2) <= trim.largest_step() / 2 + 1e-9


def test_prediction_scales_with_tap_ratio():
    assert trim.predicted(1.3, 8) == pytest.approx(1.3)
    assert trim.predicted(1.3, 0) == pytest.approx(1.3 * 0.99802 / 1.21364)
    assert trim.predicted(1.3, 15) > trim.predicted(1.3, 14)


def test_known_codes():
    assert trim.code_for(1.2137) == 7
    assert trim.code_for(1.0) == 15
    assert trim.code_for(1.45) == 0


def test_steps_under_the_limit_and_span_over_it():
    assert 0.0263 < min(high - low for low, high in zip(trim.NOMINAL_V, trim.NOMINAL_V[1:]))
    assert trim.largest_step() == pytest.approx(0.02724)
    assert trim.nominal(15) - trim.nominal(0) == pytest.approx(0.40573)


def test_bits_order():
    assert trim.bits(8) == [0, 0, 0, 1]
    assert trim.bits(1) == [1, 0, 0, 0]
    assert trim.bits(6) == [0, 1, 1, 0]


@pytest.mark.parametrize("value", [None, "1.2", float("nan"), float("inf"), 0.0, -1.2, 3.0])
def test_garbled_threshold_fails(value):
    with pytest.raises(ValueError):
        trim.code_for(value)


def test_bad_code_fails():
    with pytest.raises(ValueError):
        trim.bits(16)
