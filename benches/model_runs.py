"""Model benches: block runs of the core and monitor, the fit, its prediction, records and transistor points."""

import math
import os

from bukwell import harvester, measure, noise, spice, trim
from bukwell.measure import MeasureError
from common import PERIOD, corner_trips, emf, figure, production_code, ramp, trim_params, trips
from rectifier import settle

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
