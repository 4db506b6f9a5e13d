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
    assert measure.settled_secant(1.2, 0.8, 1.5, -0.4) == pytest.approx(1.4)
    assert measure.settled_secant(1.5, -0.4, 1.2, 0.8) == pytest.approx(1.4)


def test_secant_zero_drift_is_the_hold():
    assert measure.settled_secant(1.3, 0.0, 1.4, -0.2) == pytest.approx(1.3)


@pytest.mark.parametrize("args", [(1.2, 0.8, 1.3, 0.4), (1.2, -0.8, 1.3, -0.4)])
def test_secant_without_bracket_fails(args):
    # both holds on one side of the settled output: an extrapolation, never a settled figure
    with pytest.raises(MeasureError, match="bracket"):
        measure.settled_secant(*args)


def test_secant_rising_drift_fails():
    # lower hold discharging and upper one charging is an unstable point, not a settled output
    with pytest.raises(MeasureError, match="bracket"):
        measure.settled_secant(1.2, -0.4, 1.5, 0.8)


@pytest.mark.parametrize("args", [(1.2, 0.5, 1.2, -0.3), (1.2, 0.0, 1.3, 0.0), (1.2, float("nan"), 1.3, -0.1),
                                  (float("inf"), 0.5, 1.3, -0.1)])
def test_secant_bad_input_fails(args):
    with pytest.raises(MeasureError):
        measure.settled_secant(*args)


def test_settled_output_picks_the_bracketing_pair():
    # drift = 4 (1.4 - v) below 1.4 V and 8 (1.4 - v) above: only the middle pair gives 1.4 V exactly
    holds = [(1.2, 0.8), (1.35, 0.2), (1.45, -0.4), (1.7, -2.4)]
    assert measure.settled_output(holds) == pytest.approx(1.35 + 0.2 * 0.1 / 0.6)
    assert measure.settled_output(list(reversed(holds))) == pytest.approx(1.35 + 0.2 * 0.1 / 0.6)


@pytest.mark.parametrize("holds", [[(1.2, 0.8)], [(1.2, 0.8), (1.3, 0.4)], [(1.2, -0.8), (1.3, 0.4)], []])
def test_settled_output_fails_without_bracket(holds):
    with pytest.raises(MeasureError):
        measure.settled_output(holds)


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


def test_phase_margin_one_pole_known_answer():
    # 100 / (1 + s / 1 kHz) with a second pole at 1 MHz crosses at 99.5 kHz, 89.4 + 5.7 degrees down
    freq = np.logspace(0, 9, 2000)
    t = two_pole(100, 1e3, 1e6, freq)
    margin, cross, gain_margin = measure.phase_margin(freq, t.real, t.imag)
    assert cross == pytest.approx(9.95e4, rel=0.02)
    expected = 180 - math.degrees(math.atan(99.5) + math.atan(0.0995))
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_margin_sees_a_factor_of_two():
    freq = np.logspace(0, 9, 2000)
    once = measure.phase_margin(freq, *(lambda t: (t.real, t.imag))(two_pole(1000, 1e3, 1e6, freq)))
    twice = measure.phase_margin(freq, *(lambda t: (t.real, t.imag))(two_pole(2000, 1e3, 1e6, freq)))
    assert twice[1] > 1.4 * once[1]
    assert twice[0] < once[0] - 10


def test_crossover_below_sweep_start_is_not_read_as_no_crossover():
    # DC gain 20 with its pole at 45 mHz: at 1 Hz |T| is 0.895 at -87.4 degrees
    pole = 1 / math.sqrt((20 / 0.895) ** 2 - 1)
    freq = np.logspace(0, 6, 200)
    t = two_pole(20, pole, 1e5, freq)
    assert abs(t[0]) == pytest.approx(0.895, rel=1e-3)
    with pytest.raises(MeasureError, match="lowest pole"):
        measure.phase_margin(freq, t.real, t.imag)

    # the same loop swept from a decade below its pole
    freq = np.logspace(math.log10(pole / 10), 6, 400)
    t = two_pole(20, pole, 1e5, freq)
    margin, cross, gain_margin = measure.phase_margin(freq, t.real, t.imag)
    cross_expected = pole * math.sqrt(399)
    assert cross == pytest.approx(cross_expected, rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(399))), abs=0.5)


def test_tiny_negative_return_ratio_is_no_crossover():
    freq = np.logspace(-3, 9, 400)
    t = -two_pole(2.2e-6, 1e3, 1e6, freq)
    margin, cross, gain_margin = measure.phase_margin(freq, t.real, t.imag)
    assert margin is None and cross is None
    assert gain_margin == pytest.approx(-20 * math.log10(2.2e-6), abs=0.1)


def test_tiny_negative_return_ratio_either_wrap():
    # ngspice may report the DC phase as +180 or -180 degrees
    freq = np.logspace(-3, 9, 400)
    t = -two_pole(2.2e-6, 1e3, 1e6, freq)
    for first in (complex(t[0].real, 1e-15), complex(t[0].real, -1e-15)):
        wave = t.copy()
        wave[0] = first
        margin, cross, gain_margin = measure.phase_margin(freq, wave.real, wave.imag)
        assert margin is None
        assert gain_margin == pytest.approx(113.15, abs=0.1)


@pytest.mark.parametrize("broken", ["nan", "short", "reversed", "zero"])
def test_phase_margin_garbled_input_fails(broken):
    freq = np.logspace(0, 9, 200)
    t = two_pole(1000, 1e3, 1e6, freq)
    real, imag = t.real.copy(), t.imag.copy()
    if broken == "nan":
        real[50] = float("nan")
    elif broken == "short":
        real = real[:-1]
    elif broken == "reversed":
        freq = freq[::-1]
    else:
        real[10] = imag[10] = 0.0
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, real, imag)


def test_loop_above_unity_at_sweep_end_fails():
    freq = np.logspace(0, 3, 100)
    t = two_pole(1000, 1e3, 1e6, freq)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, t.real, t.imag)


def test_least_margin_either_order():
    assert measure.least_margin({"a": (50.0, 1e5, None), "b": (40.0, 1e6, None)}) == ("b", 40.0)
    assert measure.least_margin({"b": (40.0, 1e6, None), "a": (50.0, 1e5, None)}) == ("b", 40.0)
    assert measure.least_margin({"a": (None, None, 30.0), "b": (60.0, 1e6, None)}) == ("b", 60.0)
    assert measure.least_margin({"b": (60.0, 1e6, None), "a": (None, None, 30.0)}) == ("b", 60.0)
    assert measure.least_margin({"c": (55.0, 1e4, 20.0), "a": (None, None, 113.0), "b": (48.0, 1e3, None)}) == ("b", 48.0)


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


# LOSS BREAKDOWN

def sine_drop(cycles=4, points=4000):
    t = np.linspace(0, cycles * PERIOD, points * cycles + 1)
    return t, 0.2 * np.sin(2 * np.pi * t / PERIOD)


def test_conduction_known_answer():
    # 1 uA magnitude on a symmetric swing: half a period forward, half reverse, loss 1 uA * mean |drop|
    t, drop = sine_drop()
    forward, reverse, loss = measure.conduction(t, 1.0 + drop, np.full_like(t, 1.0), np.full_like(t, 1e-6))
    assert forward == pytest.approx(2 * PERIOD * 1e-6, rel=1e-3)
    assert reverse == pytest.approx(2 * PERIOD * 1e-6, rel=1e-3)
    assert loss == pytest.approx(1e-6 * 0.2 * 2 / np.pi, rel=1e-3)


def test_conduction_direction():
    # current only while v_from is above v_to counts forward; swapping the nodes swaps the charges
    t, drop = sine_drop()
    magnitude = np.where(drop > 0, 3e-6, 1e-6)
    forward, reverse, _ = measure.conduction(t, drop, np.zeros_like(t), magnitude)
    assert forward == pytest.approx(3 * reverse, rel=1e-3)
    back_forward, back_reverse, _ = measure.conduction(t, np.zeros_like(t), drop, magnitude)
    assert (back_forward, back_reverse) == pytest.approx((reverse, forward))


def test_junction_known_answer():
    t, drop = sine_drop()
    current = np.where(drop > 0, 2e-6, -1e-9)
    charge, loss = measure.junction(t, drop, current)
    assert charge == pytest.approx(2 * 2 * PERIOD * 1e-6, rel=1e-3)
    assert loss == pytest.approx(2e-6 * 0.2 / np.pi + 1e-9 * 0.2 / np.pi, rel=1e-3)


@pytest.mark.parametrize("bad", ["short", "nan", "length"])
def test_conduction_bad_input_fails(bad):
    t, drop = sine_drop()
    current = np.full_like(t, 1e-6)
    if bad == "short":
        t, drop, current = t[:1], drop[:1], current[:1]
    elif bad == "nan":
        current[5] = np.nan
    else:
        current = current[:-1]
    with pytest.raises(MeasureError):
        measure.conduction(t, drop, np.zeros_like(drop), current)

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


# HELD BLOCK RUNS

def test_fundamental_known_phasor():
    period = 1e-9
    t = np.linspace(0, 10e-9, 2001)
    v = 0.3 + 0.5 * np.cos(2 * np.pi * t / period) - 0.2 * np.sin(2 * np.pi * t / period)
    phasor = measure.fundamental(t, v, period, 2, 10)
    assert phasor.real == pytest.approx(0.5, abs=1e-4)
    assert phasor.imag == pytest.approx(0.2, abs=1e-4)
    assert measure.cycle_mean(t, v, period, 2, 10) == pytest.approx(0.3, abs=1e-5)


def test_fundamental_of_a_leading_current():
    # a capacitor's current leads its voltage, so the admittance has a positive imaginary part
    period = 1e-9
    t = np.linspace(0, 4e-9, 801)
    voltage = np.sin(2 * np.pi * t / period)
    current = 2e-3 * np.cos(2 * np.pi * t / period)
    admittance = measure.fundamental(t, current, period, 1, 4) / measure.fundamental(t, voltage, period, 1, 4)
    assert admittance.real == pytest.approx(0, abs=1e-6)
    assert admittance.imag == pytest.approx(2e-3, rel=1e-3)


def test_cycle_mean_uses_its_cycles_only():
    period = 1.0
    t = np.linspace(0, 4, 401)
    v = np.where(t < 2, 1.0, 3.0)
    assert measure.cycle_mean(t, v, period, 2, 4) == pytest.approx(3.0, abs=0.02)
    assert measure.cycle_mean(t, v, period, 0, 2) == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("first, last", [(3, 12), (5, 5), (6, 4)])
def test_cycles_outside_the_wave_fail(first, last):
    t = np.linspace(5e-9, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(t, np.sin(t), 1e-9, first, last)


# BRACKETING SEARCH

def test_next_hold_stops_once_bracketed():
    assert measure.next_hold([(1.5, 2.0), (1.6, -1.0)], 0.04) is None
    assert measure.next_hold([(1.6, -1.0), (1.5, 2.0)], 0.04) is None


def test_next_hold_steps_the_way_the_drift_points():
    assert measure.next_hold([(1.50, 2.0), (1.58, 0.5)], 0.04) == pytest.approx(1.66)
    assert measure.next_hold([(1.58, 0.5), (1.50, 2.0)], 0.04) == pytest.approx(1.66)
    assert measure.next_hold([(1.50, -0.5), (1.58, -2.0)], 0.04) == pytest.approx(1.42)
    assert measure.next_hold([(0.02, -0.5), (0.10, -2.0)], 0.04) == 0.0


@pytest.mark.parametrize("holds", [[(1.5, 1.0)], [(1.4, 1), (1.5, 1), (1.6, 1), (1.7, 1)], [(0.0, -1), (0.1, -2)]])
def test_next_hold_gives_up(holds):
    with pytest.raises(measure.MeasureError):
        measure.next_hold(holds, 0.04)


# DEAD START

def dead_wave(pg_early=0.0):
    t = np.linspace(0, 100e-6, 1001)
    vout = np.minimum(t / 100e-6 * 1.5, 1.5)
    pg = np.where(t >= 90e-6, vout, pg_early * vout)
    return t, vout, pg


def test_dead_start_known_answer():
    t, vout, pg = dead_wave()
    early, reached, risen, end = measure.dead_start(t, vout, pg, 1.2)
    assert early == 0.0
    assert reached == pytest.approx(80e-6, abs=0.2e-6)
    assert risen == pytest.approx(90e-6, abs=0.2e-6)
    assert end == pytest.approx(1.0)


def test_dead_start_sees_early_pg():
    t, vout, pg = dead_wave(0.3)
    assert measure.dead_start(t, vout, pg, 1.2)[0] == pytest.approx(0.3)
    # PG that rises before the trip counts as early, PG after it does not
    assert measure.dead_start(t, vout, pg, 1.2)[0] > measure.dead_start(*dead_wave(), 1.2)[0]


def test_dead_start_needs_the_trip_and_a_dead_start():
    t, vout, pg = dead_wave()
    with pytest.raises(MeasureError):
        measure.dead_start(t, vout, pg, 1.6)
    with pytest.raises(MeasureError):
        measure.dead_start(t, vout + 0.5, pg, 1.2)
    with pytest.raises(MeasureError):
        measure.dead_start(t, vout[:-1], pg, 1.2)


def test_settled_clamp_known_answer():
    off, offset = measure.settled_clamp([1.0, 1.72], [0.5, 0.7], 0.705, 0.7 / 1.7)
    assert off == pytest.approx(0.005 / 0.705)
    assert offset == pytest.approx(0.02, abs=1e-9)


@pytest.mark.parametrize("vout, vref", [(1.72, 0.69), (1.78, 0.7), (1.62, 0.7)])
def test_settled_clamp_fails_short(vout, vref):
    with pytest.raises(MeasureError):
        measure.settled_clamp([vout], [vref], 0.705, 0.7 / 1.7)


def test_settled_clamp_garbled():
    with pytest.raises(MeasureError):
        measure.settled_clamp([1.7, 1.7], [0.7], 0.7, 0.4)
    with pytest.raises(MeasureError):
        measure.settled_clamp([1.7], [0.7], 0.7, 1.4)
    with pytest.raises(MeasureError):
        measure.settled_clamp([1.7], [0.7], -0.7, 0.4)


# HARVESTED SAG

RELEASE, RETURN = 10e-6, 40e-6


def harvested_sag(ready_back=70e-6):
    """VOUT falls from 1.3 V to 0.85 V, then climbs through a 1.2 V trip at 60 us; PG follows the trips."""
    t = np.linspace(0, 100e-6, 10001)
    vout = np.interp(t, [0, RELEASE, RETURN, 60e-6, 100e-6], [1.3, 1.3, 0.85, 1.2, 1.4])
    pg = np.where((t < 20e-6) | (t > max(ready_back, 60e-6) + 2e-6), vout, 0.0)
    ready = np.where((t > 32e-6) & (t < ready_back), 0.0, vout)
    return t, vout, pg, ready


def test_pg_fall_known_answer():
    t, vout, pg, _ = harvested_sag()
    when, level = measure.pg_fall(t, vout, pg, RELEASE)
    assert when == pytest.approx(20e-6, abs=0.02e-6)
    assert level == pytest.approx(1.3 - 0.45 * 10 / 30, abs=1e-3)


def test_pg_fall_only_after_start():
    t, vout, pg, _ = harvested_sag()
    pg[(t > 2e-6) & (t < 3e-6)] = 0.0  # a glitch before the release is not the fall
    assert measure.pg_fall(t, vout, pg, RELEASE)[0] == pytest.approx(20e-6, abs=0.02e-6)
    with pytest.raises(MeasureError):
        measure.pg_fall(t, vout, vout.copy(), RELEASE)


def test_rearm_known_answer():
    t, vout, pg, ready = harvested_sag()
    fallen = measure.pg_fall(t, vout, pg, RELEASE)[0]
    low, end, last = measure.rearm(t, vout, pg, ready, fallen, RETURN, 1.2)
    assert low == pytest.approx(0.0)
    assert end == pytest.approx(70e-6, abs=0.02e-6)
    assert last == pytest.approx(1.0)


def test_rearm_ends_at_the_later_event():
    # ready back before VOUT passes the trip: the hold ends at the trip
    t, vout, pg, ready = harvested_sag(ready_back=50e-6)
    fallen = measure.pg_fall(t, vout, pg, RELEASE)[0]
    assert measure.rearm(t, vout, pg, ready, fallen, RETURN, 1.2)[1] == pytest.approx(60e-6, abs=0.02e-6)


@pytest.mark.parametrize("glitch", [35e-6, 65e-6])
def test_rearm_sees_pg_anywhere_in_the_hold(glitch):
    t, vout, pg, ready = harvested_sag()
    fallen = measure.pg_fall(t, vout, pg, RELEASE)[0]
    pg[at(t, glitch)] = 0.5 * vout[at(t, glitch)]
    assert measure.rearm(t, vout, pg, ready, fallen, RETURN, 1.2)[0] == pytest.approx(0.5)


def test_rearm_leaves_out_the_falling_edge():
    # PG decays through 0.1 of VOUT before ready falls at 32 us; the edge is the fall's, not the hold's
    t, vout, pg, ready = harvested_sag()
    edge = (t >= 20e-6) & (t < 30e-6)
    pg[edge] = vout[edge] * np.interp(t[edge], [20e-6, 30e-6], [1.0, 0.0])
    fallen = measure.pg_fall(t, vout, pg, RELEASE)[0]
    assert measure.rearm(t, vout, pg, ready, fallen, RETURN, 1.2)[0] == pytest.approx(0.0)
    pg[at(t, 40e-6)] = 0.2 * vout[at(t, 40e-6)]
    assert measure.rearm(t, vout, pg, ready, fallen, RETURN, 1.2)[0] == pytest.approx(0.2)


def test_rearm_ignores_pg_after_the_hold():
    t, vout, pg, ready = harvested_sag()
    fallen = measure.pg_fall(t, vout, pg, RELEASE)[0]
    pg[at(t, 75e-6)] = 0.5 * vout[at(t, 75e-6)]
    assert measure.rearm(t, vout, pg, ready, fallen, RETURN, 1.2)[0] == pytest.approx(0.0)


def test_rearm_needs_the_re_arm_and_the_return():
    t, vout, pg, ready = harvested_sag()
    fallen = measure.pg_fall(t, vout, pg, RELEASE)[0]
    with pytest.raises(MeasureError, match="ready never fell"):
        measure.rearm(t, vout, pg, vout.copy(), fallen, RETURN, 1.2)
    with pytest.raises(MeasureError):
        measure.rearm(t, vout, pg, np.where(t > 32e-6, 0.0, vout), fallen, RETURN, 1.2)
    with pytest.raises(MeasureError):
        measure.rearm(t, vout, pg, ready, fallen, RETURN, 1.5)
    with pytest.raises(MeasureError):
        measure.rearm(t, vout, pg, ready, RETURN, fallen, 1.2)
    with pytest.raises(MeasureError):
        measure.rearm(t, vout, pg[:-1], ready, fallen, RETURN, 1.2)
