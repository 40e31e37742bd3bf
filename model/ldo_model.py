"""Small-signal and large-signal model of the two-stage Miller loop."""
from dataclasses import dataclass

import control
import numpy as np
from scipy.interpolate import CubicHermiteSpline

C_LOAD = 200e-12


@dataclass
class Amplifier:
    gm_ea: float            # S, at DC
    tail: float             # A
    r1: float               # Ohm, output resistance
    c_out: float            # F, own output capacitance
    mirror_pole: float      # Hz, pole of the fitted transadmittance
    zero: float             # Hz, its zero, negative in the right half-plane
    thermal_voltage: float  # V

    def transadmittance(self, s):
        """gm_ea (1 + s/wz)/(1 + s/wp), as fitted to the amplifier's own ac run."""
        return self.gm_ea * (1 + s / (2 * np.pi * self.zero)) / (1 + s / (2 * np.pi * self.mirror_pole))

    @property
    def n_pair(self):
        # each side carries tail/2 with gm/ID = 1/(n UT)
        return self.tail / (2 * self.gm_ea * self.thermal_voltage)


@dataclass
class PassStage:
    current: float  # A
    gate: float     # V
    gm_p: float     # S
    gds_p: float    # S
    c_gs: float     # F, gate to supply and substrate, gate wire included
    c_miller: float  # F, Cc and Cgd: both run from gate to output, so the ports see their sum
    c_drain: float  # F


def fit_transadmittance(frequency, admittance, rounds=5):
    """gm, pole and zero (Hz) of Y(s) = gm (1 + s/wz)/(1 + s/wp) through measured points.

    Y (1 + s/wp) = gm + s gm/wz is linear in gm, gm/wz and 1/wp. Each round weights the
    equations by the last round's denominator (Sanathanan and Koerner), so the fit is not
    pulled towards the highest frequencies."""
    scale = 2 * np.pi * 1e6
    s = 2j * np.pi * np.asarray(frequency, dtype=float) / scale
    y = np.asarray(admittance, dtype=complex)
    y = y * np.sign(y[0].real)
    size = abs(y[0])
    y = y / size
    weight = np.ones(len(s))
    for _ in range(rounds):
        columns = np.column_stack([np.ones_like(s), s, -s * y]) / weight[:, None]
        target = y / weight
        matrix = np.vstack([columns.real, columns.imag])
        gm, numerator, denominator = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]),
                                                     rcond=None)[0]
        weight = np.abs(1 + s * denominator)
    if denominator <= 0:
        raise ValueError("the fitted transadmittance has no pole in the left half-plane")
    pole = scale / (2 * np.pi * denominator)
    zero = gm * scale / (2 * np.pi * numerator) if numerator else np.inf
    return gm * size, pole, zero


def loop_gain(amp, stage, c_load=C_LOAD):
    """Loop gain broken at vsense, positive at DC for negative feedback."""
    s = control.tf("s")
    g1, g2 = 1 / amp.r1, stage.gds_p
    c1 = stage.c_gs + amp.c_out
    c2 = c_load + stage.c_drain
    cm = stage.c_miller

    gm_ea = amp.transadmittance(s)

    # nodal equations at gate (1) and output (2), with vout = v2 = -loop vin
    #   gm_ea vin = v1 (g1 + s c1) + (v1 - v2) s cm
    #  -gm_p v1   = v2 (g2 + s c2) + (v2 - v1) s cm
    determinant = (g1 + s * (c1 + cm)) * (g2 + s * (c2 + cm)) + s * cm * (stage.gm_p - s * cm)
    return gm_ea * (stage.gm_p - s * cm) / determinant


def margins(loop):
    """Unity-gain frequency (Hz) and phase margin (deg)."""
    _, pm, _, crossover = control.margin(loop)
    if not np.isfinite(crossover) or not np.isfinite(pm):
        raise ValueError("the loop gain never crosses unity")
    return crossover / (2 * np.pi), pm


class PassDevice:
    """Pass current against gate voltage through the block points, with gm_p as slope."""

    def __init__(self, stages):
        stages = sorted(stages, key=lambda stage: stage.gate)
        self.gate = np.array([stage.gate for stage in stages])
        self.current_at = CubicHermiteSpline(self.gate, [stage.current for stage in stages],
                                             [-stage.gm_p for stage in stages], extrapolate=False)
        self.ends = stages[0], stages[-1]
        self.by_current = sorted(stages, key=lambda stage: stage.current)

    def current(self, gate):
        low, high = self.ends
        if gate < low.gate:
            return low.current - low.gm_p * (gate - low.gate)
        if gate > high.gate:
            return max(high.current - high.gm_p * (gate - high.gate), 0.0)
        return float(self.current_at(gate))

    def scheduled(self, current, name):
        """A small-signal parameter at CURRENT, linear between block points."""
        points = self.by_current
        return float(np.interp(current, [stage.current for stage in points],
                               [getattr(stage, name) for stage in points]))


def load_step(amp, stages, low=1e-3, high=10e-3, edge=1e-6, hold=14e-6, vref=1.2, c_load=C_LOAD,
              step=5e-9):
    """Closed-loop response to LOW -> HIGH -> LOW with EDGE-long ramps.

    Returns time, output and load current, starting from the settled point at LOW."""
    device = PassDevice(stages)
    start = next(stage for stage in stages if np.isclose(stage.current, low, rtol=0.01))
    g1 = 1 / amp.r1
    rise, fall = 1e-6, 1e-6 + edge + hold
    time = np.arange(0, fall + edge + 15e-6, step)
    load = low + (high - low) * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1))

    # amplifier dynamics: (1 + s/wz)/(1 + s/wp) = k + (1 - k) wp/(s + wp), with k = wp/wz
    wp = 2 * np.pi * amp.mirror_pole
    k = amp.mirror_pole / amp.zero

    def update(t, state, inputs, params):
        gate, vout, lagging = state
        current = device.current(gate)
        gds = device.scheduled(current, "gds_p")
        c1 = device.scheduled(current, "c_gs") + amp.c_out
        cm = device.scheduled(current, "c_miller")
        c2 = c_load + device.scheduled(current, "c_drain")

        # the pair's weak-inversion tanh, with gm_ea as its slope at balance
        pair = amp.tail * np.tanh(amp.gm_ea * (vout - vref) / amp.tail)
        into_gate = k * pair + (1 - k) * lagging - g1 * (gate - start.gate)
        into_output = current - gds * (vout - vref) - inputs[0]
        capacitance = np.array([[c1 + cm, -cm], [-cm, c2 + cm]])
        return [*np.linalg.solve(capacitance, [into_gate, into_output]), wp * (pair - lagging)]

    system = control.NonlinearIOSystem(update, None, inputs=1, states=3, outputs=3, name="ldo")
    response = control.input_output_response(system, time, load, X0=[start.gate, vref, 0.0],
                                             solve_ivp_method="LSODA",
                                             solve_ivp_kwargs={"max_step": step, "rtol": 1e-8,
                                                               "atol": 1e-10})
    return response.time, response.outputs[1], load
