"""Production trim rule: the TRIM code from one untrimmed rising threshold measured at 27 C."""

import math

# Nominal rising thresholds of codes 0 to 15 (V). The steps are narrower below code 8 than above it,
# because at ss_cold the trip scale grows by up to 5 % as VOUT nears 1 V, while at tt and ff_hot it holds
# within 1 %. The table keeps every step at ss_cold and tt under 28 mV with the span at tt above 400 mV.
NOMINAL_V = (1.00164, 1.02824, 1.05484, 1.08124, 1.10774, 1.13414, 1.16054, 1.18704,
             1.21364, 1.24044, 1.26774, 1.29574, 1.32374, 1.35154, 1.37894, 1.40614)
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
