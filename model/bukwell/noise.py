"""Threshold noise of the power-good comparator at VOUT, an estimate from ngspice's .noise at one operating point."""

import argparse
import math
import resource
import sys

import numpy as np

from bukwell import measure, spice, trim
from bukwell.measure import MeasureError

F_LOW_HZ = 1.0  # flicker below 1 Hz moves the threshold more slowly than a start-up, so it counts as drift
BRACKET_V = (0.15, 0.10)  # ramp from below the falling trip to above the rising one, about the nominal
MARGIN_V = 0.020  # operating point below the rising trip, where the pole has reached its plateau
PIN_LIMIT_A = 1e-12  # current left in the state pin, against 7.5 nA in each input device
STATE_LIMIT_V = 1e-3  # ref_drain of the pinned op against the ramp at the same VOUT


# SPECTRA

def spectrum(freq, *columns):
    """Frequency and columns as arrays, or an error unless the frequency is positive and increasing."""
    freq, out = measure.aligned(freq, columns, "spectrum")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if any(np.any(column < 0) for column in out):
        raise MeasureError("a spectrum value is negative")
    return freq, out


def log_interp(f, freq, values):
    """values at f, on straight lines between the points in log-log."""
    return float(np.exp(np.interp(math.log(f), np.log(freq), np.log(values))))


def band_power(freq, density, low, high):
    """Integral of density squared from low to high, each interval taken as a power law between its points.

    The rule is exact for a white and for a 1/f density. density is in V/sqrt(Hz), the result in V^2.
    """
    freq, (density,) = spectrum(freq, density)
    if not low < high:
        raise MeasureError(f"band from {low:.4g} Hz to {high:.4g} Hz is empty or reversed")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:.4g} Hz to {high:.4g} Hz is outside the sweep "
                           f"{freq[0]:.4g} Hz to {freq[-1]:.4g} Hz")
    if np.any(density == 0):
        raise MeasureError("a density of zero cannot be integrated in log-log")
    power = density ** 2
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    s = np.concatenate(([log_interp(low, freq, power)], power[inside], [log_interp(high, freq, power)]))
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


# STAGE RESPONSE

def corner_frequency(freq, gain):
    """Frequency where |gain| first falls 3 dB below its value at the lowest frequency, interpolated in log-log."""
    freq, (gain,) = spectrum(freq, np.abs(gain))
    if gain[0] == 0:
        raise MeasureError("the stage has no gain at the lowest frequency")
    level = gain[0] / math.sqrt(2)
    if np.any(gain[1:] > gain[0] * math.sqrt(2)):
        raise MeasureError("the gain peaks 3 dB above its low-frequency value, so the stage is not one dominant pole")
    below = np.nonzero(gain < level)[0]
    if not len(below):
        raise MeasureError(f"the gain never falls 3 dB by {freq[-1]:.4g} Hz")
    k = below[0] - 1
    fraction = math.log(level / gain[k]) / math.log(gain[k + 1] / gain[k])
    return float(freq[k] * (freq[k + 1] / freq[k]) ** fraction)


def threshold_noise(freq, input_density, gain, low=F_LOW_HZ):
    """rms threshold noise at VOUT, from .noise and .ac on one frequency grid.

    The input-referred density is integrated from f_low to the noise bandwidth of one pole:

        v^2 = integral of S_in(f) df from f_low to (pi/2) f3dB

    The stage is taken as the one slow mode through which the latch regenerates, with its pole at
    f3dB. Above the band the input-referred density rises again, because the gain falls faster than
    the drains' own noise, and that noise is filtered by the latch before it can move the trip.
    """
    freq, (input_density, gain) = spectrum(freq, input_density, np.abs(gain))
    f3db = corner_frequency(freq, gain)
    high = math.pi / 2 * f3db
    return {
        "rms_uv": 1e6 * math.sqrt(band_power(freq, input_density, low, high)),
        "f3db_hz": f3db,
        "f_low_hz": low,
        "f_high_hz": high,
    }


# COMPARATOR RUN

def comparator_noise(setting, code, tag=None):
    """Threshold noise at VOUT of a trim code, with the rising trip and the operating point below it."""
    nominal = trim.nominal(code)
    params = {f"b{bit}": value for bit, value in enumerate(trim.bits(code))}
    params.update(vlow=round(nominal - BRACKET_V[0], 4), vhigh=round(nominal + BRACKET_V[1], 4), margin=MARGIN_V)
    data, log = spice.run(setting, "pg_noise", tag or f"pg_noise_{code}", params, outputs=["gain.txt", "noise.txt"])

    # OPERATING POINT
    if abs(spice.printed(log, "pin_current")) > PIN_LIMIT_A:
        raise spice.SimulationError(f"the state pin still carries {spice.printed(log, 'pin_current'):.3g} A")
    if abs(spice.printed(log, "ref_error")) > STATE_LIMIT_V:
        raise spice.SimulationError("the pinned op is not the ramp's state: ref_drain moved "
                                    f"{1e3 * spice.printed(log, 'ref_error'):.2f} mV")
    if spice.printed(log, "drains") <= 0:
        raise spice.SimulationError("the operating point is not on the low branch: tap_drain is below ref_drain")
    gain, noise = data["gain.txt"], data["noise.txt"]
    if len(gain["frequency"]) != len(noise["frequency"]) or not np.allclose(gain["frequency"], noise["frequency"]):
        raise MeasureError("the .ac and .noise sweeps are on different frequencies")
    if gain["gain_real"][0] >= 0:
        raise spice.SimulationError("the drain difference rises with VOUT, so the op is the latch's unstable branch")

    figures = threshold_noise(noise["frequency"], noise["inoise_spectrum"], gain["gain"])
    figures.update(vtrip_v=spice.printed(log, "vtrip"), vop_v=spice.printed(log, "vop"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=trim.UNTRIMMED)
    args = parser.parse_args(argv)
    try:
        figures = comparator_noise(spice.Setting.from_environment(), args.code)
    except (MeasureError, spice.SimulationError, ValueError) as error:
        print("failure: " + str(error).replace("=", ":"))
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("PG threshold noise, a .noise estimate at one operating point below the rising trip")
    print(f"noise_estimate_uv_rms = {figures['rms_uv']:.4g}")
    for name in ("f3db_hz", "f_low_hz", "f_high_hz", "vtrip_v", "vop_v"):
        print(f"noise_estimate_{name} = {figures[name]:.6g}")
    print(f"cpu time {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
