"""Model of the ring VCO, fitted at one corner to block simulations made at that corner.

The V-to-I turns VTUNE into the tail current of every stage, and each node of the ring slews
through the load swing with about half of it:

    I_tail = 11/16 (I_floor + I_gm(VTUNE))
    f = I_tail / (8 C (VDD - VBP)),   VDD - VBP = |Vt| + sqrt(I_tail / beta)

Phase noise is an estimate, not a simulation. ngspice has no periodic noise analysis and its
devices are silent in transient, so the estimate is built from .noise at fixed operating points
and converted as follows.

- Delay cell. The rms differential output noise v_n of one cell held at its crossing point
  (inputs and outputs balanced, at the bias that gives f0), integrated from the offset upwards,
  over the slope S of the crossing in the running ring gives the jitter of one transition,
  sigma_t = v_n / S. Noise slower than the offset shifts rising and falling crossings in
  opposite directions and leaves the period alone, so it is left out. The ring has 2N
  independent transitions a period, so the period jitter is sigma_T^2 = 2N sigma_t^2, and a
  white jitter that accumulates this way gives L(df) = f0^3 sigma_T^2 / df^2.
- Bias. VBN drives every tail, so its noise moves all tail currents together. With the
  one-sided noise density S_VBN at the offset, the tails' transconductance Gm and the slope
  df/dI_tail of the ring, the frequency noise is S_f = (df/dI_tail Gm)^2 S_VBN, and narrow-band
  FM gives L(df) = S_f / (2 df^2).

The two terms are uncorrelated and add in power.
"""

import math
from dataclasses import dataclass

import numpy as np

from ringvco.measure import MeasurementError

RATIO = 11 / 16         # V-to-I mirror, 22:8 into two VBN diodes
STAGES = 4
BOLTZMANN = 1.380649e-23


def _samples(*arrays, minimum=3):
    """Equal-length finite float arrays, at least `minimum` long."""
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise MeasurementError(f"the samples differ in shape: {[array.shape for array in arrays]}")
    if arrays[0].size < minimum:
        raise MeasurementError(f"{arrays[0].size} samples where at least {minimum} are needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("the samples hold nan or inf")
    return arrays


def _least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt on residual(parameters), from start; returns the parameters."""
    parameters = np.asarray(start, dtype=float)
    error = residual(parameters)
    cost = error @ error
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((error.size, parameters.size))
        for index in range(parameters.size):
            step = np.zeros_like(parameters)
            step[index] = 1e-6
            jacobian[:, index] = (residual(parameters + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial = parameters + change
        trial_error = residual(trial)
        trial_cost = trial_error @ trial_error
        if np.isfinite(trial_cost) and trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * cost
            parameters, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 3, 1e-9)
            if converged:
                break
        else:
            damping *= 5
            if damping > 1e9:
                break
    return parameters


# V-TO-I

def transconductor_current(vtune, threshold, beta, resistance):
    """Source-degenerated square law: VTUNE - Vt = sqrt(2 I / beta) + I R, zero below Vt."""
    root = math.sqrt(2 / beta)
    overdrive = np.maximum(np.asarray(vtune, dtype=float) - threshold, 0.0)
    return ((np.sqrt(root ** 2 + 4 * resistance * overdrive) - root) / (2 * resistance)) ** 2


def bounded(current, ceiling, sharpness):
    """I / (1 + (I / I_max)^n)^(1/n): the cascode on the transconductor's drain caps its current."""
    return current / (1 + (current / ceiling) ** sharpness) ** (1 / sharpness)


@dataclass
class VtoI:
    floor: float            # A, before the mirror
    threshold: float        # V
    beta: float             # A/V^2
    resistance: float       # ohm
    ceiling: float          # A, before the mirror
    sharpness: float

    def current(self, vtune):
        """I_tail = 11/16 (I_floor + I_gm(VTUNE))."""
        gm_part = bounded(transconductor_current(vtune, self.threshold, self.beta, self.resistance),
                          self.ceiling, self.sharpness)
        return RATIO * (self.floor + gm_part)


def fit_v2i(vtune, current):
    """VtoI fitted to a DC sweep of the VBN diode's current against VTUNE; (law, worst error in percent)."""
    vtune, current = _samples(vtune, current, minimum=8)
    if np.any(np.diff(vtune) <= 0):
        raise MeasurementError("VTUNE does not rise through the sweep")
    if np.any(current <= 0):
        raise MeasurementError("the V-to-I current is not positive over the whole sweep")
    rise = current - current[0]
    if rise.max() < 0.1 * current[0]:
        raise MeasurementError(f"the current rises only {rise.max() * 1e6:.2f} uA over the sweep; VTUNE has no effect")

    def law(values):
        floor, threshold, beta, resistance, ceiling, sharpness = values
        return VtoI(float(np.exp(floor)), float(threshold), float(np.exp(beta)), float(np.exp(resistance)),
                    float(np.exp(ceiling)), float(np.exp(sharpness)))

    def residual(values):
        with np.errstate(all="ignore"):
            error = law(values).current(vtune) / current - 1
        return np.where(np.isfinite(error), error, 1e6)

    threshold = vtune[np.argmax(rise > 0.02 * rise.max())]
    steepest = np.max(np.gradient(current, vtune)) / RATIO
    start = [math.log(current[0] / RATIO), threshold, math.log(1e-3), math.log(1 / steepest),
             math.log(1.2 * rise.max() / RATIO), math.log(3.0)]
    fitted = law(_least_squares(residual, start))
    return fitted, 100 * float(np.max(np.abs(fitted.current(vtune) / current - 1)))


# DELAY CELL

def load_swing(current, threshold, beta):
    """VDD - VBP = |Vt| + Vov: each load device carries I/2 at Vsg = swing, so Vov = sqrt(I / beta)."""
    return threshold + np.sqrt(np.asarray(current, dtype=float) / beta)


def slew_frequency(current, capacitance, swing):
    """f = I / (8 C swing): every node slews the swing with I/2, four stages and two edges a period."""
    return np.asarray(current, dtype=float) / (8 * capacitance * np.asarray(swing, dtype=float))


def slew_exponent(current, threshold, beta):
    """d ln f / d ln I = 1 - Vov / (2 (|Vt| + Vov))."""
    overdrive = np.sqrt(np.asarray(current, dtype=float) / beta)
    return 1 - overdrive / (2 * (threshold + overdrive))


@dataclass
class Cell:
    capacitance: float      # F a node
    threshold: float        # V
    beta: float             # A/V^2

    def swing(self, current):
        return load_swing(current, self.threshold, self.beta)

    def frequency(self, current):
        return slew_frequency(current, self.capacitance, self.swing(current))

    def exponent(self, current):
        return slew_exponent(current, self.threshold, self.beta)


def fit_cell(current, frequency, swing):
    """Cell fitted to a sweep of the ring against tail current with the replica's swing VDD - VBP.

    The swing law is a straight line in sqrt(I), and C is the geometric mean of I / (8 f swing).
    Returns (cell, worst swing error, worst frequency error), both in percent, the second with
    the fitted swing law in place of the simulated swing.
    """
    current, frequency, swing = _samples(current, frequency, swing)
    if np.any(current <= 0) or np.any(frequency <= 0) or np.any(swing <= 0):
        raise MeasurementError("a current, frequency or swing is not positive")
    if np.unique(current).size < 3:
        raise MeasurementError("the sweep needs three distinct currents")

    slope, threshold = np.polyfit(np.sqrt(current), swing, 1)
    if slope <= 0:
        raise MeasurementError(f"the swing does not grow with current (slope {slope:.4g} V/sqrt(A))")
    capacitance = float(np.exp(np.mean(np.log(current / (8 * frequency * swing)))))
    cell = Cell(capacitance, float(threshold), float(slope ** -2))
    swing_error = 100 * float(np.max(np.abs(cell.swing(current) / swing - 1)))
    frequency_error = 100 * float(np.max(np.abs(cell.frequency(current) / frequency - 1)))
    return cell, swing_error, frequency_error


# WHOLE VCO

@dataclass
class Vco:
    v2i: VtoI
    cell: Cell

    def frequency(self, vtune):
        return self.cell.frequency(self.v2i.current(vtune))

    def kvco(self, vtune, step=1e-3):
        """K_VCO = df / dVTUNE, in Hz/V."""
        return float((self.frequency(vtune + step) - self.frequency(vtune - step)) / (2 * step))

    def tuning_for(self, target, low, high, iterations=60):
        """VTUNE within [low, high] at which the model runs at target, by bisection."""
        if not self.frequency(low) <= target <= self.frequency(high):
            raise MeasurementError(f"{target / 1e6:.1f} MHz lies outside the model's {self.frequency(low) / 1e6:.1f} "
                                   f"to {self.frequency(high) / 1e6:.1f} MHz between {low} and {high} V")
        for _ in range(iterations):
            middle = (low + high) / 2
            if self.frequency(middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def worst_error(model, reference):
    """Largest |model - reference| / reference over paired points, in percent: (error, index)."""
    model, reference = _samples(model, reference, minimum=1)
    if np.any(reference <= 0):
        raise MeasurementError("a reference value is not positive")
    errors = np.abs(model - reference) / reference
    index = int(np.argmax(errors))
    return 100 * float(errors[index]), index


# SUPPLY PUSHING

def tail_share(exponent, current_rid):
    """Pushing through the tails in %/V: the common-source node follows VDD, so dI/I = dVDD / (I r_id)."""
    return 100 * exponent / current_rid


def v2i_share(exponent, current, slope):
    """Pushing through the V-to-I in %/V, from the slope dI_tail/dVDD of its output at fixed VTUNE."""
    return 100 * exponent * slope / current


# PHASE NOISE

def transition_jitter(noise_rms, slope):
    """sigma_t = v_n / S."""
    if not (noise_rms > 0 and slope > 0):
        raise MeasurementError(f"noise {noise_rms} V and slope {slope} V/s must both be positive")
    return noise_rms / slope


def jitter_phase_noise(frequency, jitter, offset, stages=STAGES):
    """L(df) = f0^3 2N sigma_t^2 / df^2, as a power ratio per hertz."""
    return frequency ** 3 * 2 * stages * jitter ** 2 / offset ** 2


def tail_transconductance(gm, gmb, gds, resistance):
    """Gm = gm / (1 + (gm + gmb + gds) R_ts) of the degenerated tail with its drain held."""
    return gm / (1 + (gm + gmb + gds) * resistance)


def fm_phase_noise(density, transconductance, slope, offset):
    """L(df) = (df/dI Gm)^2 S_VBN / (2 df^2), with S_VBN one-sided in V^2/Hz."""
    return (slope * transconductance) ** 2 * density / (2 * offset ** 2)


def dbc(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"phase noise {ratio} is not a positive power ratio")
    return 10 * math.log10(ratio)


def power_sum_dbc(*levels):
    """Uncorrelated terms in dBc/Hz added in power."""
    return dbc(sum(10 ** (level / 10) for level in levels))


def thermal_ratio(density, resistance, temperature):
    """Output noise of a lone resistor against 4kTR; density in V^2/Hz, temperature in kelvin."""
    if not (resistance > 0 and temperature > 0 and density >= 0):
        raise MeasurementError(f"resistance {resistance}, temperature {temperature} or density {density} out of range")
    return density / (4 * BOLTZMANN * temperature * resistance)
