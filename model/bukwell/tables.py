"""gm/ID, leakage and delay tables of the kit's devices, generated in ngspice."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile

from bukwell.kit import corner_header, spiceinit

DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
}
LENGTHS_UM = [0.15, 0.5, 1.0, 2.0, 4.0]
MIN_LENGTH_UM = {"pfet_01v8_lvt": 0.35}  # no model bin below
WIDTH_UM = 10.0
VDS = 0.5
TEMPS = [0, 27, 70]
COLUMNS = ["device", "temp_c", "l_um", "vgs", "id_per_um", "gm_id", "gds_id", "ft_hz"]
DELAY_CORNERS = ["tt", "ss_cold", "ff_hot"]
DELAY_VDD = [0.9, 1.2, 1.5, 1.95]
DELAY_COLUMNS = ["corner", "vdd", "tphl_s", "tplh_s"]


def deck(device, polarity, length, temp):
    sign = 1 if polarity == "n" else -1
    name = f"sky130_fd_pr__{device}"
    inner = f"@m.xdut.m{name}"
    lines = [
        f"{device} sweep",
        corner_header("tt"),
        f".temp {temp}",
        f"xdut d g 0 0 {name} w={WIDTH_UM} l={length}"
        f" ad={0.29 * WIDTH_UM:.3f} as={0.29 * WIDTH_UM:.3f}"
        f" pd={2 * (WIDTH_UM + 0.29):.3f} ps={2 * (WIDTH_UM + 0.29):.3f}",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        f".save {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]",
        ".control",
        f"dc vg 0 {sign * 1.2} {sign * 0.01}",
        "set wr_singlescale",
        f"wrdata sweep.txt {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(device, polarity, length, temp, workdir):
    path = os.path.join(workdir, "sweep.spice")
    with open(path, "w") as handle:
        handle.write(deck(device, polarity, length, temp))
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    data = os.path.join(workdir, "sweep.txt")
    if result.returncode != 0 or not os.path.exists(data):
        raise RuntimeError(f"ngspice failed on {device} l={length}: {result.stdout[-2000:]}")
    rows = []
    with open(data) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 5:
                raise RuntimeError(f"unparsed sweep line: {line!r}")
            vgs, drain, gm, gds, cgg = (float(x) for x in fields)
            drain = abs(drain)
            if drain <= 0:
                continue
            ft = gm / (2 * 3.141592653589793 * abs(cgg)) if cgg else 0.0
            rows.append([device, temp, length, abs(vgs), drain / WIDTH_UM, gm / drain, gds / drain, ft])
    os.remove(data)
    return rows


def delay_deck(corner):
    """A logic inverter (pfet_01v8 l=0.35, as in pg_comp) driving its twin, swept over VOUT."""
    lines = [
        "inverter delay",
        corner_header(corner),
        ".subckt inv a y vdd",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26",
        "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        ".ends inv",
        "vsup vdd 0 1.5",
        "vin in 0 pulse(0 1.5 1n 100p 100p 20n 40n)",
        "rin in a 10k",
        "x1 a y vdd inv",
        "x2 y z vdd inv",
        ".control",
        "set wr_singlescale",
    ]
    for vdd in DELAY_VDD:
        lines += [
            f"alter vsup dc = {vdd}",
            f"alter @vin[pulse] = [ 0 {vdd} 1n 100p 100p 20n 40n ]",
            "tran 5p 45n",
            f"meas tran tphl trig v(y) val={vdd / 2} rise=1 targ v(z) val={vdd / 2} fall=1",
            f"meas tran tplh trig v(y) val={vdd / 2} fall=1 targ v(z) val={vdd / 2} rise=1",
            f'echo "delay {vdd} $&tphl $&tplh"',
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays(corner, workdir):
    path = os.path.join(workdir, "delay.spice")
    with open(path, "w") as handle:
        handle.write(delay_deck(corner))
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        if line.startswith("delay "):
            fields = line.split()
            try:
                vdd, fall, rise = (float(x) for x in fields[1:4])
            except ValueError as error:
                raise RuntimeError(f"unparsed delay line: {line!r}") from error
            rows.append([corner, vdd, fall, rise])
    if result.returncode != 0 or len(rows) != len(DELAY_VDD):
        raise RuntimeError(f"inverter delay at {corner} failed: {result.stdout[-2000:]}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for device, polarity in DEVICES.items():
        rows = []
        with tempfile.TemporaryDirectory() as workdir:
            with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
                handle.write(spiceinit())
            for temp in TEMPS:
                for length in sorted({max(x, MIN_LENGTH_UM.get(device, 0)) for x in LENGTHS_UM}):
                    rows += sweep(device, polarity, length, temp, workdir)
        with open(os.path.join(args.out, f"{device}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
        print(f"{device}: {len(rows)} rows")

    rows = []
    with tempfile.TemporaryDirectory() as workdir:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        for corner in DELAY_CORNERS:
            rows += delays(corner, workdir)
    with open(os.path.join(args.out, "inverter_delay.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(DELAY_COLUMNS)
        writer.writerows(rows)
    print(f"inverter_delay: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
