"""Shared parts of the command benches: the RF source, figures, trim pins, monitor ramps and harvester holds."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from bukwell import measure, spice, trim  # noqa: E402

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
RAMP_RATE = 20.0  # V/s, slow enough that comparator delay moves a trip by well under 1 mV
RAMP_START = 300e-6  # s at the ramp's first level after a dead start, past the slowest ready sequence
HOLD_CYCLES = 3000
WINDOW = 200


def emf(dbm):
    """Peak EMF of a 50 Ohm source with the given available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def trim_params(code):
    return {f"b{bit}": value for bit, value in enumerate(trim.bits(code))}


# MONITOR RAMPS

def ramp(setting, code, start, peak, end, tag, temp=None):
    """Rising (and, if end < peak, falling) trip of PG on a slow VOUT ramp that follows a dead start."""
    t0 = RAMP_START
    t1 = t0 + (peak - start) / RAMP_RATE
    t2 = t1 + max(peak - end, 0.01) / RAMP_RATE
    params = dict(trim_params(code), v0=start, v1=peak, v2=end, t0=t0, t1=t1, t2=t2)
    data, _ = spice.run(setting, "pg_ramp", tag, params, temp, outputs=["ramp.txt"])
    wave = data["ramp.txt"]
    t, vout, pg = wave["time"], wave["v(vout)"], wave["v(pg)"]
    up, down = (t >= t0) & (t <= t1), t > t1
    rise = measure.trip_voltage(t[up], vout[up], pg[up], "rise")
    fall = measure.trip_voltage(t[down], vout[down], pg[down], "fall") if end < peak else None
    return rise, fall


def untrimmed_27c(setting):
    """The sample's untrimmed rising trip at 27 C, from which production picks its code."""
    nominal = trim.nominal(trim.UNTRIMMED)
    rise, _ = ramp(setting, trim.UNTRIMMED, nominal - 0.2, nominal + 0.2, nominal + 0.2, "untrimmed_27c", temp=27)
    return rise


def production_code(setting):
    untrimmed = untrimmed_27c(setting)
    code = trim.code_for(untrimmed)
    figure("rise_untrimmed_v", untrimmed)
    figure("code", code)
    return untrimmed, code


def trips(setting, code, expected, tag, temp=None):
    """Rising and falling trips from a ramp of +-60 mV around the expected rise, down past the hysteresis."""
    return ramp(setting, code, expected - 0.06, expected + 0.06, expected - 0.22, tag, temp)


def corner_trips(setting, code, untrimmed, tag="trimmed"):
    """Rising and falling trips of the trimmed part at the corner's own temperature."""
    return trips(setting, code, trim.predicted(untrimmed, code), tag)


# HARVESTER RUNS

def harvester_run(setting, tag, dbm, vhold, rload, code, pg_high, hold_cycles, stop_cycles, swaps=None,
              stop_on_pg=False):
    params = dict(trim_params(code), emf=emf(dbm), vhold=vhold, rload=rload, pg_high=int(pg_high),
                  hold_cycles=max(hold_cycles, 1), stop_cycles=stop_cycles, stop_on_pg=int(stop_on_pg))
    data, _ = spice.run(setting, "rect_hold", tag, params, outputs=["hold.txt"], swaps=swaps)
    wave = data["hold.txt"]
    return wave["time"], wave["v(vout)"], wave["v(pg)"]
