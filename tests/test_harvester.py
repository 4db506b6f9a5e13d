import math

import pytest

from bukwell import harvester, trim
from bukwell.measure import MeasureError

OMEGA = harvester.OMEGA


def matched(load_ohm, resistance=0.0):
    """L-match from 50 Ohm to a parallel load, by Q = sqrt(Rp/Rs - 1)."""
    q = math.sqrt(load_ohm / 50 - 1)
    return harvester.Match(q * 50 / OMEGA, resistance, q / (load_ohm * OMEGA))


# STORAGE AND TRIM

def test_ripple_of_a_known_current_and_capacitor():
    assert harvester.ripple(2e-6, 50e-12) == pytest.approx(2e-6 / (915e6 * 50e-12), rel=1e-12)
    assert harvester.ripple(2e-6, 50e-12) == pytest.approx(43.72e-6, rel=1e-3)
    assert harvester.ripple(4e-6, 50e-12) == pytest.approx(2 * harvester.ripple(2e-6, 50e-12))


def test_ripple_needs_a_capacitor():
    with pytest.raises(MeasureError):
        harvester.ripple(1e-6, 0.0)


def test_trip_relation():
    assert harvester.trip(1.25, trim.UNTRIMMED) == pytest.approx(1.25)
    assert harvester.trip(1.25, 0) == pytest.approx(1.25 * 0.99802 / 1.21364)
    assert harvester.trip(1.25, 15) == pytest.approx(1.25 * 1.40375 / 1.21364)
    assert harvester.trip(1.25, 9) > harvester.trip(1.25, 8) > harvester.trip(1.25, 7)


@pytest.mark.parametrize("values, worst", [([0.002, -0.005], -0.005), ([-0.005, 0.002], -0.005),
                                           ([0.006, -0.001], 0.006), ([-0.001, 0.006], 0.006)])
def test_largest_residual_either_order(values, worst):
    assert harvester.largest(values) == worst


def test_largest_of_nothing_fails():
    with pytest.raises(MeasureError):
        harvester.largest([])


# L-MATCH

def test_lossless_match_delivers_the_available_power():
    load = 5e3
    match = matched(load)
    power = match.balance(harvester.emf(-14), 1 / load)
    assert power["available"] == pytest.approx(1e-3 * 10 ** -1.4, rel=1e-9)
    assert power["received"] == pytest.approx(power["available"], rel=1e-6)
    assert power["reflected"] == pytest.approx(0, abs=1e-12)
    assert power["inductor"] == 0
    # all of it reaches the load: P = V^2 / (2 Rp)
    amplitude = match.amplitude(harvester.emf(-14), 1 / load)
    assert amplitude == pytest.approx(math.sqrt(2 * load * power["available"]), rel=1e-6)


def test_lossy_match_accounts_for_every_part():
    load = 5e3
    match = matched(load, resistance=22.8)
    power = match.balance(harvester.emf(-14), 1 / load)
    assert power["inductor"] > 0 and power["reflected"] > 0
    assert power["received"] + power["inductor"] + power["reflected"] == pytest.approx(power["available"], rel=1e-9)
    assert power["received"] < 0.9 * power["available"]


def test_mismatched_load_reflects():
    match = matched(5e3)
    power = match.balance(harvester.emf(-14), 1 / 10e3)
    assert 0.05 * power["available"] < power["reflected"] < power["available"]


def test_match_from_netlist():
    text = ".subckt lmatch src rf gnd\nL1 src loss 119n\nR1 loss rf 22.8 $ Q of 30\nC1 rf gnd 1f\n.ends lmatch\n"
    match = harvester.Match.from_netlist(text)
    assert (match.inductance, match.resistance, match.capacitance) == pytest.approx((119e-9, 22.8, 1e-15))


@pytest.mark.parametrize("text", ["", ".subckt lmatch src rf gnd\nL1 src loss 119n\nR1 loss rf 22.8\n.ends\n",
                                  ".subckt lmatch src rf gnd\nL1 src loss abc\nR1 loss rf 22.8\nC1 rf gnd 1f\n.ends\n"])
def test_match_garbled_fails(text):
    with pytest.raises(MeasureError):
        harvester.Match.from_netlist(text)


# RECTIFIER

def pump(v, a):
    """A known bilinear pump: j = 2 uA + 8 uA/V A, g = 1 uS + 2 uS/V A."""
    return (2e-6 + 8e-6 * a) - (1e-6 + 2e-6 * a) * v


def leakage():
    return harvester.Table([0.0, 1.0, 2.0], [0.0, 1e-9, 4e-9], "leakage")


def grid(levels=(0.4, 0.8), outputs=(0.5, 1.0, 1.5), admittance=1 / 5e3):
    points = []
    for level in levels:
        for v in outputs:
            # the amplitude falls a little as V rises, as the chain's does
            a = level - 0.02 * v
            points.append(harvester.CorePoint(level, v, a, complex(admittance, 1e-3), pump(v, a) - leakage()(v)))
    return points


def test_rectifier_reproduces_a_bilinear_pump():
    rectifier = harvester.Rectifier(grid(), leakage())
    for v, a in ((0.7, 0.5), (1.2, 0.7), (1.0, 0.6)):
        assert rectifier.current(v, a) == pytest.approx(pump(v, a) - leakage()(v), rel=1e-9)
        assert rectifier.open_circuit(v, a) == pytest.approx((2e-6 + 8e-6 * a) / (1e-6 + 2e-6 * a), rel=1e-9)


def test_rectifier_leakage_lowers_the_output():
    rectifier = harvester.Rectifier(grid(), leakage())
    assert rectifier.current(1.25, 0.6) == pytest.approx(pump(1.25, 0.6) - 1.75e-9, rel=1e-9)


@pytest.mark.parametrize("points", [grid()[:3], grid()[:-1], grid() + grid()[:1], grid(levels=(0.4,))])
def test_rectifier_needs_a_full_grid(points):
    with pytest.raises(MeasureError):
        harvester.Rectifier(points, leakage())


def test_table_never_extrapolates():
    with pytest.raises(MeasureError):
        leakage()(2.5)


@pytest.mark.parametrize("x, y", [([0.0], [1.0]), ([0.0, float("nan")], [1.0, 2.0]), ([0.0, 0.0], [1.0, 2.0]),
                                  ([0.0, 1.0], [1.0])])
def test_table_garbled_fails(x, y):
    with pytest.raises(MeasureError):
        harvester.Table(x, y, "test")


# OPERATING POINT

def test_settled_output_known_answer():
    # a pump that does not depend on A: VOUT = j / (g + 1/R) - leakage, found on a flat leakage
    load = 1e6
    flat = harvester.Table([0.0, 2.0], [0.0, 0.0], "no leakage")
    points = [harvester.CorePoint(level, v, matched(5e3).amplitude(level, 1 / 5e3), complex(1 / 5e3, 0),
                                  3e-6 - 0.5e-6 * v)
              for level in (harvester.emf(-15), harvester.emf(-13)) for v in (0.0, 1.0, 2.0)]
    monitor = harvester.Table([0.0, 2.0], [200e-9, 200e-9], "monitor")
    model = harvester.Harvester(matched(5e3), harvester.Rectifier(points, flat), monitor, 50e-12)
    result = model.settle(-14, load)
    assert result["vout"] == pytest.approx((3e-6 - 200e-9) / (0.5e-6 + 1 / load), abs=1e-5)
    assert result["efficiency"] == pytest.approx(result["vout"] ** 2 / load / harvester.available_power(harvester.emf(-14)))
    # a lossless match into the core's own 5 kOhm
    assert result["received"] == pytest.approx(result["available"], rel=1e-6)


def test_settled_output_outside_the_runs_fails():
    flat = harvester.Table([0.0, 2.0], [0.0, 0.0], "no leakage")
    points = [harvester.CorePoint(level, v, matched(5e3).amplitude(level, 1 / 5e3), complex(1 / 5e3, 0),
                                  30e-6 - 0.5e-6 * v)
              for level in (harvester.emf(-15), harvester.emf(-13)) for v in (0.0, 1.0, 2.0)]
    monitor = harvester.Table([0.0, 2.0], [0.0, 0.0], "monitor")
    model = harvester.Harvester(matched(5e3), harvester.Rectifier(points, flat), monitor, 50e-12)
    with pytest.raises(MeasureError):
        model.settle(-14, 1e6)


def test_operating_point_is_the_highest_stable_state():
    # a chain that gives almost nothing near 0 V has a low state as well
    flat = harvester.Table([0.0, 2.0], [0.0, 0.0], "no leakage")
    currents = {0.0: 0.05e-6, 0.5: 0.2e-6, 1.0: 2.5e-6, 1.5: 2.0e-6, 2.0: 0.1e-6}
    points = [harvester.CorePoint(level, v, matched(5e3).amplitude(level, 1 / 5e3), complex(1 / 5e3, 0), i)
              for level in (harvester.emf(-15), harvester.emf(-13)) for v, i in currents.items()]
    monitor = harvester.Table([0.0, 2.0], [0.0, 0.0], "monitor")
    model = harvester.Harvester(matched(5e3), harvester.Rectifier(points, flat), monitor, 50e-12)
    result = model.settle(-14, 1e6)
    assert result["vout"] == pytest.approx(1.5 + 0.5 * 0.5 / 2.4, abs=1e-5)
    assert result["low_states"] == [pytest.approx(0.05 / 0.7, abs=1e-5)]


def test_a_core_that_never_charges_settles_at_ground():
    flat = harvester.Table([0.0, 2.0], [0.0, 0.0], "no leakage")
    points = [harvester.CorePoint(level, v, matched(5e3).amplitude(level, 1 / 5e3), complex(1 / 5e3, 0), -1e-9)
              for level in (harvester.emf(-15), harvester.emf(-13)) for v in (0.0, 1.0, 2.0)]
    monitor = harvester.Table([0.0, 2.0], [0.0, 0.0], "monitor")
    model = harvester.Harvester(matched(5e3), harvester.Rectifier(points, flat), monitor, 50e-12)
    assert model.settle(-14, 1e6)["vout"] == 0.0
    # the same core above a lowest output of 1 V says nothing about where it settles
    above = harvester.Rectifier([p for p in points if p.vout > 0], flat)
    with pytest.raises(MeasureError):
        harvester.Harvester(matched(5e3), above, monitor, 50e-12).settle(-14, 1e6)


def test_runs_that_still_move_widen_the_spread():
    flat = harvester.Table([0.0, 2.0], [0.0, 0.0], "no leakage")
    monitor = harvester.Table([0.0, 2.0], [0.0, 0.0], "monitor")

    def model(change):
        points = [harvester.CorePoint(level, v, matched(5e3).amplitude(level, 1 / 5e3), complex(1 / 5e3, 0),
                                      3e-6 - 1e-6 * v, change)
                  for level in (harvester.emf(-15), harvester.emf(-13)) for v in (0.0, 1.0, 2.0)]
        return harvester.Harvester(matched(5e3), harvester.Rectifier(points, flat), monitor, 50e-12)

    assert model(0.0).settle(-14, 1e6)["spread"] == 0
    # 0.1 uA on a slope of 2 uA/V moves VOUT by 50 mV, either sign of the change
    assert model(0.1e-6).settle(-14, 1e6)["spread"] == pytest.approx(0.05, abs=1e-4)
    assert model(-0.1e-6).settle(-14, 1e6)["spread"] == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("field, value", [("current", float("nan")), ("amplitude", 0.0),
                                          ("admittance", complex(float("inf"), 0)), ("change", float("nan"))])
def test_rectifier_garbled_run_fails(field, value):
    points = grid()
    bad = points[2]
    points[2] = harvester.CorePoint(**{**bad.__dict__, field: value})
    with pytest.raises(MeasureError):
        harvester.Rectifier(points, leakage())
