#!/usr/bin/env python3
"""Command benches of the harvester: each runs its decks at one corner (and sample) and prints figures."""

import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import limiter  # noqa: E402
import model_runs  # noqa: E402
import monitor  # noqa: E402
import rectifier  # noqa: E402
from bukwell import spice  # noqa: E402
from bukwell.measure import MeasureError  # noqa: E402

BENCHES = {
    "rect_m14": lambda s: rectifier.rect_row(s, "m14"),
    "rect_m10": lambda s: rectifier.rect_row(s, "m10"),
    "rect_m17": lambda s: rectifier.rect_row(s, "m17"),
    "rect_p0": rectifier.rect_p0,
    "core_m14": rectifier.core_m14,
    "rect_ratio": rectifier.rect_ratio,
    "whole": rectifier.whole,
    "pg_trim": monitor.pg_trim,
    "trim_range": monitor.trim_range,
    "trim_temperature": monitor.trim_temperature,
    "pg_range": monitor.pg_range,
    "iq": monitor.iq,
    "rect_step_rise": rectifier.rect_step_rise,
    "rect_step_dead": rectifier.rect_step_dead,
    "rect_step_fade": rectifier.rect_step_fade,
    "dead_start": rectifier.dead_start,
    "rect_loss_m14": lambda s: rectifier.rect_loss(s, "m14"),
    "rect_loss_m10": lambda s: rectifier.rect_loss(s, "m10"),
    "lim_rise": limiter.lim_rise,
    "pg_sag": monitor.pg_sag,
    "pg_fall": monitor.pg_fall,
    "pg_rearm": monitor.pg_rearm,
    "pg_fall_rate": monitor.pg_fall_rate,
    "model": model_runs.model,
    "model_output": model_runs.model_output,
    "model_records": model_runs.model_records,
    "reference_points": model_runs.reference_points,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in [*BENCHES, "lim_loop"]:
        print(f"usage: run.py {{{'|'.join(BENCHES)}|lim_loop}}", file=sys.stderr)
        return 2
    failure = None
    try:
        # lim_loop is the post step of a plain deck and reads the files in its run folder
        if argv[1] == "lim_loop":
            limiter.lim_loop(os.environ.get("SIGNOFF_DIR", os.getcwd()))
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
