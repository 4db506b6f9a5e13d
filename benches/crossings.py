#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, outside CI."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "benches/crossings.toml"
CROSSINGS = ["ss_0v9_hot", "ff_0v9_hot", "ff_1v95_cold", "ss_cold_rc_low", "ff_hot_rc_high"]
BENCHES = ["rect_match", "bias_start", "pg_trim", "pg_range", "lim_loop", "lim_clamp"]
JOBS = 3


def simulate(bench, corner):
    out = os.path.join("build", "crossings", f"{bench}.{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in (result.stdout + result.stderr).splitlines()
             if line.startswith("row ") or line.startswith(f"{bench} ") or "failure" in line or "ERROR" in line]
    return bench, corner, result.returncode, lines


def main():
    with ThreadPoolExecutor(JOBS) as pool:
        runs = list(pool.map(lambda case: simulate(*case),
                             [(bench, corner) for bench in BENCHES for corner in CROSSINGS]))
    status = 0
    for bench, corner, code, lines in runs:
        print(f"== {bench} at {corner} (exit {code})")
        for line in lines:
            print("   " + line)
        if code != 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
