import os
import re
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "model", "trim_code.py")
RESULT = re.compile(r"code (\d+)  TRIM\[3:0\] ([01]{4})  trimmed rise (\d\.\d{4}) V at 27 C\n")

# nominal rising thresholds, typed from the rule's table
NOMINAL = (0.99802, 1.02496, 1.05182, 1.07876, 1.10570, 1.13273, 1.15966, 1.18670,
           1.21364, 1.24069, 1.26793, 1.29513, 1.32237, 1.34953, 1.37660, 1.40375)
NOMINAL_0, NOMINAL_8, NOMINAL_15 = NOMINAL[0], NOMINAL[8], NOMINAL[15]


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def trimmed(value):
    result = run(value)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    code, bits, rise = RESULT.fullmatch(result.stdout).groups()
    return int(code), bits, float(rise)


def test_nominal_part_takes_nearest_code():
    # code 7 gives 1.1867 V (13.3 mV low), code 8 keeps 1.2136 V (13.6 mV high)
    assert trimmed("1.21364") == (7, "0111", 1.1867)
    assert trimmed("1.2") == (8, "1000", 1.2)


def test_high_part_takes_lower_code():
    # 5 % high wants a nominal of 1.2 / 1.05 = 1.1429 V, nearest code 5 (1.1327 V, 6 gives 1.1597 V)
    assert trimmed(f"{1.05 * NOMINAL_8:.6f}") == (5, "0101", 1.1894)


def test_low_part_takes_higher_code():
    # 5 % low wants 1.2 / 0.95 = 1.2632 V, nearest code 10 (1.2679 V, 9 gives 1.2407 V)
    assert trimmed(f"{0.95 * NOMINAL_8:.6f}") == (10, "1010", 1.2045)


@pytest.mark.parametrize("code, bits", [(1, "0001"), (11, "1011"), (14, "1110")])
def test_bits_run_trim3_first(code, bits):
    # a part whose code lands exactly on 1.200 V
    value = 1.2 * NOMINAL_8 / NOMINAL[code]
    assert trimmed(f"{value:.6f}") == (code, bits, 1.2)


@pytest.mark.parametrize("value", ["1.2154V", "1215.4mV", "1215.4 mV"])
def test_units_agree(value):
    assert run(value).stdout == run("1.2154").stdout == "code 7  TRIM[3:0] 0111  trimmed rise 1.1884 V at 27 C\n"


def test_units_as_second_word():
    assert run("1215.4", "mV").stdout == run("1.2154").stdout


def test_trim_range_edges():
    # code 15 reaches 1.16 V from 1.16 * 1.21364 / 1.40375 = 1.00290 V, code 0 reaches 1.24 V from 1.50790 V
    assert 1.16 * NOMINAL_8 / NOMINAL_15 == pytest.approx(1.00290, abs=1e-5)
    assert 1.24 * NOMINAL_8 / NOMINAL_0 == pytest.approx(1.50790, abs=1e-5)
    assert trimmed("1.0030")[:2] == (15, "1111")
    assert trimmed("1.5078")[:2] == (0, "0000")


@pytest.mark.parametrize("arguments", [
    (), ("1.2", "1.3"), ("",), ("abc",), ("1.2.3",), ("nan",), ("inf",), ("-1.2",), ("0",),
    ("0.4",), ("2.6",), ("1.0028",), ("1.5080",), ("0.6",), ("1.6",), ("1.2V", "mV"), ("1.2kV",),
])
def test_bad_input_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("trim_code: ") and result.stderr.count("\n") == 1


@pytest.mark.parametrize("value", ["1.0028", "1.5080", "0.6"])
def test_out_of_trim_range_says_so(value):
    assert "out of the trim range" in run(value).stderr


@pytest.mark.parametrize("flag", ["--help", "-h"])
def test_help(flag):
    result = run(flag)
    assert result.returncode == 0
    assert result.stdout.startswith("usage: trim_code.py THRESHOLD") and result.stderr == ""
