"""Rectifier benches: held rows, the whole harvester, power steps and the loss breakdown."""

import numpy as np

from bukwell import divider, measure, spice
from bukwell.measure import MeasureError
from common import (HOLD_CYCLES, PERIOD, WINDOW, corner_trips, emf, figure, harvester_run, production_code,
                    trim_params)

ROWS = {
    "m14": dict(dbm=-14, vhold=1.25, rload="1meg"),
    "m10": dict(dbm=-10, vhold=1.2247, rload="250k"),
    "m17": dict(dbm=-17, vhold=1.25, rload="1meg"),
}
RECT_CYCLES = 4000
WHOLE_CYCLES = 30000  # a cap: the run stops once PG rises
P0_CYCLES = 8000  # within 6 mV of the settled clamp at tt (12,000-cycle run)
LOSS_CYCLES = 20
COMP_GUESSES = (1.50, 1.60)  # either side of the schematic core's settled output at -14 dBm into 1 MOhm, tt
BASE_GUESSES = (0.30, 0.37)  # the same for the diode-connected baseline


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


# STEPS

STEP_CASES = {
    # -14 to 0 dBm in 1 us: runs until the clamp has taken the peak and the shunt regulates, capped
    "rise": dict(a0=emf(-14), a1=emf(0), vstart=1.25, pg_high=1, dead=0, stop_cycles=10000),
    # 0 dBm on a dead tag: every node, the bias and the reference start at 0 V; runs until VREF and the
    # clamp have settled, capped
    "dead": dict(a0=emf(0), a1=emf(0), vstart=0.0, pg_high=0, dead=1, stop_cycles=80000),
    # 0 to -14 dBm from the clamp: runs until the shunt has let go
    "fade": dict(a0=emf(0), a1=emf(-14), vstart=1.70, pg_high=1, dead=0, stop_cycles=8000),
}
STEP_AT = 200  # cycles before the power step
SHUNT_OFF = 1e-9  # shunt current below which the fade is over
SHUNT_ON = 100e-9  # shunt current that shows the clamp regulating
PEAK_DROP = 0.02  # V below the peak, with the shunt on, that ends a rise case
TAP_LIM = divider.realised(divider.segments())["tap_lim"]  # VOUT share at TAP_LIM


def step_case(setting, code, name, **extra):
    params = dict(STEP_CASES[name], **extra)
    # one of the eight shunt fingers carries an eighth
    finger = "@m.xdut.xmon.xlim.xshunt.xms1.msky130_fd_pr__nfet_01v8[id]"
    after = f"time > {(STEP_AT + 1) * PERIOD:.6e}"
    if name == "fade":
        # the fade ends where the shunt lets go
        stop = f"stop when {after} when {finger} < {SHUNT_OFF / 8:.3e}"
    elif name == "dead":
        # a dead tag ends once VREF has settled and VOUT sits at the clamp it sets
        stop = f"stop when {after} when v(settled) > 0.5"
    else:
        # a rise ends once VOUT has fallen back from its peak with the shunt regulating
        stop = f"stop when {after} when v(drop) > {PEAK_DROP} when {finger} > {SHUNT_ON / 8:.3e}"
    params = dict(trim_params(code), tap_lim=f"{TAP_LIM:.6f}", **params)
    data, _ = spice.run(setting, "rect_step", "step_" + name, params, outputs=["step.txt"], swaps={"* STOP": stop})
    wave = data["step.txt"]
    cycles = wave["time"] / PERIOD
    return cycles, wave


def settled_vref(setting, code, vout=1.7):
    """VREF of the monitor held at DC near the clamp."""
    data, _ = spice.run(setting, "mon_dc", "vref_dc", trim_params(code), outputs=["mon.txt"])
    wave = data["mon.txt"]
    return float(np.interp(vout, wave["v-sweep"][::-1], wave["v(xmon.vref)"][::-1]))


def dead_peak(setting, code):
    """Peak VOUT of a dead tag at 0 dBm, run until VREF has settled and VOUT sits at the clamp it sets."""
    vref = settled_vref(setting, code)
    figure("vref_settled_v", vref)
    cycles, wave = step_case(setting, code, "dead", vref_settled=f"{vref:.6f}")
    vout = wave["v(vout)"]
    peak = int(np.argmax(vout))
    figure("dead_peak_cycle", float(cycles[peak]))
    figure("dead_end_v", float(vout[-1]))
    figure("dead_end_cycle", float(cycles[-1]))
    figure("dead_end_shunt_ua", 1e6 * float(wave["ishunt"][-1]))
    off, offset = measure.settled_clamp(vout, wave["v(xdut.xmon.vref)"], vref, TAP_LIM)
    figure("dead_end_vref_off_pct", 100 * off)
    figure("dead_end_clamp_offset_mv", 1e3 * offset)
    return float(vout[peak])


def clamp_peak(setting, code, name):
    """Peak VOUT of a rise case, once the clamp has taken it and the shunt carries the surplus."""
    cycles, wave = step_case(setting, code, name)
    vout, shunt = wave["v(vout)"], wave["ishunt"]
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


def rect_step_rise(setting):
    untrimmed, code = production_code(setting)
    figure("peak_v", clamp_peak(setting, code, "rise"))


def rect_step_dead(setting):
    untrimmed, code = production_code(setting)
    figure("peak_v", dead_peak(setting, code))


def rect_step_fade(setting):
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    cycles, wave = step_case(setting, code, "fade")
    vout, pg, shunt = wave["v(vout)"], wave["v(pg)"], wave["ishunt"]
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


# DEAD START

DEAD_CYCLES = 150000  # a cap: the run stops once PG rises
DEAD_SAMPLE = 5  # RF cycles between written samples


def dead_start(setting):
    """A dead tag at -14 dBm into 1 MOhm on the IP's own storage, every node at 0 V, until PG rises."""
    untrimmed, code = production_code(setting)
    rise, fall = corner_trips(setting, code, untrimmed)
    figure("rise_v", rise)
    params = dict(trim_params(code), emf=emf(-14), rload="1meg", stop_cycles=DEAD_CYCLES, sample_cycles=DEAD_SAMPLE)
    data, _ = spice.run(setting, "dead_start", "dead", params, outputs=["dead.txt"])
    wave = data["dead.txt"]
    t, vout, pg = wave["time"], wave["v(vout)"], wave["v(pg)"]
    figure("cycles_run", t[-1] / PERIOD)
    figure("vout_end_v", float(vout[-1]))
    early, reached, risen, fraction = measure.dead_start(t, vout, pg, rise)
    figure("early_max_frac", early)
    figure("cycles_to_rise_trip", reached / PERIOD)
    if risen is not None:
        figure("cycles_to_pg", risen / PERIOD)
        figure("vout_at_pg_v", float(np.interp(risen, t, vout)))
    figure("pg_frac", fraction)
