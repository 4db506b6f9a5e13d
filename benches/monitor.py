"""Monitor benches: trips, trim range, PG over the range, quiescent current, brown-out and fast falls."""

import numpy as np

from bukwell import measure, spice, trim
from bukwell.measure import MeasureError
from common import (HOLD_CYCLES, PERIOD, RAMP_RATE, corner_trips, emf, figure, production_code, ramp, trim_params,
                    trips)

SAG_LEVELS = (0.3, 0.5, 0.7, 0.92, 0.97)
FALL_RATES = (1, 5, 20, 50)  # mV/us
FALL_CYCLES = 40000  # a cap: without RF the run stops once VOUT is at 0.70 V, about 30,000 cycles at tt
REARM_CYCLES = 150000  # a cap: the run stops once PG rises after the RF returns
DEAD_HOLD_V = 1.30  # above every trimmed rising trip that the specification allows


def pg_trim(setting):
    untrimmed, code = production_code(setting)
    pg_from_dead(setting, code)
    rise, fall = corner_trips(setting, code, untrimmed)
    figure("rise_v", rise)
    figure("fall_v", fall)
    figure("hyst_mv", 1e3 * (rise - fall))


def pg_from_dead(setting, code):
    """The trimmed part from dead nodes: VOUT rises to DEAD_HOLD_V and is held; PG over VOUT at the end."""
    data, _ = spice.run(setting, "pg_dead", "dead", dict(trim_params(code), vhold=DEAD_HOLD_V), outputs=["dead.txt"])
    wave = data["dead.txt"]
    t, vout, pg = wave["time"], wave["v(vout)"], wave["v(pg)"]
    _, _, risen, end = measure.dead_start(t, vout, pg, DEAD_HOLD_V - 0.01)
    if risen is not None:
        figure("dead_pg_us", 1e6 * risen)
    figure("dead_pg_frac", end)


def trim_temperature(setting):
    """Rising and falling trips of codes 7 and 8 at 0, 27 and 70 C; a make target, not a CI bench."""
    for code in (7, 8):
        for temp in (0, 27, 70):
            rise, fall = trips(setting, code, trim.nominal(code), f"code{code}_{temp}c", temp)
            figure(f"rise_code{code}_{temp}c_v", rise)
            figure(f"hyst_code{code}_{temp}c_mv", 1e3 * (rise - fall))


def trim_range(setting):
    rises = []
    for code in trim.CODES:
        nominal = trim.nominal(code)
        try:
            rise, _ = ramp(setting, code, nominal - 0.08, nominal + 0.08, nominal + 0.08, f"code{code}")
        except MeasureError:
            # a trip outside its code's window is measured over the whole trim range
            low, high = trim.nominal(trim.CODES[0]) - 0.1, trim.nominal(trim.CODES[-1]) + 0.1
            rise, _ = ramp(setting, code, low, high, high, f"code{code}_whole")
        rises.append(rise)
        figure(f"rise_code{code}_v", rise)
    figure("span_mv", 1e3 * (rises[-1] - rises[0]))
    figure("step_max_mv", 1e3 * measure.largest_step(rises))


def pg_range(setting):
    untrimmed, code = production_code(setting)
    top = 1.95
    data, _ = spice.run(setting, "pg_sweep", "sweep", dict(trim_params(code), vtop=top, rate=RAMP_RATE),
                        outputs=["sweep.txt"])
    wave = data["sweep.txt"]
    t, vout, pg = wave["time"], wave["v(vout)"], wave["v(pg)"]
    turn = t[np.argmax(vout)]
    up, down = t <= turn, t > turn
    rise = measure.trip_voltage(t[up], vout[up], pg[up], "rise")
    fall = measure.trip_voltage(t[down], vout[down], pg[down], "fall")
    guard = 0.005
    fraction = np.where(vout > 0.05, pg / np.maximum(vout, 0.05), 0.0)
    low = ((up & (vout >= 0.9) & (vout <= rise - guard)) | (down & (vout >= 0.9) & (vout <= fall - guard)))
    high = ((up & (vout >= rise + guard)) | (down & (vout >= fall + guard))) & (vout <= top)
    if not np.any(low) or not np.any(high):
        raise MeasureError("the sweep never reached both sides of the threshold")
    figure("rise_v", rise)
    figure("fall_v", fall)
    figure("low_max_frac", float(np.max(fraction[low])))
    figure("high_min_frac", float(np.min(fraction[high])))

    worst = 0.0
    for stop in (1.05, 1.15):
        data, _ = spice.run(setting, "pg_fast", f"fast_{round(stop * 100)}", dict(trim_params(code), vstop=stop),
                            outputs=["fast.txt"])
        wave = data["fast.txt"]
        above = wave["v(vout)"] >= 0.9
        if not np.any(above):
            raise MeasureError(f"fast rise to {stop} V never reached 0.9 V")
        part = measure.pg_fraction(wave["v(vout)"][above], wave["v(pg)"][above])
        figure(f"fast_{round(stop * 100)}_max_frac", float(np.max(part)))
        worst = max(worst, float(np.max(part)))
    figure("fast_low_max_frac", worst)


def iq(setting):
    untrimmed, code = production_code(setting)
    data, _ = spice.run(setting, "iq", "iq", dict(trim_params(code)), outputs=["iq.txt"])
    wave = data["iq.txt"]
    t, vout, pg, current = wave["time"], wave["v(vout)"], wave["v(pg)"], -wave["i(vsup)"]
    settle = t[-1] / 2
    measure.pg_settled(t, vout, pg, settle, t[-1])
    late = t >= settle
    figure("pg_frac", float(np.min(measure.pg_fraction(vout[late], pg[late]))))
    figure("i_na", 1e9 * float(np.trapezoid(current[late], t[late]) / (t[-1] - settle)))


def pg_sag(setting):
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    figure("rise_v", rise)
    figure("fall_v", fall)
    edge, fall_at, dwell, wait, settle = 20e-6, 50e-6, 100e-6, 800e-6, 50e-6
    returned = fall_at + edge + dwell
    ramp = returned + edge + wait
    end = ramp + edge + 400e-6
    lows, highs = [], []
    for level in SAG_LEVELS:
        params = dict(trim_params(code), vhigh=rise + 0.020, vsag=level, vheld=rise - 0.010, edge=edge,
                      t_fall=fall_at, t_return=returned, t_ramp=ramp, t_end=end)
        data, _ = spice.run(setting, "pg_sag", f"sag_{round(level * 100)}", params, outputs=["sag.txt"])
        wave = data["sag.txt"]
        t, vout = wave["time"], wave["v(vout)"]
        low, high, ready_at = measure.brownout(t, vout, wave["v(pg)"], wave["v(xmon.xpg.ready)"],
                                               fall_at, returned, ramp, settle)
        held = vout[(t >= returned + edge) & (t <= ramp)]
        if np.max(held) > rise - 0.005:
            raise MeasureError(f"sag to {level} V: VOUT reached {np.max(held):.4f} V while held below the trip")
        tag = round(level * 100)
        figure(f"low_{tag}_max_frac", low)
        figure(f"high_{tag}_min_frac", high)
        figure(f"ready_{tag}_us", 0.0 if ready_at is None else 1e6 * (ready_at - returned - edge))
        lows.append(low)
        highs.append(high)
    figure("low_max_frac", max(lows))
    figure("high_min_frac", min(highs))


def harvested_sag(setting, tag, restore, cycles):
    """A held -14 dBm harvester loses its RF and falls through both trips toward 0.85 V.

    With restore, -14 dBm returns once VOUT is at 0.85 V and the run goes on until PG rises again.
    """
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    figure("rise_v", rise)
    figure("fall_v", fall)
    params = dict(trim_params(code), emf=emf(-14), vhold=rise + 0.1, rload="1meg", vrestore=0.85,
                  restore=int(restore), hold_cycles=HOLD_CYCLES, stop_cycles=HOLD_CYCLES + cycles)
    data, _ = spice.run(setting, "pg_fall", tag, params, outputs=["fall.txt"])
    wave = data["fall.txt"]
    t, vout, pg, ready = wave["time"], wave["v(vout)"], wave["v(pg)"], wave["v(xdut.xmon.xpg.ready)"]
    release = HOLD_CYCLES * PERIOD
    before = t <= release
    if measure.pg_fraction(vout[before][-1:], pg[before][-1:])[0] < 0.9:
        raise MeasureError("PG is not high at the release")
    fallen, v_fallen = measure.pg_fall(t, vout, pg, release)
    figure("vout_pg_fall_v", v_fallen)
    figure("fall_margin_mv", 1e3 * (v_fallen - fall))
    figure("cycles_run", (t[-1] - release) / PERIOD)
    return t, vout, pg, ready, wave["v(rfon)"], fallen, rise


def pg_fall(setting):
    t, vout, pg, ready, _, fallen, _ = harvested_sag(setting, "pg_fall", False, FALL_CYCLES)
    # the brown-out re-arms ready; VOUT where it falls tells how far below its trip the detector fired
    armed = measure.pg_fraction(vout, ready)
    since = t >= fallen
    figure("vout_rearm_v", float(np.interp(measure.crossing(t[since], armed[since], 0.5, "fall"), t, vout)))


def pg_rearm(setting):
    t, vout, pg, ready, rfon, fallen, rise = harvested_sag(setting, "pg_rearm", True, REARM_CYCLES)
    figure("vout_min_v", float(np.min(vout[t >= fallen])))
    returned = measure.crossing(t, rfon, 0.5, "rise")
    low, end, last = measure.rearm(t, vout, pg, ready, fallen, returned, rise)
    figure("rearm_low_max_frac", low)
    figure("rearm_us", 1e6 * (end - returned))
    figure("pg_end_frac", last)


def pg_fall_rate(setting):
    """PG against the rate of a falling, and of a rising, storage ramp; a make target, not a CI bench."""
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    figure("rise_v", rise)
    figure("fall_v", fall)
    for rate in FALL_RATES:
        for edge, start, stop, trip in (("fall", rise + 0.1, fall - 0.12, fall), ("rise", fall - 0.05, rise + 0.1, rise)):
            params = dict(trim_params(code), v0=start, v1=stop, rate=rate * 1e3, pg0=int(edge == "fall"))
            data, _ = spice.run(setting, "pg_fall_rate", f"{edge}_{rate}", params, outputs=["ramp.txt"])
            wave = data["ramp.txt"]
            t, vout, pg = wave["time"], wave["v(vout)"], wave["v(pg)"]
            crossed = measure.crossing(t, vout, trip, edge)
            when = measure.crossing(t, pg - 0.5 * vout, 0.0, edge)
            figure(f"{edge}_{rate}_delay_us", 1e6 * (when - crossed))
            figure(f"{edge}_{rate}_vout_v", float(np.interp(when, t, vout)))
