"""Harvester model: source and L-match, rectifier core, storage and load, from block runs at one corner."""

import math
import re
from dataclasses import dataclass

import numpy as np

from bukwell import trim
from bukwell.measure import MeasureError

FREQUENCY = 915e6
OMEGA = 2 * math.pi * FREQUENCY
SOURCE_OHM = 50.0


def emf(dbm):
    """Peak EMF of a 50 Ohm source of the given available power."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def available_power(peak_emf):
    return peak_emf ** 2 / (8 * SOURCE_OHM)


def ripple(current, capacitance, frequency=FREQUENCY):
    """Storage ripple, peak to peak: the chain delivers its charge once a cycle, ΔV = I / (f C)."""
    if capacitance <= 0 or frequency <= 0:
        raise MeasureError("ripple needs a positive capacitance and frequency")
    return current / (frequency * capacitance)


def trip(untrimmed, code):
    """Rising threshold of a code from the untrimmed one: T(c) = T(8) k(8) / k(c)."""
    return trim.predicted(untrimmed, code)


def largest(residuals):
    """The residual of largest magnitude, with its sign."""
    if not residuals:
        raise MeasureError("no residuals")
    return max(residuals, key=abs)


# L-MATCH

@dataclass(frozen=True)
class Match:
    """Series inductor with its loss resistance, then a shunt capacitor at the core's input."""
    inductance: float
    resistance: float
    capacitance: float

    @classmethod
    def from_netlist(cls, text):
        """L1, R1 and C1 of the lmatch subcircuit."""
        block = re.search(r"^\.subckt\s+lmatch\b(.*?)^\.ends", text, re.M | re.S | re.I)
        if not block:
            raise MeasureError("no lmatch subcircuit")
        values = {}
        for line in block.group(1).splitlines():
            fields = line.split("$")[0].split()
            if len(fields) == 4 and fields[0].upper() in ("L1", "R1", "C1"):
                values[fields[0].upper()] = spice_number(fields[3])
        if sorted(values) != ["C1", "L1", "R1"]:
            raise MeasureError(f"lmatch: found {sorted(values)}, expected L1, R1 and C1")
        return cls(values["L1"], values["R1"], values["C1"])

    def series(self):
        return SOURCE_OHM + self.resistance + 1j * OMEGA * self.inductance

    def amplitude(self, peak_emf, admittance):
        """Peak voltage at the core's input: V = E / (1 + Zs Yp), with Yp the core and C1 in parallel."""
        shunt = admittance + 1j * OMEGA * self.capacitance
        return abs(peak_emf / (1 + self.series() * shunt))

    def balance(self, peak_emf, admittance):
        """Where the available power goes, in W: reflected, lost in the inductor, received by the core."""
        shunt = admittance + 1j * OMEGA * self.capacitance
        current = peak_emf / (self.series() + 1 / shunt)
        delivered = 0.5 * abs(current) ** 2 * (self.resistance + (1 / shunt).real)
        return dict(available=available_power(peak_emf),
                    reflected=available_power(peak_emf) - delivered,
                    inductor=0.5 * abs(current) ** 2 * self.resistance,
                    received=0.5 * abs(current / shunt) ** 2 * admittance.real)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# RECTIFIER CORE

@dataclass(frozen=True)
class CorePoint:
    """One held block run: EMF behind the match, held output, and what the core took and gave."""
    emf: float
    vout: float
    amplitude: float  # peak fundamental at the core's input
    admittance: complex  # fundamental input current over input voltage
    current: float  # average output current into the hold
    change: float = 0.0  # change of that current between the last two windows


class Table:
    """A curve y(x) sampled by a block run, linear between samples and never extrapolated."""

    def __init__(self, x, y, name):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
            raise MeasureError(f"{name}: needs two or more samples")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise MeasureError(f"{name}: a sample is not finite")
        order = np.argsort(x)
        self.x, self.y, self.name = x[order], y[order], name
        if np.any(np.diff(self.x) <= 0):
            raise MeasureError(f"{name}: repeated sample")

    def __call__(self, x):
        if not self.x[0] - 1e-9 <= x <= self.x[-1] + 1e-9:
            raise MeasureError(f"{self.name}: {x:.4g} lies outside the runs, {self.x[0]:.4g} to {self.x[-1]:.4g}")
        return float(np.interp(x, self.x, self.y))


class Rectifier:
    """Output current of the chain against output voltage V and input amplitude A.

    Between the two nearest drive levels and the two nearest held outputs, the pump is a
    source of short-circuit current j(A) behind an output conductance g(A), each linear in A:
        I(V, A) = j(A) - g(A) V - I_leak(V),    V_oc(A) = j(A) / g(A),
    where I_leak is the chain's reverse leakage at DC. Near the open-circuit voltage the chain's
    upper devices start to conduct backward and g rises steeply, so the held outputs are spaced
    0.1 V there. The input admittance G + jwC follows the same bilinear form in (A, V).
    """

    def __init__(self, points, leakage):
        if len(points) < 4:
            raise MeasureError(f"the rectifier needs four or more held runs, got {len(points)}")
        for p in points:
            values = (p.emf, p.vout, p.amplitude, p.admittance.real, p.admittance.imag, p.current, p.change)
            if not all(math.isfinite(value) for value in values) or p.amplitude <= 0 or p.emf <= 0:
                raise MeasureError(f"held run at {p.vout} V: a result is missing or not finite")
        self.leakage = leakage
        self.levels = sorted({point.emf for point in points})
        self.outputs = sorted({point.vout for point in points})
        grid = {(point.emf, point.vout): point for point in points}
        if len(self.levels) < 2 or len(self.outputs) < 2 or len(grid) != len(self.levels) * len(self.outputs) \
                or len(points) != len(grid):
            raise MeasureError("the held runs must fill a grid of two or more drive levels by two or more outputs")
        self.grid = grid
        self.points = points

    def _output_pair(self, v):
        """The two neighbouring held outputs around V, or the nearest pair at either end."""
        upper = min(max(int(np.searchsorted(self.outputs, v)), 1), len(self.outputs) - 1)
        return self.outputs[upper - 1], self.outputs[upper]

    def amplitude_range(self, v):
        """Lowest and highest amplitude of the drive levels at the held outputs around V."""
        amplitudes = [self.grid[(level, volt)].amplitude for level in self.levels for volt in self._output_pair(v)]
        return min(amplitudes), max(amplitudes)

    def shifted(self, sign):
        """The same chain with every held run's current moved by its last change, up or down."""
        moved = [CorePoint(p.emf, p.vout, p.amplitude, p.admittance, p.current + sign * abs(p.change), p.change)
                 for p in self.points]
        return Rectifier(moved, self.leakage)

    def _cell(self, v, a):
        """The four runs around (V, A): nearest output pair, then the drive pair whose amplitudes bracket A."""
        volts = self._output_pair(v)
        amplitudes = [np.mean([self.grid[(level, volt)].amplitude for volt in volts]) for level in self.levels]
        upper = min(max(int(np.searchsorted(amplitudes, a)), 1), len(self.levels) - 1)
        return [self.grid[(level, volt)] for level in self.levels[upper - 1:upper + 1] for volt in volts]

    @staticmethod
    def _bilinear(cell, values, v, a):
        rows = np.array([[1, p.amplitude, p.vout, p.amplitude * p.vout] for p in cell])
        coefficients = np.linalg.solve(rows, np.asarray(values, dtype=float))
        return coefficients, float(np.dot(coefficients, [1, a, v, a * v]))

    def pump(self, v, a):
        """(j, g) at amplitude A, near output V."""
        cell = self._cell(v, a)
        values = [p.current + self.leakage(p.vout) for p in cell]
        (j0, j1, g0, g1), _ = self._bilinear(cell, values, v, a)
        return j0 + j1 * a, -(g0 + g1 * a)

    def current(self, v, a):
        j, g = self.pump(v, a)
        return j - g * v - self.leakage(v)

    def open_circuit(self, v, a):
        """V_oc = j/g, or infinite where the pump has no output conductance."""
        j, g = self.pump(v, a)
        return j / g if g > 0 else math.inf

    def admittance(self, v, a):
        cell = self._cell(v, a)
        _, conductance = self._bilinear(cell, [p.admittance.real for p in cell], v, a)
        _, susceptance = self._bilinear(cell, [p.admittance.imag for p in cell], v, a)
        return complex(conductance, susceptance)


# OPERATING POINT

def bisect(function, low, high, name, tolerance=1e-6, steps=200):
    """Root of function between low and high, which must bracket it."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise MeasureError(f"{name}: no root between {low:.4g} and {high:.4g} ({f_low:.4g}, {f_high:.4g})")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high - low < tolerance:
            return 0.5 * (low + high)
    raise MeasureError(f"{name}: bisection did not close in {steps} steps")


class Harvester:
    """Source, match, core, storage and load: VOUT settles where the core's current meets the load's."""

    def __init__(self, match, rectifier, monitor, storage):
        self.match, self.rectifier, self.monitor, self.storage = match, rectifier, monitor, storage

    def input_amplitude(self, peak_emf, v):
        """Amplitude at the core's input, where the match's output meets the core's admittance at that amplitude."""
        def excess(a):
            return self.match.amplitude(peak_emf, self.rectifier.admittance(v, a)) - a
        return bisect(excess, *self.rectifier.amplitude_range(v), f"input amplitude at {v:.4f} V")

    def net_current(self, peak_emf, v, load_ohm):
        a = self.input_amplitude(peak_emf, v)
        return self.rectifier.current(v, a) - v / load_ohm - self.monitor(v)

    def stable_outputs(self, dbm, load_ohm):
        """Every VOUT within the held outputs where the net current falls through zero, lowest first."""
        peak_emf = emf(dbm)

        def net(volts):
            return self.net_current(peak_emf, volts, load_ohm)

        outputs = self.rectifier.outputs
        values = [net(v) for v in outputs]
        if values[-1] > 0:
            raise MeasureError(f"{dbm} dBm: the core still charges at the highest held output, {outputs[-1]} V")
        roots = []
        for (low, f_low), (high, f_high) in zip(zip(outputs, values), zip(outputs[1:], values[1:])):
            if f_low > 0 >= f_high:
                roots.append(bisect(net, low, high, f"VOUT at {dbm} dBm"))
        if not roots and values[0] <= 0 and outputs[0] == 0:
            # no net charge at any held output, down to 0 V: the storage falls to ground
            return [0.0]
        if not roots:
            raise MeasureError(f"{dbm} dBm: the core never charges within the held outputs, {outputs[0]} to {outputs[-1]} V")
        return roots

    def settle(self, dbm, load_ohm):
        """Settled VOUT and its budget at an available power, into a load, with the monitor's current.

        The chain's compensation is biased by its own stage voltages, so it delivers almost nothing near
        0 V and a second, low state can exist; the operating point is the highest one.
        """
        peak_emf = emf(dbm)
        roots = self.stable_outputs(dbm, load_ohm)
        v = roots[-1]

        # runs that still moved place VOUT only as well as their last change allows
        spread = 0.0
        for sign in (1, -1):
            moved = Harvester(self.match, self.rectifier.shifted(sign), self.monitor, self.storage)
            spread = max(spread, abs(moved.stable_outputs(dbm, load_ohm)[-1] - v))
        a = self.input_amplitude(peak_emf, v)
        admittance = self.rectifier.admittance(v, a)
        current = self.rectifier.current(v, a)
        power = self.match.balance(peak_emf, admittance)
        return dict(vout=v, spread=spread, low_states=roots[:-1], amplitude=a, current=current, load_current=v / load_ohm,
                    monitor_current=self.monitor(v), leakage=self.rectifier.leakage(v),
                    open_circuit=self.rectifier.open_circuit(v, a), input_resistance=1 / admittance.real,
                    input_capacitance=admittance.imag / OMEGA, ripple=ripple(current, self.storage),
                    efficiency=v ** 2 / load_ohm / power["available"], output_power=v * current, **power)
