"""Production trim rule: the TRIM code from one untrimmed rising threshold measured at 27 C."""

import math

# Nominal rising thresholds of codes 0 to 15 (V). Each step is the one that trim_range, started from dead
# nodes, put at 27.75 mV on the worse of ss_cold and tt, so every step at both stays under 28 mV with the
# span at tt above 400 mV. At ss_cold the trip scale is 1.9 to 3.3 % above nominal, at tt 0.5 to 0.9 % below.
NOMINAL_V = (0.99802, 1.02496, 1.05182, 1.07876, 1.10570, 1.13273, 1.15966, 1.18670,
             1.21364, 1.24069, 1.26793, 1.29513, 1.32237, 1.34953, 1.37660, 1.40375)
CODES = range(16)
UNTRIMMED = 8  # TRIM[3:0] = 1000
TARGET_V = 1.200


def nominal(code):
    """Nominal rising threshold of a code; the divider's sub-taps realise 1/nominal(code)."""
    return NOMINAL_V[code]


def predicted(untrimmed_v, code):
    """Every input-referred error scales by the tap fraction, so T(c) = T(8) k(8)/k(c)."""
    return untrimmed_v * nominal(code) / nominal(UNTRIMMED)


def code_for(untrimmed_v):
    """The code whose predicted rising threshold lies nearest the target; the lower code on a tie."""
    if not isinstance(untrimmed_v, (int, float)) or not math.isfinite(untrimmed_v):
        raise ValueError(f"untrimmed threshold must be a finite number, not {untrimmed_v!r}")
    if not 0.5 < untrimmed_v < 2.5:
        raise ValueError(f"untrimmed threshold {untrimmed_v} V is outside any working part")
    return min(CODES, key=lambda code: (abs(predicted(untrimmed_v, code) - TARGET_V), code))


def largest_step():
    """Widest nominal step between adjacent codes."""
    return max(high - low for low, high in zip(NOMINAL_V, NOMINAL_V[1:]))


def bits(code):
    """TRIM[3:0] as a list [trim0, trim1, trim2, trim3]."""
    if code not in CODES:
        raise ValueError(f"no such code {code!r}")
    return [(code >> bit) & 1 for bit in range(4)]
