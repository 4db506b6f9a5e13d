#!/usr/bin/env python3
"""Prints the TRIM code of a part from its untrimmed rising threshold measured at 27 C."""

import os
import re
import sys
import tomllib
from decimal import Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from bukwell import trim  # noqa: E402

LIMITS = os.path.join(HERE, "..", "signoff", "bukwell.limits.toml")
THRESHOLD = re.compile(r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+))\s*(?P<unit>V|mV)?")
FORMS = "1.2154, 1.2154V or 1215.4mV"


def trimmed_window():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    row = next(row for row in rows if row["name"] == "pg_rise_trimmed")
    return row["min"], row["max"]


def untrimmed_volts(arguments):
    # unit typed as a second word
    if len(arguments) == 2 and arguments[1] in ("V", "mV"):
        text = " ".join(arguments)
    elif len(arguments) == 1:
        text = arguments[0]
    else:
        raise ValueError(f"expected one untrimmed threshold ({FORMS}), not {len(arguments)} arguments")

    match = THRESHOLD.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a threshold: {text!r} (give {FORMS})")

    # Scale in decimal so that 1215.4mV gives exactly the float of 1.2154.
    volts = Decimal(match["number"])
    if match["unit"] == "mV":
        volts = volts.scaleb(-3)
    return float(volts)


USAGE = f"""usage: trim_code.py THRESHOLD [V|mV]
Prints the TRIM code of a part from its untrimmed rising threshold at 27 C ({FORMS})."""


def main(arguments):
    if arguments in (["--help"], ["-h"]):
        print(USAGE)
        return
    try:
        untrimmed = untrimmed_volts(arguments)
        code = trim.code_for(untrimmed)
    except ValueError as error:
        sys.exit(f"trim_code: {error}")

    low, high = trimmed_window()
    rise = trim.predicted(untrimmed, code)
    if not low <= rise <= high:
        sys.exit(f"trim_code: untrimmed threshold {untrimmed} V is out of the trim range, "
                 f"the best code gives {rise:.5f} V, outside {low} to {high} V")

    bits = "".join(str(bit) for bit in reversed(trim.bits(code)))
    print(f"code {code}  TRIM[3:0] {bits}  trimmed rise {rise:.4f} V at 27 C")


if __name__ == "__main__":
    main(sys.argv[1:])
