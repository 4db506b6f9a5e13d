import math

import numpy as np
import pytest

from bukwell import measure
from bukwell.measure import MeasureError

PERIOD = 1 / 915e6


def ripple_ramp(slope_v_s, offset=1.25, cycles=400, points=40):
    t = np.arange(cycles * points + 1) * PERIOD / points
    v = offset + slope_v_s * t + 5e-3 * np.sin(2 * math.pi * t / PERIOD)
    return t, v


# DRIFT

def test_drift_known_slope():
    t, v = ripple_ramp(2e3)  # 2 mV/us
    assert measure.drift_mv_us(t, v, PERIOD) == pytest.approx(2.0, rel=0.02)


def test_drift_sign():
    t, v = ripple_ramp(-2e3)
    assert measure.drift_mv_us(t, v, PERIOD) == pytest.approx(-2.0, rel=0.02)


def test_drift_uses_last_cycles_only():
    t, v = ripple_ramp(0.0)
    v = v + np.where(t < t[-1] - 200 * PERIOD, -1.0, 0.0)
    assert abs(measure.drift_mv_us(t, v, PERIOD)) < 0.05


def test_drift_short_wave_fails():
    t, v = ripple_ramp(1e3, cycles=100)
    with pytest.raises(MeasureError):
        measure.drift_mv_us(t, v, PERIOD)


def test_held_drift_passes_part_settling_above():
    t, v = ripple_ramp(0.0, offset=1.26)
    drift, mean = measure.held_drift(t, v, PERIOD, 1.25)
    assert mean == pytest.approx(1.26, abs=1e-4)


def test_held_drift_fails_part_settling_below():
    # A part that sags 10 mV below the hold and climbs back still fails.
    t, v = ripple_ramp(1e3, offset=1.24)
    with pytest.raises(MeasureError):
        measure.held_drift(t, v, PERIOD, 1.25)


def test_held_drift_inside_guard():
    t, v = ripple_ramp(0.0, offset=1.2495)
    drift, mean = measure.held_drift(t, v, PERIOD, 1.25)
    assert abs(drift) < 0.05


# SECANT

def test_secant_known_answer():
    # drift = 4 mV/us per V below 1.4 V
    assert measure.settled_secant(1.2, 0.8, 1.3, 0.4) == pytest.approx(1.4)
    assert measure.settled_secant(1.3, 0.4, 1.2, 0.8) == pytest.approx(1.4)


def test_secant_negative_drifts():
    assert measure.settled_secant(1.2, -0.4, 1.1, 0.4) == pytest.approx(1.15)


@pytest.mark.parametrize("args", [(1.2, 0.5, 1.2, 0.3), (1.2, 0.5, 1.3, 0.5), (1.2, float("nan"), 1.3, 0.1)])
def test_secant_bad_input_fails(args):
    with pytest.raises(MeasureError):
        measure.settled_secant(*args)


# PHASE MARGIN

def two_pole(gain, pole1, pole2, freq):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_poles():
    freq = np.logspace(0, 9, 2000)
    t = two_pole(1000, 1e3, 1e6, freq)
    margin, cross, gain_margin = measure.phase_margin(freq, t.real, t.imag)
    # unity near 786 kHz: phase -89.9 - 38.2 degrees
    assert margin == pytest.approx(51.8, abs=0.5)
    assert cross == pytest.approx(7.86e5, rel=0.02)
    assert gain_margin is None


def test_phase_margin_three_poles_has_gain_margin():
    freq = np.logspace(0, 9, 3000)
    s = 1j * freq
    t = 100 / (1 + s / 1e4) ** 3
    margin, cross, gain_margin = measure.phase_margin(freq, t.real, t.imag)
    # three equal poles: -180 at sqrt(3) x pole, gain there 100/8 = 21.9 dB too high
    assert gain_margin == pytest.approx(-21.94, abs=0.2)
    assert margin < 0


def test_no_crossover_reports_gain_margin_only():
    freq = np.logspace(0, 9, 2000)
    s = 1j * freq
    t = 0.5 / (1 + s / 1e3) ** 3
    margin, cross, gain_margin = measure.phase_margin(freq, t.real, t.imag)
    assert margin is None and cross is None
    assert gain_margin == pytest.approx(-20 * math.log10(0.5 / 8), abs=0.2)


def test_phase_margin_inverted_return_ratio_fails():
    freq = np.logspace(0, 6, 200)
    t = -two_pole(1000, 1e3, 1e6, freq)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, t.real, t.imag)


def test_least_margin_either_order():
    assert measure.least_margin({"a": (50.0, 1e5, None), "b": (40.0, 1e6, None)}) == ("b", 40.0)
    assert measure.least_margin({"b": (40.0, 1e6, None), "a": (50.0, 1e5, None)}) == ("b", 40.0)
    assert measure.least_margin({"a": (None, None, 30.0), "b": (60.0, 1e6, None)}) == ("b", 60.0)


def test_least_margin_without_crossover_fails():
    with pytest.raises(MeasureError):
        measure.least_margin({"a": (None, None, 12.0)})


# THRESHOLDS

def updown(v_low, v_high, rise, fall, points=2001):
    t = np.linspace(0, 2e-3, points)
    half = t[-1] / 2
    vout = np.where(t < half, v_low + (v_high - v_low) * t / half,
                    v_high - (v_high - v_low) * (t - half) / half)
    state = np.zeros_like(t)
    high = False
    for index, value in enumerate(vout):
        high = value >= rise if not high else value > fall
        state[index] = value if high else 0.0
    return t, vout, state


def test_trip_voltages_known():
    t, vout, pg = updown(1.0, 1.4, 1.21, 1.11)
    assert measure.trip_voltage(t, vout, pg, "rise") == pytest.approx(1.21, abs=1e-3)
    assert measure.trip_voltage(t, vout, pg, "fall") == pytest.approx(1.11, abs=1e-3)


def test_trip_edge_is_not_swapped():
    t, vout, pg = updown(1.0, 1.4, 1.25, 1.05)
    assert measure.trip_voltage(t, vout, pg, "rise") > measure.trip_voltage(t, vout, pg, "fall")


def test_crossing_missing_edge_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossing(t, t, 2.0, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(t, t, 0.5, "up")


def test_pg_settled_catches_mid_rail():
    t = np.linspace(0, 1, 11)
    vout = np.full_like(t, 1.3)
    pg = np.full_like(t, 1.3)
    measure.pg_settled(t, vout, pg, 0, 1)
    pg[5] = 0.65
    with pytest.raises(MeasureError):
        measure.pg_settled(t, vout, pg, 0, 1)


def test_largest_step_both_orders():
    assert measure.largest_step([1.0, 1.02, 1.05, 1.06]) == pytest.approx(0.03)
    assert measure.largest_step([1.06, 1.05, 1.02, 1.0]) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        measure.largest_step([1.0])


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(vout) v(pg)\n 0 1.2 0\n 1e-9 1.21 0.1\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(vout)", "v(pg)"]
    assert data["v(vout)"][1] == pytest.approx(1.21)


@pytest.mark.parametrize("text", ["", " time v\n 0 1\n", " time v\n 0 1\n 1 2 3\n", " time v\n 0 1\n 1 abc\n",
                                  " time v\n 0 1\n 1 nan\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_read_loop_known(tmp_path):
    freq = np.logspace(0, 9, 400)
    t = two_pole(1000, 1e3, 1e6, freq)
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([freq, t.real, t.imag]))
    margin, cross, gain_margin = measure.phase_margin(*measure.read_loop(path))
    assert margin == pytest.approx(51.8, abs=0.5)


@pytest.mark.parametrize("text", ["", "1 2\n3 4\n", "1 2 3\n", "1 2 3\n4 x 6\n"])
def test_read_loop_garbled_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_loop(path)


# BROWN-OUT

BEFORE, HELD, RAMP, SETTLE = 50e-6, 170e-6, 990e-6, 50e-6


def sag_wave():
    t = np.arange(0, 1400e-6 + 0.5e-6, 1e-6)
    vout = np.interp(t, [0, 50e-6, 70e-6, 170e-6, 190e-6, 990e-6, 1010e-6, 1400e-6],
                     [1.22, 1.22, 0.5, 0.5, 1.19, 1.19, 1.22, 1.22])
    pg = np.where((t > 60e-6) & (t < 1050e-6), 0.0, vout)
    ready = np.where((t > 70e-6) & (t < 500e-6), 0.0, vout)
    return t, vout, pg, ready


def at(t, time):
    return int(np.argmin(abs(t - time)))


def test_brownout_known_answer():
    t, vout, pg, ready = sag_wave()
    pg[at(t, 300e-6)] = 0.05 * vout[at(t, 300e-6)]
    pg[at(t, 1380e-6)] = 0.95 * vout[at(t, 1380e-6)]
    low, high, ready_at = measure.brownout(t, vout, pg, ready, BEFORE, HELD, RAMP, SETTLE)
    assert low == pytest.approx(0.05, rel=1e-6)
    assert high == pytest.approx(0.95, rel=1e-6)
    assert ready_at == pytest.approx(500e-6, abs=1.5e-6)


@pytest.mark.parametrize("first,second", [(0.05, 0.08), (0.08, 0.05)])
def test_brownout_worst_either_order(first, second):
    t, vout, pg, ready = sag_wave()
    pg[at(t, 300e-6)] = first * vout[at(t, 300e-6)]
    pg[at(t, 800e-6)] = second * vout[at(t, 800e-6)]
    pg[at(t, 1360e-6)] = (1 - first) * vout[at(t, 1360e-6)]
    pg[at(t, 1390e-6)] = (1 - second) * vout[at(t, 1390e-6)]
    low, high, _ = measure.brownout(t, vout, pg, ready, BEFORE, HELD, RAMP, SETTLE)
    assert low == pytest.approx(0.08, rel=1e-6)
    assert high == pytest.approx(0.92, rel=1e-6)


def test_brownout_window_edges():
    t, vout, pg, ready = sag_wave()
    pg[at(t, 160e-6)] = vout[at(t, 160e-6)]  # still in the dwell, before the return
    pg[at(t, 1000e-6)] = vout[at(t, 1000e-6)]  # on the ramp
    low, high, _ = measure.brownout(t, vout, pg, ready, BEFORE, HELD, RAMP, SETTLE)
    assert low == 0.0 and high == pytest.approx(1.0)
    pg[at(t, 175e-6)] = 0.5 * vout[at(t, 175e-6)]  # on the return
    low, _, _ = measure.brownout(t, vout, pg, ready, BEFORE, HELD, RAMP, SETTLE)
    assert low == pytest.approx(0.5)


def test_brownout_ready_never_fell():
    t, vout, pg, _ = sag_wave()
    assert measure.brownout(t, vout, pg, vout.copy(), BEFORE, HELD, RAMP, SETTLE)[2] is None


def test_brownout_ready_late_fails():
    t, vout, pg, ready = sag_wave()
    ready[(t > 70e-6) & (t < 1000e-6)] = 0.0
    with pytest.raises(MeasureError, match="ready"):
        measure.brownout(t, vout, pg, ready, BEFORE, HELD, RAMP, SETTLE)


def test_brownout_pg_low_before_sag_fails():
    t, vout, pg, ready = sag_wave()
    pg[t < 60e-6] = 0.0
    with pytest.raises(MeasureError, match="before the sag"):
        measure.brownout(t, vout, pg, ready, BEFORE, HELD, RAMP, SETTLE)


@pytest.mark.parametrize("fault", ["short", "nan", "order", "times", "zero"])
def test_brownout_bad_input_fails(fault):
    t, vout, pg, ready = sag_wave()
    times = (BEFORE, HELD, RAMP, SETTLE)
    if fault == "short":
        pg = pg[:-1]
    elif fault == "nan":
        vout[400] = np.nan
    elif fault == "order":
        t = t[::-1]
    elif fault == "times":
        times = (BEFORE, RAMP, HELD, SETTLE)
    else:
        vout[400] = 0.0
    with pytest.raises(MeasureError):
        measure.brownout(t, vout, pg, ready, *times)
