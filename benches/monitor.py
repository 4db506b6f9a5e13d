"""Monitor benches: trips, trim range, PG over the range, quiescent current and brown-out."""

import numpy as np

from bukwell import measure, spice, trim
from bukwell.measure import MeasureError
from common import RAMP_RATE, corner_trips, figure, production_code, ramp, trim_params, trips

SAG_LEVELS = (0.3, 0.5, 0.7, 0.92, 0.97)


def pg_trim(setting):
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    figure("rise_v", rise)
    figure("fall_v", fall)
    figure("hyst_mv", 1e3 * (rise - fall))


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
