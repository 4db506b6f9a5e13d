"""Limiter benches: the fast rise and the loop's phase margins."""

import os

from bukwell import measure, spice
from bukwell.measure import MeasureError
from common import figure

LOOP_CASES = 31  # five shunt currents by six storage capacitors, and VOUT fed from vdd


def lim_rise(setting):
    """Peak VOUT for 200 uA ramped into the limiter and its loads in 1 us, from a held start.

    1.70 V starts the rise at the clamp; 1.50 V is near where -14 dBm settles, so the shunt gate
    starts from zero.
    """
    peaks = []
    for start in (1.5, 1.7):
        _, log = spice.run(setting, "lim_rise", f"rise_{round(start * 100)}", dict(vstart=start))
        peak = spice.printed(log, "peak_v")
        figure(f"peak_from_{round(start * 100)}_v", peak)
        figure(f"end_from_{round(start * 100)}_v", spice.printed(log, "end_v"))
        peaks.append(peak)
    figure("peak_v", max(peaks))


# LOOP GAIN

def lim_loop(folder):
    """Phase margins from the loop-gain files that the lim_loop deck wrote in its run folder."""
    files = sorted(name for name in os.listdir(folder) if name.startswith("loop_") and name.endswith(".txt"))
    if len(files) != LOOP_CASES:
        raise MeasureError(f"{len(files)} loop_*.txt files in {folder}, expected {LOOP_CASES}")
    cases = {}
    for name in files:
        case = name[len("loop_"):-len(".txt")]
        try:
            cases[case] = measure.phase_margin(*measure.read_loop(os.path.join(folder, name)))
        except MeasureError as error:
            raise MeasureError(f"case {case}: {error}") from error
        margin, cross, gain_margin = cases[case]
        if margin is None:
            margin_text = "phase never reaches -180 deg" if gain_margin is None else f"gain margin {gain_margin:.1f} dB"
            print(f"case {case}: no crossover, loop gain below unity from 1 mHz, {margin_text}")
        else:
            figure(f"pm_{case}", margin)
    worst, margin = measure.least_margin(cases)
    print(f"least margin in case {worst}")
    figure("pm_deg", margin)
