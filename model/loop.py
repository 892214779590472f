"""Phase-domain charge-pump loop"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

F_REF = 100e6


class ModelError(ValueError):
    pass


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be positive and finite, not {value}")
    return value


@dataclass(frozen=True)
class Loop:
    """Loop parameters in SI units; kvco in Hz/V, time offset in s (fb minus ref at lock)."""

    kvco: float
    icp: float
    r: float
    c1: float
    c2: float
    n_eff: float
    f_ref: float = F_REF
    offset: float = 0.0

    def __post_init__(self):
        for name in ("kvco", "icp", "r", "c1", "c2", "n_eff", "f_ref"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        if not math.isfinite(self.offset):
            raise ModelError("offset must be finite")

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def f_out(self):
        return self.n_eff * self.f_ref

    @property
    def zero_hz(self):
        return 1.0 / (2 * math.pi * self.r * self.c1)

    @property
    def pole_hz(self):
        return (self.c1 + self.c2) / (2 * math.pi * self.r * self.c1 * self.c2)

    # Continuous model, sampling delay of half a reference period

    def impedance(self, s):
        """Filter impedance seen by the pump, Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
        s = np.asarray(s, dtype=complex)
        total = self.c1 + self.c2
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * self.c1 * self.c2 / total))

    def vco(self, s):
        """fb time deviation per volt on vctrl, Kvco / (N_eff f_ref s); sign left out."""
        return self.kvco / (self.n_eff * self.f_ref * np.asarray(s, dtype=complex))

    def delay(self, s):
        return np.exp(-np.asarray(s, dtype=complex) * self.t_ref / 2)

    def open_loop(self, f):
        """G = Icp/(2 pi) Z 2 pi Kvco / (s N_eff) e^(-s T/2), at frequencies in Hz."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.icp * self.impedance(s) * self.kvco / (s * self.n_eff) * self.delay(s)

    def closed_loop(self, f):
        """Reference to output, normalised to one at DC."""
        g = self.open_loop(f)
        return g / (1 + g)

    def error_response(self, f):
        """1 - H, which shapes the ring's own noise."""
        return 1 / (1 + self.open_loop(f))

    def open_loop_phase(self, f):
        """Phase of G in radians, written out so that it never wraps."""
        w = 2 * math.pi * np.asarray(f, dtype=float)
        tau_zero = self.r * self.c1
        tau_pole = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        return -math.pi + np.arctan(w * tau_zero) - np.arctan(w * tau_pole) - w * self.t_ref / 2

    def crossover_hz(self):
        grid = np.logspace(3, math.log10(self.f_ref / 2), 400)
        level = np.log(np.abs(self.open_loop(grid)))
        below = np.nonzero(level < 0)[0]
        if level[0] <= 0 or below.size == 0:
            raise ModelError("open loop gain does not cross one between 1 kHz and half the reference")
        k = below[0]
        return optimize.brentq(lambda f: math.log(abs(self.open_loop(f))), grid[k - 1], grid[k], xtol=1e-3)

    def phase_margin_deg(self):
        return math.degrees(math.pi + float(self.open_loop_phase(self.crossover_hz())))

    def bandwidth_hz(self):
        """Closed-loop -3 dB frequency: the first where |H| falls below 1/sqrt(2)."""
        grid = np.logspace(3, math.log10(self.f_ref / 2), 600)
        gain = np.abs(self.closed_loop(grid))
        below = np.nonzero(gain < 1 / math.sqrt(2))[0]
        if gain[0] < 1 / math.sqrt(2) or below.size == 0:
            raise ModelError("closed loop has no -3 dB point between 1 kHz and half the reference")
        k = below[0]
        return optimize.brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), grid[k - 1], grid[k],
                               xtol=1e-3)

    def peaking_db(self):
        grid = np.logspace(3, math.log10(self.f_ref / 2), 600)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))

    # Transfers of each noise source to the output's time deviation

    def from_pump_current(self, f):
        """Output time per ampere of pump noise current."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.impedance(s) * self.vco(s) * self.error_response(f)

    def from_vctrl(self, f):
        """Output time per volt of noise put on vctrl by the filter, open loop."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.vco(s) * self.error_response(f)

    # Sampled model, one step a reference period

    def matrices(self):
        """State [v(C1), v(vctrl), fb time deviation]; pump charge lands on vctrl at each edge."""
        a = np.array([
            [-1 / (self.r * self.c1), 1 / (self.r * self.c1), 0.0],
            [1 / (self.r * self.c2), -1 / (self.r * self.c2), 0.0],
            [0.0, -self.kvco / (self.n_eff * self.f_ref), 0.0],
        ])
        phi = linalg.expm(a * self.t_ref)
        charge = np.array([0.0, 1 / self.c2, 0.0])
        return phi, charge

    def sampled_error_transfer(self, f):
        """DTC or reference time error at the PFD to the output's time deviation, sampled loop."""
        phi, charge = self.matrices()
        observe = np.array([0.0, 0.0, 1.0])
        closed = phi @ (np.eye(3) + self.icp * np.outer(charge, observe))
        drive = self.icp * phi @ charge
        z = np.exp(2j * math.pi * np.asarray(f, dtype=float) / self.f_ref)
        systems = z.reshape(-1, 1, 1) * np.eye(3) - closed
        solved = np.linalg.solve(systems, np.broadcast_to(drive, (z.size, 3))[..., None])[..., 0]
        return (solved @ observe).reshape(z.shape)


class Stepper:
    """The sampled loop run one reference period at a time, in plain floats for speed."""

    def __init__(self, loop, state=(0.0, 0.0, 0.0)):
        phi, charge = loop.matrices()
        self.phi = [[float(x) for x in row] for row in phi]
        self.kick = loop.icp / loop.c2
        self.offset = loop.offset
        self.v1, self.v2, self.tau = (float(x) for x in state)

    def step(self, error):
        """Apply the pump charge for a PFD error (fb minus ref, s) and run to the next edge."""
        v2 = self.v2 + self.kick * (error - self.offset)
        p = self.phi
        self.v1, self.v2, self.tau = (p[0][0] * self.v1 + p[0][1] * v2 + p[0][2] * self.tau,
                                      p[1][0] * self.v1 + p[1][1] * v2 + p[1][2] * self.tau,
                                      p[2][0] * self.v1 + p[2][1] * v2 + p[2][2] * self.tau)
        return self.tau
