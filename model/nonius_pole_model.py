"""nonius-pole filter model"""

import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq, curve_fit

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.step_fit import cutoff as step_cutoff  # noqa: E402
from analysis.waveform import MeasurementError  # noqa: E402

BOLTZMANN = 1.380649e-23


class ParameterError(Exception):
    """A parameter is missing, garbled or outside what the model can use."""


def finite(name, value, low=-math.inf, high=math.inf):
    """value as a float, or ParameterError unless it is a finite number within low to high."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or not low <= number <= high:
        raise ParameterError(f"{name} = {number!r} lies outside {low:g} to {high:g}")
    return number


class Transconductor:
    """Output current I(e, vo) into the capacitor's side, over a grid of error e = vin - vout and output voltage vo."""

    def __init__(self, error, output, current):
        self.error = np.asarray(error, float)
        self.output = np.asarray(output, float)
        self.current = np.asarray(current, float)
        if self.error.ndim != 1 or self.output.ndim != 1 or self.current.shape != (len(self.error), len(self.output)):
            raise ParameterError("the transconductor's grid is not error by output")
        if len(self.error) < 6 or len(self.output) < 2:
            raise ParameterError("the transconductor's grid needs at least 6 errors and 2 output voltages")
        if not (np.all(np.isfinite(self.current)) and np.all(np.isfinite(self.error)) and np.all(np.isfinite(self.output))):
            raise ParameterError("the transconductor's grid holds a value that is not finite")
        if np.any(np.diff(self.error) <= 0) or np.any(np.diff(self.output) <= 0):
            raise ParameterError("the transconductor's grid is not ascending")
        self._spline = RectBivariateSpline(self.error, self.output, self.current, kx=3, ky=min(3, len(self.output) - 1))

    @classmethod
    def from_samples(cls, error, output, current):
        """The grid from scattered samples (one DC sweep of e nested in one of vo), rounded to 0.1 mV."""
        error, output, current = (np.asarray(values, float) for values in (error, output, current))
        if not (error.shape == output.shape == current.shape) or error.ndim != 1:
            raise ParameterError("the transconductor's samples are not three equal columns")
        errors, output_values = np.unique(np.round(error, 4)), np.unique(np.round(output, 4))
        if len(errors) * len(output_values) != len(current):
            raise ParameterError(f"{len(current)} samples do not fill a grid of {len(errors)} errors by {len(output_values)} outputs")
        grid = np.full((len(errors), len(output_values)), np.nan)
        grid[np.searchsorted(errors, np.round(error, 4)), np.searchsorted(output_values, np.round(output, 4))] = current
        if np.isnan(grid).any():
            raise ParameterError("the transconductor's samples leave a hole in the grid")
        return cls(errors, output_values, grid)

    def inside(self, error, output):
        error, output = np.asarray(error), np.asarray(output)
        return bool(np.all((error >= self.error[0]) & (error <= self.error[-1]) & (output >= self.output[0]) & (output <= self.output[-1])))

    def __call__(self, error, output):
        if not self.inside(error, output):
            raise ParameterError(f"e = {np.min(error):.4g} to {np.max(error):.4g} V, vo = {np.min(output):.4g} to "
                                 f"{np.max(output):.4g} V lies outside the simulated grid")
        return self._spline(error, output, grid=False)

    def gm(self, error, output):
        return float(self._spline(error, output, dx=1, grid=False))

    def output_slope(self, error, output, step=1e-3):
        """dI/dvo at a fixed error: the output conductance and the input common mode together."""
        low, high = max(output - step, self.output[0]), min(output + step, self.output[-1])
        return float(self(error, high) - self(error, low)) / (high - low)


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The block figures at one corner, in SI units."""

    capacitance: float  # integrating capacitor with its node's load, F
    c_ota: float  # capacitance on ota with both switches open, F
    z_b2: float  # B2's closed-loop output impedance, ohm
    r_s1: float  # S1's on-resistance, ohm
    r_s2: float  # S2's on-resistance, ohm
    vos_b2: float  # ota's held level less the capacitor voltage, V
    q_injection: float  # charge that one period's four switch edges leave on the capacitor, C
    i_leak: float  # current into the capacitor's node with S1 open, A
    temperature: float  # C
    source_resistance: float = 100e3  # ohm

    def __post_init__(self):
        checks = {"capacitance": (1e-12, 1e-9), "c_ota": (0.0, 1e-12), "z_b2": (0.0, 1e9), "r_s1": (0.0, 1e8),
                  "r_s2": (0.0, 1e8), "vos_b2": (-0.1, 0.1), "q_injection": (-1e-13, 1e-13), "i_leak": (-1e-9, 1e-9),
                  "temperature": (-60.0, 200.0), "source_resistance": (0.0, 1e9)}
        for name, (low, high) in checks.items():
            object.__setattr__(self, name, finite(name, getattr(self, name), low, high))


class Follower:
    """B1's DC transfer vout(vc), monotonic, over the range it was simulated on."""

    def __init__(self, vc, vout):
        self.vc, self.vout = np.asarray(vc, float), np.asarray(vout, float)
        if self.vc.ndim != 1 or self.vc.shape != self.vout.shape or len(self.vc) < 4:
            raise ParameterError("the follower's transfer is not two equal columns of at least 4 points")
        if not (np.all(np.isfinite(self.vc)) and np.all(np.isfinite(self.vout))):
            raise ParameterError("the follower's transfer holds a value that is not finite")
        if np.any(np.diff(self.vc) <= 0) or np.any(np.diff(self.vout) <= 0):
            raise ParameterError("the follower's transfer is not monotonic")

    @classmethod
    def unity(cls, low=0.0, high=1.2):
        return cls(np.linspace(low, high, 5), np.linspace(low, high, 5))

    def __call__(self, vc):
        if np.any(vc < self.vc[0]) or np.any(vc > self.vc[-1]):
            raise ParameterError(f"vc = {np.min(vc):.4g} to {np.max(vc):.4g} V lies outside the follower's simulated range")
        return np.interp(vc, self.vc, self.vout)

    def gain(self, vc):
        index = int(np.clip(np.searchsorted(self.vc, vc), 1, len(self.vc) - 1))
        return (self.vout[index] - self.vout[index - 1]) / (self.vc[index] - self.vc[index - 1])


# Duty-averaged loop
def clocked_term(fclk, c_ota, z_b2, r_s2, r_s1):
    """Duty added by the hold: while held, ota sits I*(Z_B2 + R_S2) from the capacitor; closed, I*R_S1; the difference
    on C_ota reaches the capacitor once a period."""
    return fclk * c_ota * (z_b2 + r_s2 - r_s1)


@dataclasses.dataclass(frozen=True)
class Filter:
    transconductor: Transconductor
    follower: Follower
    parameters: Parameters

    def effective_duty(self, duty, fclk):
        p = self.parameters
        return duty + clocked_term(fclk, p.c_ota, p.z_b2, p.r_s2, p.r_s1)

    def pumped_current(self, fclk):
        """Current onto the capacitor that no error drives: B2's offset on C_ota, the edges' charge and the leakage."""
        p = self.parameters
        return fclk * (p.c_ota * p.vos_b2 + p.q_injection) + p.i_leak

    def current(self, vin, vc, duty, fclk):
        """C dVc/dt = d_eff * I(vin - vout, vout) + fclk * (C_ota * Vos_B2 + q) + I_leak, with vout = B1(vc)."""
        vout = self.follower(vc)
        return self.effective_duty(duty, fclk) * self.transconductor(vin - vout, vout) + self.pumped_current(fclk)

    def balance(self, vin, duty, fclk):
        """The capacitor voltage at which the loop stands still."""
        margin = 1e-9
        gm = self.transconductor
        vouts = np.clip([vin - gm.error[-1] + margin, vin - gm.error[0] - margin], gm.output[0] + margin, gm.output[-1] - margin)
        inverse = np.interp(vouts, self.follower.vout, self.follower.vc)
        try:
            return brentq(lambda vc: float(self.current(vin, vc, duty, fclk)), *inverse, xtol=1e-11)
        except ValueError:
            raise ParameterError(f"the loop has no balance within the grid at {duty:g} duty and {fclk:g} Hz") from None

    def offset(self, duty, fclk, vin=0.6):
        """Final vout - vin."""
        return float(self.follower(self.balance(vin, duty, fclk))) - vin

    def small_signal_cutoff(self, duty, fclk, vin=0.6):
        """fc = d_eff * (gm - dI/dvo) * B1's gain / (2 pi C) at the balance."""
        vc = self.balance(vin, duty, fclk)
        vout = float(self.follower(vc))
        error = vin - vout
        conductance = self.transconductor.gm(error, vout) - self.transconductor.output_slope(error, vout)
        return self.effective_duty(duty, fclk) * conductance * self.follower.gain(vc) / (2 * math.pi * self.parameters.capacitance)

    def step_response(self, times, vin_before, vin_after, duty, fclk):
        """vout(t) for vin stepping at t = 0 from a settled vin_before."""
        capacitance = self.parameters.capacitance

        def slope(_, state):
            return [float(self.current(vin_after, state[0], duty, fclk)) / capacitance]

        start = self.balance(vin_before, duty, fclk)
        solution = solve_ivp(slope, (0.0, float(times[-1])), [start], t_eval=times, method="LSODA", rtol=1e-10, atol=1e-13)
        if not solution.success:
            raise ParameterError(f"the step's integration failed: {solution.message}")
        return self.follower(solution.y[0])

    def step_cutoff(self, duty, fclk, span, delay=0.0, low=0.575, high=0.625, samples=20, pinned=False, spread=100.0):
        """Cut-off from the exponential fit to the period means from delay to delay + span after a step from low to
        high, as the model bench fits the transistors' record: three parameters, or with pinned two, the final value
        held at the input's."""
        period = 1 / fclk
        start, count = int(round(delay * fclk)), int(round(span * fclk))
        times = np.arange(0, (start + count) * samples + 1) * period / samples
        vout = self.step_response(times, low, high, duty, fclk)
        # The record starts one period before the step, settled
        times, vout = np.concatenate(([-period], times)), np.concatenate(([vout[0]], vout))
        try:
            fc, *_ = step_cutoff(times, vout, start * period, period, count * period, high if pinned else None, spread)
        except MeasurementError as error:
            raise ParameterError(f"the model's step gives no cut-off: {error}") from None
        return fc

    def distortion(self, amplitude, frequency, duty, fclk, middle=0.6, periods=3, samples=256, harmonics=9):
        """(THD, output amplitude) for vin = middle + amplitude * sin(2 pi f t), over the last of periods periods."""
        capacitance, omega = self.parameters.capacitance, 2 * math.pi * frequency

        def slope(time, state):
            return [float(self.current(middle + amplitude * math.sin(omega * time), state[0], duty, fclk)) / capacitance]

        times = (periods - 1 + np.arange(samples) / samples) / frequency
        solution = solve_ivp(slope, (0.0, periods / frequency), [self.balance(middle, duty, fclk)], t_eval=times,
                             method="LSODA", rtol=1e-9, atol=1e-12, max_step=1 / (frequency * 200))
        if not solution.success:
            raise ParameterError(f"the sine's integration failed: {solution.message}")
        spectrum = np.abs(np.fft.rfft(self.follower(solution.y[0]))) / samples
        return math.sqrt(np.sum(spectrum[2:2 + harmonics] ** 2)) / spectrum[1], 2 * spectrum[1]

    def amplitude_at_distortion(self, frequency, duty, fclk, target=0.01, middle=0.6):
        """(amplitude, at_edge): the input amplitude at which the output THD reaches target, and False; or, where THD
        stays below target up to the largest amplitude whose trajectory stays on the simulated grid, that amplitude
        and True, a lower bound of the target's amplitude. A trajectory that leaves the grid gives no figure."""

        def excess(amplitude):
            try:
                return self.distortion(amplitude, frequency, duty, fclk, middle)[0] - target
            except ParameterError:
                return None

        low = 1e-3
        if (value := excess(low)) is None or value > 0:
            raise ParameterError(f"the output distorts by more than {target:.0%} at {low * 1e3:g} mV already")
        high = min(middle - self.transconductor.output[0], self.transconductor.output[-1] - middle)

        # Shrink the top of the search until its trajectory stays on the grid
        while (value := excess(high)) is None:
            high *= 0.95
            if high <= low:
                raise ParameterError("no amplitude above 1 mV stays on the simulated grid")
        if value < 0:
            return high, True

        # Bisect between a clean and a distorted amplitude, both on the grid
        while high - low > 1e-4:
            centre = (low + high) / 2
            value = excess(centre)
            if value is None:
                raise ParameterError(f"the trajectory at {centre * 1e3:.1f} mV leaves the simulated grid below the "
                                     f"{target:.0%} point")
            low, high = (low, centre) if value > 0 else (centre, high)
        return (low + high) / 2, False


# Noise
def split_noise(frequency, density, band=(0.1, 1e3)):
    """(white V^2/Hz, flicker V^2 at 1 Hz, exponent) of S(f) = white + flicker / f^exponent, fitted over band."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise ParameterError("the noise record is not two equal columns")
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 8 or not np.all(np.isfinite(density[chosen])) or np.any(density[chosen] <= 0):
        raise ParameterError(f"the noise record has too few good points in {band[0]:g} to {band[1]:g} Hz")
    f, power = frequency[chosen], density[chosen] ** 2

    def shape(f, log_white, log_flicker, exponent):
        return np.log(np.exp(log_white) + np.exp(log_flicker) / f ** exponent)

    guess = (math.log(power[-1]), math.log(power[0] * f[0]), 1.0)
    try:
        fitted, _ = curve_fit(shape, f, np.log(power), p0=guess, bounds=((-100, -100, 0.3), (0, 0, 2.0)), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ParameterError(f"the noise record does not fit white plus flicker: {error}") from None
    residual = np.max(np.abs(shape(f, *fitted) - np.log(power)))
    if residual > math.log(1.3**2):
        raise ParameterError(f"white plus flicker misses the noise record by {math.exp(residual / 2) - 1:.0%} in density")
    return math.exp(fitted[0]), math.exp(fitted[1]), fitted[2]


def running_density(frequency, white, flicker, exponent, duty):
    """Input-referred V^2/Hz of the clocked transconductor: the white part folds by 1/d, the flicker part does not."""
    return white / duty + flicker / np.asarray(frequency, float) ** exponent


def band_rms(frequency, power):
    """rms over frequency of a power density, by trapezoids on a log grid."""
    return math.sqrt(np.trapezoid(power, frequency))


def output_noise(frequency, gm_power, b1_power, source_power, cutoff):
    """Output rms of a first-order loop: input-referred sources through H, B1 through 1 - H."""
    response = 1 / (1 + 1j * np.asarray(frequency) / cutoff)
    return band_rms(frequency, np.abs(response) ** 2 * (gm_power + source_power) + np.abs(1 - response) ** 2 * b1_power)


def switch_closed_estimate(frequency, gm_power, b1_power, source_power, track_cutoff, shaping=10.0):
    """The specification's estimate: the noise with S1 closed, referred to the input and shaped by the ideal 10 Hz response."""
    frequency = np.asarray(frequency)
    referred = gm_power + source_power + (frequency / track_cutoff) ** 2 * b1_power
    return band_rms(frequency, referred / (1 + (frequency / shaping) ** 2))


def resistor_power(resistance, temperature):
    return 4 * BOLTZMANN * (temperature + 273.15) * resistance


# Dynamic range
def dynamic_range_db(amplitude, noise_rms):
    return 20 * math.log10(amplitude / math.sqrt(2) / noise_rms)
