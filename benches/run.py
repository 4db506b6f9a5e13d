#!/usr/bin/env python3
"""Command benches of the harvester: each runs its decks at one corner (and sample) and prints figures."""

import math
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from bukwell import harvester, measure, noise, spice, trim  # noqa: E402
from bukwell.measure import MeasureError  # noqa: E402

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
RAMP_RATE = 20.0  # V/s, slow enough that comparator delay moves a trip by well under 1 mV
ROWS = {
    "m14": dict(dbm=-14, vhold=1.25, rload="1meg"),
    "m10": dict(dbm=-10, vhold=1.2247, rload="250k"),
    "m17": dict(dbm=-17, vhold=1.25, rload="1meg"),
}
HOLD_CYCLES = 3000
RECT_CYCLES = 4000
WHOLE_CYCLES = 30000  # a cap: the run stops once PG rises
P0_CYCLES = 8000  # within 6 mV of the settled clamp at tt (12,000-cycle run)
WINDOW = 200
LOSS_CYCLES = 20
COMP_GUESSES = (1.50, 1.60)  # either side of the schematic core's settled output at -14 dBm into 1 MOhm, tt
BASE_GUESSES = (0.30, 0.37)  # the same for the diode-connected baseline
SAG_LEVELS = (0.3, 0.5, 0.7, 0.92, 0.97)
LOOP_CASES = 31  # five shunt currents by six storage capacitors, and VOUT fed from vdd


def emf(dbm):
    """Peak EMF of a 50 Ohm source with the given available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def trim_params(code):
    return {f"b{bit}": value for bit, value in enumerate(trim.bits(code))}


# MONITOR RAMPS

def ramp(setting, code, start, peak, end, tag, temp=None):
    """Rising (and, if end < peak, falling) trip of PG on a slow VOUT ramp."""
    t1 = (peak - start) / RAMP_RATE
    t2 = t1 + max(peak - end, 0.01) / RAMP_RATE
    params = dict(trim_params(code), v0=start, v1=peak, v2=end, t1=t1, t2=t2)
    data, _ = spice.run(setting, "pg_ramp", tag, params, temp, outputs=["ramp.txt"])
    wave = data["ramp.txt"]
    t, vout, pg = wave["time"], wave["v(vout)"], wave["v(pg)"]
    up = t <= t1
    rise = measure.trip_voltage(t[up], vout[up], pg[up], "rise")
    fall = measure.trip_voltage(t[~up], vout[~up], pg[~up], "fall") if end < peak else None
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


def rect_row(setting, row):
    conditions = ROWS[row]
    untrimmed, code = production_code(setting)
    rise, _ = corner_trips(setting, code, untrimmed)
    pg_high = conditions["vhold"] > rise
    t, vout, pg = harvester_run(setting, "rect_" + row, conditions["dbm"], conditions["vhold"], conditions["rload"],
                            code, pg_high, HOLD_CYCLES, RECT_CYCLES)
    measure.pg_settled(t, vout, pg, t[-1] - WINDOW * PERIOD, t[-1])
    drift, mean = measure.held_drift(t, vout, PERIOD, conditions["vhold"], WINDOW)
    figure("rise_v", rise)
    figure("vout_mean_v", mean)
    figure("drift_mv_us", drift)


def core_m14(setting):
    """The rectifier core alone behind the L-match, into 1 MOhm and 50 pF, from a 1.25 V hold."""
    conditions = ROWS["m14"]
    params = dict(emf=emf(conditions["dbm"]), vhold=conditions["vhold"], rload=conditions["rload"],
                  hold_cycles=HOLD_CYCLES, stop_cycles=RECT_CYCLES)
    data, _ = spice.run(setting, "core_hold", "core_m14", params, outputs=["hold.txt"])
    wave = data["hold.txt"]
    drift, mean = measure.held_drift(wave["time"], wave["v(vout)"], PERIOD, conditions["vhold"], WINDOW)
    figure("vout_mean_v", mean)
    figure("drift_mv_us", drift)


def rect_p0(setting):
    untrimmed, code = production_code(setting)
    t, vout, pg = harvester_run(setting, "rect_p0", 0, 1.95, "1meg", code, True, 0, P0_CYCLES)
    mean = measure.mean_over(t, vout, PERIOD, WINDOW)
    measure.pg_settled(t, vout, pg, t[-1] - WINDOW * PERIOD, t[-1])
    if mean < 1.50:
        raise MeasureError(f"window mean {mean:.3f} V is below 1.50 V, where no clamp has been shown")
    figure("vout_peak_v", float(np.max(vout)))
    figure("vout_v", mean)


def settle(setting, tag, dbm, rload, code, rise, guesses, swaps=None):
    """Settled output from holds at two guesses, and further out until two neighbours bracket it, by secant."""
    step = (guesses[1] - guesses[0]) / 2
    holds = [(vhold, hold_drift(setting, f"{tag}_{vhold:.4f}", dbm, vhold, rload, code, rise, swaps))
             for vhold in guesses]
    while (vhold := measure.next_hold(holds, step)) is not None:
        holds.append((vhold, hold_drift(setting, f"{tag}_{vhold:.4f}", dbm, vhold, rload, code, rise, swaps)))
    for vhold, drift in sorted(holds):
        figure(f"drift_{tag}_{int(round(vhold * 1000))}mv", drift)
    return measure.settled_output(holds)


def hold_drift(setting, tag, dbm, vhold, rload, code, rise, swaps=None):
    """Storage drift after release from a hold; no 1 mV guard, since an upper hold relaxes below itself."""
    t, vout, pg = harvester_run(setting, tag, dbm, vhold, rload, code, vhold > rise, HOLD_CYCLES, RECT_CYCLES, swaps)
    if vhold >= 0.9:
        measure.pg_settled(t, vout, pg, t[-1] - WINDOW * PERIOD, t[-1])
    return measure.drift_mv_us(t, vout, PERIOD, WINDOW)


def rect_ratio(setting):
    # the specification compares schematics, so both rectifiers run as schematics with wire loads
    setting = setting.with_schematic_core()
    print("rect_core and rect_base: schematics with estimated wire loads")
    untrimmed, code = production_code(setting)
    rise, _ = corner_trips(setting, code, untrimmed)
    settled = {}
    for name, guesses, swaps in (("comp", COMP_GUESSES, None),
                                 ("base", BASE_GUESSES, {"xdut rf vout 0 pg trim0 trim1 trim2 trim3 bukwell":
                                                         "xdut rf vout 0 pg trim0 trim1 trim2 trim3 bukwell_base"})):
        settled[name] = settle(setting, name, -14, "1meg", code, rise, guesses, swaps)
        figure(f"settled_{name}_v", settled[name])
    figure("ratio", settled["comp"] / settled["base"])


def whole(setting):
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    vhold = rise - 0.010
    t, vout, pg = harvester_run(setting, "whole", -14, vhold, "1meg", code, False, HOLD_CYCLES,
                            HOLD_CYCLES + WHOLE_CYCLES, stop_on_pg=True)
    release = HOLD_CYCLES * PERIOD
    fraction = measure.pg_fraction(vout, pg)
    risen = np.nonzero((t > release) & (fraction > 0.9))[0]
    figure("rise_v", rise)
    figure("fall_v", fall)
    figure("vout_end_v", float(vout[-1]))
    figure("cycles_run", (t[-1] - release) / PERIOD)
    if len(risen):
        figure("cycles_to_pg", (t[risen[0]] - release) / PERIOD)
    else:
        measure.pg_settled(t, vout, pg, t[-1] - WINDOW * PERIOD, t[-1])
    figure("pg_frac", float(fraction[-1]))


# MONITOR BENCHES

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


# STEPS

STEP_CASES = {
    # -14 to 0 dBm in 1 us: runs until the clamp has taken the peak and the shunt regulates, capped
    "rise": dict(a0=emf(-14), a1=emf(0), vstart=1.25, pg_high=1, dead=0, stop_cycles=10000),
    # 0 dBm on a dead tag: every node, the bias and the reference start at 0 V
    "dead": dict(a0=emf(0), a1=emf(0), vstart=0.0, pg_high=0, dead=1, stop_cycles=10000),
    # 0 to -14 dBm from the clamp: runs until the shunt has let go
    "fade": dict(a0=emf(0), a1=emf(-14), vstart=1.70, pg_high=1, dead=0, stop_cycles=8000),
}
STEP_AT = 200  # cycles before the power step
SHUNT_OFF = 1e-9  # shunt current below which the fade is over
SHUNT_ON = 100e-9  # shunt current that shows the clamp regulating
PEAK_DROP = 0.02  # V below the peak, with the shunt on, that ends a rise case


def step_case(setting, code, name):
    params = STEP_CASES[name]
    # one of the eight shunt fingers carries an eighth
    finger = "@m.xdut.xmon.xlim.xshunt.xms1.msky130_fd_pr__nfet_01v8[id]"
    after = f"time > {(STEP_AT + 1) * PERIOD:.6e}"
    if name == "fade":
        # the fade ends where the shunt lets go
        stop = f"stop when {after} when {finger} < {SHUNT_OFF / 8:.3e}"
    else:
        # a rise ends once VOUT has fallen back from its peak with the shunt regulating
        stop = f"stop when {after} when v(drop) > {PEAK_DROP} when {finger} > {SHUNT_ON / 8:.3e}"
    data, _ = spice.run(setting, "rect_step", "step_" + name, dict(trim_params(code), **params),
                        outputs=["step.txt"], swaps={"* STOP": stop})
    wave = data["step.txt"]
    cycles = wave["time"] / PERIOD
    return cycles, wave["v(vout)"], wave["v(pg)"], wave["ishunt"]


def clamp_peak(setting, code, name):
    """Peak VOUT of a rise case, once the clamp has taken it and the shunt carries the surplus."""
    cycles, vout, pg, shunt = step_case(setting, code, name)
    peak = int(np.argmax(vout))
    figure(f"{name}_peak_v", float(vout[peak]))
    figure(f"{name}_peak_cycle", float(cycles[peak]))
    figure(f"{name}_end_v", float(vout[-1]))
    figure(f"{name}_end_cycle", float(cycles[-1]))
    figure(f"{name}_end_shunt_ua", 1e6 * float(shunt[-1]))
    if vout[peak] - vout[-1] < PEAK_DROP * 0.99 or shunt[-1] < SHUNT_ON:
        raise MeasureError(f"step {name}: the clamp has not taken the peak within {cycles[-1]:.0f} cycles "
                           f"(peak {vout[peak]:.3f} V at cycle {cycles[peak]:.0f}, end {vout[-1]:.3f} V, "
                           f"shunt {1e9 * shunt[-1]:.1f} nA)")
    return float(vout[peak])


def rect_step_rise(setting, name):
    untrimmed, code = production_code(setting)
    figure("peak_v", clamp_peak(setting, code, name))


def rect_step_fade(setting):
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    cycles, vout, pg, shunt = step_case(setting, code, "fade")
    after = cycles >= STEP_AT
    off = np.nonzero(after & (shunt < SHUNT_OFF))[0]
    figure("fall_v", fall)
    figure("fade_end_v", float(vout[-1]))
    figure("fade_end_shunt_na", 1e9 * float(shunt[-1]))
    if not len(off):
        raise MeasureError(f"fade: the shunt still draws {1e9 * shunt[-1]:.2f} nA after {cycles[-1]:.0f} cycles")
    span = after & (cycles <= cycles[off[0]])
    figure("shunt_off_cycle", float(cycles[off[0]]))
    figure("min_v", float(np.min(vout[span])))
    figure("margin_mv", 1e3 * (float(np.min(vout[span])) - fall))
    figure("pg_min_frac", float(np.min(measure.pg_fraction(vout[span], pg[span]))))


# LOSS BREAKDOWN

def rect_loss(setting, row):
    """Where the available power goes with the output held: match, reflection, every stage, load."""
    with open(setting.netlist) as handle:
        devices = spice.core_devices(handle.read())
    probes = {name: f"@m.xrect.{name}.msky130_fd_pr__{model}" for name, model, *_ in devices}
    saves = "\n".join(f".save {probe}[id] {probe}[ibd] {probe}[ibs]" for probe in probes.values())
    conditions = ROWS[row]
    vhold, rload = conditions["vhold"], conditions["rload"]
    params = dict(emf=emf(conditions["dbm"]), vhold=vhold, rload=rload, window_cycles=LOSS_CYCLES)
    data, _ = spice.run(setting, "rect_loss", "loss_" + row, params, outputs=["loss.txt"],
                        swaps={"* DEVICE PROBES": saves})
    wave = data["loss.txt"]
    t = wave["time"]
    span = t[-1] - t[0]
    if span < LOSS_CYCLES * PERIOD * 0.99:
        raise MeasureError(f"loss window spans {span / PERIOD:.1f} cycles, expected {LOSS_CYCLES}")

    def mean(values):
        return float(np.trapezoid(values, t) / span)

    current = -wave["vant#branch"]
    available = emf(conditions["dbm"]) ** 2 / (8 * 50)
    delivered = mean(wave["src"] * current)
    inductor = mean((wave["xmatch.loss"] - wave["rf"]) * current)
    received = mean(wave["rf"] * current)
    output = vhold * (mean(wave["vhold#branch"]) + vhold / float(rload.replace("meg", "e6").replace("k", "e3")))
    print(f"{setting.corner} {conditions['dbm']} dBm, {vhold} V held into {rload}, {LOSS_CYCLES} cycles")
    figure("available_uw", 1e6 * available)
    figure("reflected_uw", 1e6 * (available - delivered))
    figure("inductor_uw", 1e6 * inductor)
    figure("received_uw", 1e6 * received)
    figure("output_uw", 1e6 * output)

    voltage = {"gnd": np.zeros_like(t), "vout": np.full_like(t, vhold)}
    for k in range(1, 12):
        voltage[f"n{k}"] = wave[f"xrect.n{k}"]
    stages = {k: np.zeros(5) for k in range(1, 13)}
    for name, model, drain, gate, source, bulk, k in devices:
        low, high = (f"n{k - 1}" if k > 1 else "gnd"), (f"n{k}" if k < 12 else "vout")
        forward, reverse, channel = measure.conduction(t, voltage[low], voltage[high], wave[f"{probes[name]}[id]"])
        # each diffusion's junction to the bulk, forward with p above n
        sign = 1 if model.startswith("pfet") else -1
        charge, diode = 0.0, 0.0
        for terminal, vector in ((drain, "ibd"), (source, "ibs")):
            part = measure.junction(t, sign * (voltage[terminal] - voltage[bulk]), wave[f"{probes[name]}[{vector}]"])
            charge, diode = charge + part[0], diode + part[1]
        stages[k] += (forward, reverse, charge, channel, diode)
    print("stage   forward_fc  reverse_fc  junction_fc  channel_uw  junction_uw")
    scale = np.array([1e15 / LOSS_CYCLES] * 3 + [1e6] * 2)
    for k, sums in stages.items():
        values = sums * scale
        print(f"XM{k:<5d} {values[0]:10.2f}  {values[1]:10.2f}  {values[2]:11.3f}  {values[3]:10.3f}  {values[4]:11.3f}")
    total = sum(sums[3] + sums[4] for sums in stages.values())
    figure("devices_uw", 1e6 * total)
    figure("unaccounted_uw", 1e6 * (received - total - output))


# MODEL

MODEL_LEVELS = (-15, -13)  # dBm behind the match, either side of the -14 dBm row
MODEL_OUTPUTS = (0.6, 0.9, 1.2, 1.4, 1.5, 1.6, 1.7, 1.8)  # V held, finer where the chain's current falls
RECORD_LEVELS = (-21, -18, -15, -12, -9, -6, -3, 0)
RECORD_OUTPUTS = (0.3, 0.45, 0.6, 0.9, 1.2, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 1.95)
DRIVE_CYCLES = 1400  # the held chain settles within 1,000 cycles from its preset profile above 0.6 V
LOW_DRIVE_CYCLES = 4000  # below 0.6 V the stage nodes wander for up to 2,000 cycles before they settle
DRIVE_WINDOW = 200
DRIVE_SETTLED = 0.005  # change of the output current between the last two windows that is reported, relative
DRIVE_FLOOR = 10e-9  # or absolute, for the nanoamps that the chain gives near 0 V
SPREAD_LIMIT = 0.005  # V: largest move of the model's VOUT when every held run moves by its last change
MODEL_CODES = (0, 4, 12, 15)
REFERENCE_STEP = 0.04  # V either side of the model's VOUT for the first two holds
REFERENCE_POINTS = ((-17, "1meg", 1e6), (-14, "1meg", 1e6), (-10, "250k", 250e3), (-10, "1meg", 1e6))


def core_point(setting, dbm, vhold, longer=1):
    """One held run of the core behind the match: input amplitude and admittance, output current."""
    tag = f"drive_{-dbm}dbm_{round(vhold * 1000)}mv"
    cycles = longer * DRIVE_CYCLES if vhold >= 0.6 else max(LOW_DRIVE_CYCLES, longer * DRIVE_CYCLES)
    data, _ = spice.run(setting, "core_drive", tag, dict(emf=emf(dbm), vhold=vhold, cycles=cycles),
                        outputs=["drive.txt"])
    wave = data["drive.txt"]
    t = wave["time"]
    last = (cycles - DRIVE_WINDOW, cycles)
    before = (cycles - 2 * DRIVE_WINDOW, cycles - DRIVE_WINDOW)
    current = measure.cycle_mean(t, wave["i(vhold)"], PERIOD, *last)
    earlier = measure.cycle_mean(t, wave["i(vhold)"], PERIOD, *before)
    if abs(current - earlier) > max(DRIVE_SETTLED * abs(current), DRIVE_FLOOR):
        print(f"{tag}: output current still moves, {1e6 * earlier:.4f} then {1e6 * current:.4f} uA")
    voltage = measure.fundamental(t, wave["v(rf)"], PERIOD, *last)
    admittance = measure.fundamental(t, wave["i(vsense)"], PERIOD, *last) / voltage
    return harvester.CorePoint(emf(dbm), vhold, abs(voltage), admittance, current, current - earlier)


def core_leakage(setting):
    """Reverse leakage of the chain at DC, against the storage voltage."""
    data, _ = spice.run(setting, "core_leak", "leak", outputs=["leak.txt"])
    wave = data["leak.txt"]
    return harvester.Table(wave["v-sweep"], -wave["i(vhold)"], "reverse leakage")


def monitor_load(setting, code):
    """Current that the monitor, reference, bias and limiter draw from VOUT at DC, and the storage capacitance."""
    data, log = spice.run(setting, "mon_dc", "monitor", trim_params(code), outputs=["mon.txt"])
    wave = data["mon.txt"]
    return harvester.Table(wave["v-sweep"], -wave["i(vsup)"], "monitor current"), 1e-12 * spice.printed(log, "cstore_pf")


def fitted_harvester(setting, code, levels, outputs, dbm=None, load=None, longer=1):
    """The model from block runs at the corner; where the core cannot hold the lowest output at the given
    power and load, runs at 0 V join."""
    with open(os.path.join(spice.ROOT, "benches", "lmatch.spice")) as handle:
        match = harvester.Match.from_netlist(handle.read())
    points = [core_point(setting, level, vhold, longer) for level in levels for vhold in outputs]
    monitor, storage = monitor_load(setting, code)
    leakage = core_leakage(setting)
    model = harvester.Harvester(match, harvester.Rectifier(points, leakage), monitor, storage)
    if dbm is not None and model.net_current(emf(dbm), outputs[0], load) <= 0:
        print(f"the core cannot hold {outputs[0]} V at {dbm} dBm: held runs at 0 V join the model")
        points += [core_point(setting, level, 0.0, longer) for level in levels]
        model = harvester.Harvester(match, harvester.Rectifier(points, leakage), monitor, storage)
    return model


def model_figures(prediction, tag=""):
    figure(f"vout{tag}_v", prediction["vout"])
    figure(f"vout_spread{tag}_mv", 1e3 * prediction["spread"])
    for number, low in enumerate(prediction["low_states"]):
        figure(f"low_state{number}{tag}_v", low)
    figure(f"amplitude{tag}_v", prediction["amplitude"])
    figure(f"input_resistance{tag}_kohm", 1e-3 * prediction["input_resistance"])
    figure(f"input_capacitance{tag}_ff", 1e15 * prediction["input_capacitance"])
    figure(f"core_current{tag}_ua", 1e6 * prediction["current"])
    figure(f"monitor_current{tag}_na", 1e9 * prediction["monitor_current"])
    figure(f"leakage{tag}_na", 1e9 * prediction["leakage"])
    if math.isfinite(prediction["open_circuit"]):
        figure(f"open_circuit{tag}_v", prediction["open_circuit"])
    figure(f"ripple{tag}_uv", 1e6 * prediction["ripple"])
    for part in ("available", "reflected", "inductor", "received", "output_power"):
        figure(f"{part.replace('_power', '')}{tag}_uw", 1e6 * prediction[part])
    figure(f"efficiency{tag}_pct", 100 * prediction["efficiency"])


def predicted_output(setting, code):
    """The model's settled VOUT at -14 dBm into 1 MOhm with the monitor's current, and its budget."""
    prediction = fitted_harvester(setting, code, MODEL_LEVELS, MODEL_OUTPUTS, -14, 1e6).settle(-14, 1e6)
    print(f"model: {setting.corner}, -14 dBm into 1 MOhm, code {code}")
    model_figures(prediction)
    if prediction["spread"] > SPREAD_LIMIT:
        raise MeasureError(f"the held runs still move: VOUT {prediction['vout']:.4f} V could be "
                           f"{1e3 * prediction['spread']:.1f} mV away")
    return prediction


def model_output(setting):
    untrimmed, code = production_code(setting)
    predicted_output(setting, code)


def model(setting):
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    figure("rise_v", rise)
    figure("fall_v", fall)

    # threshold against code
    residuals = []
    for other in MODEL_CODES:
        measured, _ = ramp(setting, other, trim.nominal(other) - 0.1, trim.nominal(other) + 0.1,
                           trim.nominal(other) + 0.1, f"code{other}_27c", temp=27)
        residuals.append(measured - harvester.trip(untrimmed, other))
        figure(f"trip_residual_code{other}_mv", 1e3 * residuals[-1])
    figure("trip_residual_max_mv", 1e3 * harvester.largest(residuals))

    # comparator noise, a .noise estimate
    estimate = noise.comparator_noise(setting, code)
    print("comparator noise at VOUT: a .noise estimate, since ngspice has no periodic noise analysis")
    figure("noise_rms_uv", estimate["rms_uv"])
    figure("noise_f3db_hz", estimate["f3db_hz"])
    figure("noise_band_hz", estimate["f_high_hz"])

    prediction = predicted_output(setting, code)

    # transistor reference
    guess = prediction["vout"]
    reference = settle(setting, "reference", -14, "1meg", code, rise,
                       (max(guess - REFERENCE_STEP, 0.0), guess + REFERENCE_STEP))
    print("transistors: the whole harvester with the extracted core, settled output from bracketing holds")
    figure("reference_v", reference)
    figure("err_pct", 100 * abs(prediction["vout"] - reference) / reference)


def reference_points(setting):
    """Settled output of the whole harvester at a few powers and loads, each beside the model from its own
    block runs at levels 1 dB either side."""
    setting = spice.Setting(setting.header, setting.netlist, os.path.join(setting.workdir, "points"), setting.corner)
    untrimmed, code = production_code(setting)
    rise, _ = corner_trips(setting, code, untrimmed)
    folder = os.path.join(spice.ROOT, "build", "records")
    os.makedirs(folder, exist_ok=True)
    rows = []
    for dbm, rload, load in REFERENCE_POINTS:
        predicted = fitted_harvester(setting, code, (dbm - 1, dbm + 1), MODEL_OUTPUTS, dbm, load).settle(dbm, load)
        vout = settle(setting, f"reference_{-dbm}dbm_{rload}", dbm, rload, code, rise,
                      (max(predicted["vout"] - REFERENCE_STEP, 0.0), predicted["vout"] + REFERENCE_STEP))
        rows.append((dbm, load, vout, 100 * vout ** 2 / load / harvester.available_power(emf(dbm))))
        print(f"point {dbm} dBm {rload}: transistors {vout:.4f} V, model {predicted['vout']:.4f} V "
              f"({100 * (predicted['vout'] - vout) / vout:+.2f} %)")
    with open(os.path.join(folder, f"reference_{setting.corner}.csv"), "w") as handle:
        handle.write("# written by benches/run.py reference_points (make model-records): whole harvester, "
                     "extracted core, settled output from bracketing holds\n")
        handle.write("dbm,load_ohm,vout_v,efficiency_pct\n")
        handle.writelines(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows)


def model_records(setting):
    """VOUT and efficiency against available power into 1 MOhm and 250 kOhm, and trips against code."""
    # a folder of its own, so that a model bench at the same corner can run beside it
    setting = spice.Setting(setting.header, setting.netlist, os.path.join(setting.workdir, "records"), setting.corner)
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    # far from -14 dBm the preset profile is further from the chain's own, so the held runs are longer
    wide = fitted_harvester(setting, code, RECORD_LEVELS, RECORD_OUTPUTS, longer=2)
    print("model records: dbm load_ohm vout_v efficiency_pct amplitude_v core_current_ua")
    rows = []
    for dbm in range(-20, 1):
        for load in (1e6, 250e3):
            try:
                point = wide.settle(dbm, load)
            except MeasureError as error:
                print(f"record {dbm} dBm {load:.0f} Ohm: {error}")
                continue
            if point["spread"] > SPREAD_LIMIT:
                print(f"record {dbm} dBm {load:.0f} Ohm: VOUT {point['vout']:.4f} V could be "
                      f"{1e3 * point['spread']:.1f} mV away, left out")
                continue
            rows.append((dbm, load, point["vout"], 100 * point["efficiency"], point["amplitude"], 1e6 * point["current"]))
            print("record " + " ".join(f"{value:.6g}" for value in rows[-1]))
    folder = os.path.join(spice.ROOT, "build", "records")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"model_{setting.corner}.csv"), "w") as handle:
        handle.write("# written by benches/run.py model_records (make model-records), from the model\n")
        handle.write("dbm,load_ohm,vout_v,efficiency_pct,amplitude_v,core_current_ua\n")
        handle.writelines(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows)

    # trips: the model's T(c) = T(8) k(8)/k(c) against each code's own ramp
    _, untrimmed_fall = trips(setting, trim.UNTRIMMED, untrimmed, "untrimmed_fall", temp=27)
    with open(os.path.join(folder, f"trips_{setting.corner}.csv"), "w") as handle:
        handle.write("# written by benches/run.py model_records (make model-records): model and transistor trips\n")
        handle.write("code,model_rise_v,model_fall_v,rise_v,fall_v\n")
        for other in trim.CODES:
            measured_rise, measured_fall = trips(setting, other, harvester.trip(untrimmed, other), f"trips_code{other}",
                                                 temp=27)
            row = (other, harvester.trip(untrimmed, other), harvester.trip(untrimmed_fall, other),
                   measured_rise, measured_fall)
            print("trips " + " ".join(f"{value:.6g}" for value in row))
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


# LIMITER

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


BENCHES = {
    "rect_m14": lambda s: rect_row(s, "m14"),
    "rect_m10": lambda s: rect_row(s, "m10"),
    "rect_m17": lambda s: rect_row(s, "m17"),
    "rect_p0": rect_p0,
    "core_m14": core_m14,
    "rect_ratio": rect_ratio,
    "whole": whole,
    "pg_trim": pg_trim,
    "trim_range": trim_range,
    "trim_temperature": trim_temperature,
    "pg_range": pg_range,
    "iq": iq,
    "rect_step_rise": lambda s: rect_step_rise(s, "rise"),
    "rect_step_dead": lambda s: rect_step_rise(s, "dead"),
    "rect_step_fade": rect_step_fade,
    "rect_loss_m14": lambda s: rect_loss(s, "m14"),
    "rect_loss_m10": lambda s: rect_loss(s, "m10"),
    "lim_rise": lim_rise,
    "pg_sag": pg_sag,
    "model": model,
    "model_output": model_output,
    "model_records": model_records,
    "reference_points": reference_points,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in [*BENCHES, "lim_loop"]:
        print(f"usage: run.py {{{'|'.join(BENCHES)}|lim_loop}}", file=sys.stderr)
        return 2
    failure = None
    try:
        # lim_loop is the post step of a plain deck and reads the files in its run folder
        if argv[1] == "lim_loop":
            lim_loop(os.environ.get("SIGNOFF_DIR", os.getcwd()))
        else:
            BENCHES[argv[1]](spice.Setting.from_environment())
    except (MeasureError, spice.SimulationError, ValueError) as error:
        failure = str(error).replace("=", ":")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {used.ru_utime + used.ru_stime:.1f} s")

    # signoff quotes the last line of a failed command, so the reason comes last
    if failure:
        print("failure: " + failure)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
