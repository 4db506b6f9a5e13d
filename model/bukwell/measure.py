"""Figures that the benches compute from simulated waveforms."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


# WAVEFORM FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_loop(path):
    """Frequency, real and imaginary return ratio from a headerless three-column wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no loop-gain file {path}: {error}") from error
    if len(lines) < 2 or any(len(fields) != 3 for fields in lines):
        raise MeasureError(f"{path}: not three columns of at least two rows")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def aligned(axis, signals, what):
    """An axis of two or more points and signals of its length, all as finite arrays."""
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or len(axis) < 2:
        raise MeasureError(f"a {what} needs at least two points")
    if not np.all(np.isfinite(axis)):
        raise MeasureError(f"a {what} point is not finite")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != axis.shape:
            raise MeasureError(f"a {what} column and its axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError(f"a {what} value is not finite")
        out.append(signal)
    return axis, out


def _checked(t, *signals):
    t, out = aligned(t, signals, "waveform")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, out


# RECTIFIER HOLD AND RELEASE

def window(t, v, period, cycles):
    """The last `cycles` RF periods, resampled on a uniform grid of 50 points a period."""
    t, (v,) = _checked(t, v)
    span = period * cycles
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"waveform spans {t[-1] - t[0]:.4g} s, window needs {span:.4g} s")
    grid = np.linspace(t[-1] - span, t[-1], cycles * 50 + 1)
    return grid, np.interp(grid, t, v)


def mean_over(t, v, period, cycles):
    grid, values = window(t, v, period, cycles)
    return float(np.trapezoid(values, grid) / (grid[-1] - grid[0]))


def drift_mv_us(t, v, period, cycles=200):
    """Slope of the cycle means of v over the last `cycles` periods, from a least-squares line, in mV/us."""
    grid, values = window(t, v, period, cycles)
    per_cycle = values[:-1].reshape(cycles, -1).mean(axis=1)
    centres = grid[:-1].reshape(cycles, -1).mean(axis=1)
    slope = np.polyfit(centres - centres[0], per_cycle, 1)[0]
    return float(slope * 1e3 / 1e6)


def held_drift(t, v, period, v_hold, cycles=200, guard=1e-3):
    """Drift after release from a hold, or an error when the window sags below the hold."""
    mean = mean_over(t, v, period, cycles)
    if mean < v_hold - guard:
        raise MeasureError(
            f"window mean {mean:.5f} V lies {1e3 * (v_hold - mean):.2f} mV below the hold at {v_hold:.5f} V")
    return drift_mv_us(t, v, period, cycles), mean


def settled_secant(v1, d1, v2, d2):
    """Output where the drift crosses zero, from drifts d1 and d2 at holds v1 and v2 that bracket it."""
    for value in (v1, d1, v2, d2):
        if not math.isfinite(value):
            raise MeasureError("secant input is not finite")
    if v1 == v2:
        raise MeasureError("secant needs two distinct holds")
    (low, d_low), (high, d_high) = sorted(((v1, d1), (v2, d2)))
    if not (d_low >= 0 >= d_high) or d_low == d_high:
        raise MeasureError(
            f"holds at {low:.4f} V ({d_low:+.4g} mV/us) and {high:.4f} V ({d_high:+.4g} mV/us) do not bracket "
            "a settled output: the lower hold must charge and the upper one discharge")
    return low - d_low * (high - low) / (d_high - d_low)


def settled_output(holds):
    """Settled output from [(hold voltage, drift)], by the secant of the neighbouring pair that brackets it."""
    if len(holds) < 2:
        raise MeasureError("a settled output needs at least two holds")
    ordered = sorted(holds)
    for (v1, d1), (v2, d2) in zip(ordered, ordered[1:]):
        if d1 >= 0 >= d2 and d1 != d2:
            return settled_secant(v1, d1, v2, d2)
    raise MeasureError("no two neighbouring holds bracket the settled output: "
                       + ", ".join(f"{v:.4f} V {d:+.4g} mV/us" for v, d in ordered))


# HELD BLOCK RUNS

def cycles_between(t, period, first, last):
    """Uniform grid of 50 points a period over cycles first to last, counted from t = 0."""
    start, stop = first * period, last * period
    # a saved waveform starts on the first time step at or after its start
    slack = period / 20
    if last <= first or t[0] > start + slack or t[-1] < stop - slack:
        raise MeasureError(f"waveform from {t[0]:.4g} to {t[-1]:.4g} s does not hold cycles {first} to {last}")
    return np.linspace(start, stop, (last - first) * 50 + 1)


def cycle_mean(t, v, period, first, last):
    """Mean of v over whole cycles first to last."""
    t, (v,) = _checked(t, v)
    grid = cycles_between(t, period, first, last)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (grid[-1] - grid[0]))


def fundamental(t, v, period, first, last):
    """Complex peak phasor of v at 1/period over whole cycles, so that v = Re(V exp(jwt))."""
    t, (v,) = _checked(t, v)
    grid = cycles_between(t, period, first, last)
    phase = np.exp(-2j * np.pi * grid / period)
    return complex(2 * np.trapezoid(np.interp(grid, t, v) * phase, grid) / (grid[-1] - grid[0]))


def next_hold(holds, step, most=4):
    """Next hold voltage in the search for a bracketing pair: None once two neighbours bracket.

    The search steps outward by twice `step` from the hold on the side where the drifts point, never
    below 0 V, and gives up after `most` holds.
    """
    ordered = sorted(holds)
    if len(ordered) < 2:
        raise MeasureError("the search starts from two holds")
    if any(d1 >= 0 >= d2 and d1 != d2 for (_, d1), (_, d2) in zip(ordered, ordered[1:])):
        return None
    if len(ordered) >= most:
        raise MeasureError(f"{len(ordered)} holds and none bracket the settled output: "
                           + ", ".join(f"{v:.4f} V {d:+.4g} mV/us" for v, d in ordered))
    if ordered[-1][1] > 0:
        return ordered[-1][0] + 2 * step
    if ordered[0][0] <= 0:
        raise MeasureError("the output discharges even from a 0 V hold")
    return max(ordered[0][0] - 2 * step, 0.0)


# LOOP GAIN

PLATEAU_DEG = 20  # largest phase at the sweep start, from 0 or 180 degrees, still taken as the DC plateau


def phase_margin(freq, real, imag):
    """Phase margin of a return ratio T(f) whose sweep starts on its low-frequency plateau.

    Returns (margin in degrees or None, crossover frequency or None, gain margin in dB or None).
    A loop whose gain stays below unity has no crossover and is returned with its gain margin only;
    a negligible T of either sign is such a loop.
    """
    freq, (real, imag) = _checked(freq, real, imag)
    gain = np.asarray(real) + 1j * np.asarray(imag)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("return ratio is zero at a point of the sweep")

    # LOW-FREQUENCY PLATEAU
    # A sweep that starts above a pole may start just below unity with a large gain below it,
    # so the sign and size of T are read only where the phase is still flat.
    start = math.degrees(math.atan2(gain[0].imag, gain[0].real))
    positive_feedback = abs(start) >= 180 - PLATEAU_DEG
    if abs(start) > PLATEAU_DEG and not positive_feedback:
        raise MeasureError(f"the sweep starts at {start:.1f} degrees, above the loop's lowest pole, "
                           "so its low-frequency gain is unknown")
    if positive_feedback and magnitude[0] >= 1:
        raise MeasureError(f"positive feedback with |T| = {magnitude[0]:.3g} at the lowest frequency")
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    phase_deg += start - phase_deg[0]
    if positive_feedback and start > 0:
        phase_deg -= 360

    # GAIN MARGIN
    # |T| wherever the phase passes an odd multiple of 180 degrees, and at DC for a negative T
    turns = np.floor((phase_deg + 180) / 360)
    levels = []
    if positive_feedback:
        levels.append(magnitude[0])
    for k in np.nonzero(turns[1:] != turns[:-1])[0]:
        edge = 360 * max(turns[k], turns[k + 1]) - 180
        fraction = (edge - phase_deg[k]) / (phase_deg[k + 1] - phase_deg[k])
        levels.append(magnitude[k] + fraction * (magnitude[k + 1] - magnitude[k]))
    gain_margin = float(-20 * math.log10(max(levels))) if levels else None

    # UNITY CROSSINGS
    above = magnitude >= 1
    if not np.any(above):
        return None, None, gain_margin
    if np.all(above) or above[-1]:
        raise MeasureError("loop gain is still above unity at the end of the sweep")
    margins = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        logm = np.log10(magnitude[k:k + 2])
        fraction = (0 - logm[0]) / (logm[1] - logm[0])
        cross_phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
        logf = np.log10(freq[k:k + 2])
        margins.append((float(180 + cross_phase), float(10 ** (logf[0] + fraction * (logf[1] - logf[0])))))
    margin, cross_freq = min(margins)
    return margin, cross_freq, gain_margin


def least_margin(cases):
    """The worst case of {name: (margin, crossover, gain margin)}; cases with no crossover are skipped."""
    crossing = {name: case for name, case in cases.items() if case[0] is not None}
    if not crossing:
        raise MeasureError("no case reaches unity loop gain, so no phase margin exists")
    name = min(crossing, key=lambda key: crossing[key][0])
    return name, crossing[name][0]


# LOSS BREAKDOWN

def conduction(t, v_from, v_to, magnitude):
    """Forward charge, reverse charge and mean channel loss of a device that conducts from v_from to v_to.

    The model gives the channel current as a magnitude; it flows from the higher node to the lower one.
    Charges are totals over the waveform, in coulombs, and the loss is a mean power in watts.
    """
    t, (v_from, v_to, magnitude) = _checked(t, v_from, v_to, magnitude)
    span = t[-1] - t[0]
    if span <= 0:
        raise MeasureError("waveform spans no time")
    drop = v_from - v_to
    current = np.abs(magnitude) * np.sign(drop)
    forward = float(np.trapezoid(np.maximum(current, 0), t))
    reverse = float(np.trapezoid(np.maximum(-current, 0), t))
    loss = float(np.trapezoid(np.abs(magnitude * drop), t) / span)
    return forward, reverse, loss


def junction(t, v_forward, current):
    """Forward charge and mean loss of a junction whose current is positive when forward-biased."""
    t, (v_forward, current) = _checked(t, v_forward, current)
    span = t[-1] - t[0]
    if span <= 0:
        raise MeasureError("waveform spans no time")
    charge = float(np.trapezoid(np.maximum(current, 0), t))
    return charge, float(np.trapezoid(current * v_forward, t) / span)


# THRESHOLDS

def crossing(x, y, level, edge):
    """First x where y passes level on a 'rise' or 'fall' edge, interpolated."""
    x, (y,) = _checked(x, y)
    if edge == "rise":
        hits = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if not len(hits):
        raise MeasureError(f"no {edge} through {level}")
    k = hits[0]
    fraction = (level - y[k]) / (y[k + 1] - y[k])
    return float(x[k] + fraction * (x[k + 1] - x[k]))


def trip_voltage(t, vout, pg, edge):
    """VOUT at which PG crosses half of VOUT on the given edge."""
    t, (vout, pg) = _checked(t, vout, pg)
    when = crossing(t, pg - 0.5 * vout, 0.0, edge)
    return float(np.interp(when, t, vout))


def pg_fraction(vout, pg):
    vout = np.asarray(vout, dtype=float)
    pg = np.asarray(pg, dtype=float)
    if np.any(vout <= 0):
        raise MeasureError("PG fraction needs a positive VOUT")
    return pg / vout


def pg_settled(t, vout, pg, start, stop):
    """An error when PG lies between 10 % and 90 % of VOUT anywhere in [start, stop]."""
    t, (vout, pg) = _checked(t, vout, pg)
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError("PG window holds no samples")
    fraction = pg_fraction(vout[inside], pg[inside])
    bad = (fraction > 0.1) & (fraction < 0.9)
    if np.any(bad):
        first = t[inside][np.argmax(bad)]
        raise MeasureError(f"PG off the rails at {first:.4g} s ({fraction[np.argmax(bad)]:.2f} of VOUT)")


def largest_step(values):
    """Largest absolute difference between neighbours."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError("a step needs two values")
    return max(abs(b - a) for a, b in zip(values, values[1:]))


# BROWN-OUT

def brownout(t, vout, pg, ready, before, held, ramp, settle):
    """PG around a brown-out whose storage is held below the trip from `held` until `ramp`.

    Returns the highest PG/VOUT over [held, ramp], the lowest over the last `settle` seconds, and
    the time at which ready last rose before `ramp` (None when ready never fell).
    """
    t, (vout, pg, ready) = _checked(t, vout, pg, ready)
    if not t[0] < before < held < ramp < t[-1] - settle or settle <= 0:
        raise MeasureError("brown-out times out of order or outside the waveform")
    fraction = pg_fraction(vout, pg)
    if float(np.interp(before, t, fraction)) < 0.9:
        raise MeasureError(f"PG is not high before the sag at {before:.4g} s")
    inside = (t >= held) & (t <= ramp)
    late = t >= t[-1] - settle
    if not np.any(inside) or not np.any(late):
        raise MeasureError("brown-out window holds no samples")
    armed = pg_fraction(vout, ready)
    if float(np.interp(ramp, t, armed)) < 0.5:
        raise MeasureError(f"ready is still low when the ramp starts at {ramp:.4g} s")
    span = (t >= before) & (t <= ramp)
    rises = np.nonzero((armed[span][:-1] < 0.5) & (armed[span][1:] >= 0.5))[0]
    ready_at = float(t[span][rises[-1] + 1]) if len(rises) else None
    return float(np.max(fraction[inside])), float(np.min(fraction[late])), ready_at


# DEAD START

DEAD_FLOOR = 0.1  # V: below this VOUT the ratio PG/VOUT says nothing about the monitor


def dead_start(t, vout, pg, rise):
    """PG on a dead start: the highest PG/VOUT before VOUT first reaches the rising trip (VOUT at or above
    DEAD_FLOOR), the time VOUT reaches the trip, the time PG first passes 0.9 VOUT, and PG/VOUT at the end."""
    t, (vout, pg) = _checked(t, vout, pg)
    if not DEAD_FLOOR < rise:
        raise MeasureError(f"rising trip {rise} V is not above {DEAD_FLOOR} V")
    if vout[0] > DEAD_FLOOR:
        raise MeasureError(f"VOUT starts at {vout[0]:.3f} V, not dead")
    reached = np.nonzero(vout >= rise)[0]
    if not len(reached):
        raise MeasureError(f"VOUT never reaches the rising trip {rise:.4f} V (highest {np.max(vout):.4f} V)")
    before = (np.arange(len(t)) < reached[0]) & (vout >= DEAD_FLOOR)
    if not np.any(before):
        raise MeasureError("no samples between the floor and the rising trip")
    early = float(np.max(pg_fraction(vout[before], pg[before])))
    if vout[-1] <= 0:
        raise MeasureError("VOUT is not positive at the end")
    fraction = pg[-1] / vout[-1]
    risen = np.nonzero((vout >= DEAD_FLOOR) & (pg >= 0.9 * np.maximum(vout, DEAD_FLOOR)))[0]
    pg_at = float(t[risen[0]]) if len(risen) else None
    return early, float(t[reached[0]]), pg_at, float(fraction)


def settled_clamp(vout, vref, vref_settled, tap_fraction, share=0.01, band=0.05):
    """At the last sample: VREF's distance from its settled value as a share of it, and VOUT's distance from
    the clamp VREF / tap_fraction; an error unless they lie within share and band."""
    vout, vref = (np.asarray(values, dtype=float) for values in (vout, vref))
    if len(vout) != len(vref) or len(vout) == 0:
        raise MeasureError("VOUT and VREF must be samples of equal length")
    if not 0 < tap_fraction < 1 or not vref_settled > 0:
        raise MeasureError("no clamp from a tap fraction outside (0, 1) or a settled VREF that is not positive")
    off = float(abs(vref[-1] - vref_settled) / vref_settled)
    clamp = float(vref[-1] / tap_fraction)
    if off > share or abs(vout[-1] - clamp) > band:
        raise MeasureError(f"not settled: VREF {100 * off:.2f} % from its settled {vref_settled:.4f} V, VOUT "
                           f"{vout[-1]:.4f} V against the clamp {clamp:.4f} V")
    return off, float(vout[-1] - clamp)



# HARVESTED SAG

def pg_fall(t, vout, pg, start):
    """Time and VOUT at which PG first falls through half of VOUT after `start`."""
    t, (vout, pg) = _checked(t, vout, pg)
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"no waveform after {start:.4g} s")
    when = crossing(t[after], pg[after] - 0.5 * vout[after], 0.0, "fall")
    return when, float(np.interp(when, t, vout))


def rearm(t, vout, pg, ready, fallen, returned, rise):
    """PG after a brown-out whose supply returns at `returned`.

    PG/VOUT must fall below 0.1 after `fallen`. The hold starts when ready falls after that, so that PG's
    own falling edge lies outside it, and lasts until VOUT has passed `rise` after `returned` and ready has
    risen again. Returns the highest PG/VOUT over the hold, the time the hold ends and PG/VOUT at the end
    of the waveform.
    """
    t, (vout, pg, ready) = _checked(t, vout, pg, ready)
    if not t[0] <= fallen < returned < t[-1]:
        raise MeasureError("brown-out times out of order or outside the waveform")
    fraction = pg_fraction(vout, pg)
    armed = pg_fraction(vout, ready)
    low = np.nonzero((t >= fallen) & (fraction < 0.1))[0]
    if not len(low):
        raise MeasureError(f"PG never fell below 0.1 of VOUT after {fallen:.4g} s")
    start = t[low[0]]
    dropped = np.nonzero((t >= start) & (armed < 0.5))[0]
    if not len(dropped):
        raise MeasureError("ready never fell: the brown-out did not re-arm it")
    since = t >= t[dropped[0]]
    ready_at = crossing(t[since], armed[since], 0.5, "rise")
    back = t >= returned
    passed_at = crossing(t[back], vout[back], rise, "rise")
    end = max(ready_at, passed_at)
    hold = (t >= t[dropped[0]]) & (t <= end)
    return float(np.max(fraction[hold])), end, float(fraction[-1])
