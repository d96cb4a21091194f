"""Behavioural model of Cierzo-Sinh: the sinh cells, the current amplifier and splitter,
the oscillator, the calibration's counter and its search."""

import dataclasses
import math

import numpy as np

from cierzo import window_noise

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

CLOCK_HZ = 10e6
SAMPLE_S = 0.5 / CLOCK_HZ
WINDOW_PERIODS = 16
WAIT_CLOCKS = 1500
TIMEOUT_CLOCKS = 4096
LATENCY_CLOCKS = 3
HALF_LSB_DIVISOR = 800
MAGNITUDE_BITS = 5
FULL_SCALE = 2 ** MAGNITUDE_BITS - 1
CODES = np.arange(-FULL_SCALE, FULL_SCALE + 1)
NOMINAL_LSB = 0.05e-9
TEST_CURRENT = 6e-9


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + KELVIN) / CHARGE


# sinh cell and current amplifier

def sinh_cell(voltage, bias, slope):
    """Output of one cell, 2 Ib sinh(v / n UT), with slope = n UT."""
    return 2.0 * bias * np.sinh(voltage / slope)


def input_voltage(iin1, io, slope):
    """Go closed on itself: in1 above vref where Go's output carries Iin1."""
    return slope * np.arcsinh(iin1 / (2.0 * io))


def amplifier_output(iin1, ia, ib, io, slope, slope_ratio=1.0):
    """GA minus GB (GB has its inputs swapped), both driven from in1.

    slope_ratio is the slope of GA and GB over that of Go. At 1 the sinh undoes
    the asinh and the output is (IA - IB) / Io * Iin1."""
    voltage = input_voltage(iin1, io, slope)
    return sinh_cell(slope_ratio * voltage, ia, slope) - sinh_cell(slope_ratio * voltage, ib, slope)


def splitter(iin2, k, io):
    """IA and IB with IA - IB = k Iin2 and IA IB = (k Io)^2."""
    difference = k * np.asarray(iin2, dtype=float)
    total = np.sqrt(difference ** 2 + (2.0 * k * io) ** 2)
    return (total + difference) / 2.0, (total - difference) / 2.0


def four_point_gain(product):
    """Gain per A from the four points at +-6 nA, offset cancelled (the gain bench's method)."""
    high, low = TEST_CURRENT, -TEST_CURRENT
    return (product(high, high) - product(high, low) - product(low, high) + product(low, low)) / (4.0 * TEST_CURRENT ** 2)


# oscillator and counter

def frequency(current, charge, fixed_time):
    """f = I / (C dV + I t_fixed)."""
    return current / (charge + current * fixed_time)


def period(current, charge, fixed_time):
    return 1.0 / frequency(current, charge, fixed_time)


def count(start, end, phase):
    """Half-clock sample instants in (start, end], the samples lying at phase + j * SAMPLE_S."""
    return math.floor((end - phase) / SAMPLE_S) - math.floor((start - phase) / SAMPLE_S)


# noise estimates from the charging current's spectrum

def window_variance(frequency_hz, density, window):
    """Variance (A^2) of the mean current over one window, one-sided PSD in A^2/Hz."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    grid = np.geomspace(frequency_hz[0], frequency_hz[-1], 200000)
    spectrum = np.exp(np.interp(np.log(grid), np.log(frequency_hz), np.log(np.maximum(density, 1e-60))))
    return float(np.trapezoid(spectrum * np.sinc(grid * window) ** 2, grid))


def jitter_estimate_pct(frequency_hz, density, current, period_s):
    """Period jitter from the charging current alone, one period as the window (estimate)."""
    return 100.0 * math.sqrt(window_variance(frequency_hz, density, period_s)) / current


def window_error_covariance(frequency_hz, density, window, offsets):
    """Covariance of (mean of trial i - mean of the reference) for trials starting offsets[i] after it."""
    offsets = np.asarray(offsets, dtype=float)

    def spread(spacing):
        if spacing < window:
            spacing = window
        return window_noise.difference_variance(frequency_hz, density, window, spacing)

    variance = [spread(offset) for offset in offsets]
    covariance = np.empty((offsets.size, offsets.size))
    for i in range(offsets.size):
        for j in range(offsets.size):
            between = 0.0 if i == j else spread(abs(offsets[i] - offsets[j]))
            covariance[i, j] = 0.5 * (variance[i] + variance[j] - between)
    return covariance


# parameters from the block simulations

@dataclasses.dataclass
class Parameters:
    """Fitted parameters of one corner and seed, in SI units.

    charge is C dV of one period with steer at the dump node, so the charge in
    the vc state is charge + c_diff * swing. dac_levels holds the current that
    each signed code adds into vc, index code + 31, with code 0 at zero."""

    temperature: float
    i_osc: float
    io: float
    io_split: float
    k: float
    amp_scale: float
    slope: float
    slope_ratio: float
    charge: float
    t_fixed: float
    swing: float
    c_vc: float
    c_diff: float
    offset: float
    offset_dump: float
    dac_levels: np.ndarray
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    gain_per_na: float = float("nan")

    @property
    def slope_factor(self):
        return self.slope / thermal_voltage(self.temperature)

    def level(self, code):
        return float(self.dac_levels[code + FULL_SCALE])

    def vc_current(self, code):
        """DC current into vc with steer at vc: the offset plus the DAC's level."""
        return self.offset + self.level(code)

    def state(self, steer, code):
        """Charging current and charge per period with steer at vc (1) or at the dump node (0)."""
        if steer:
            return self.i_osc + self.vc_current(code), self.charge + self.c_diff * self.swing
        return self.i_osc + self.offset_dump, self.charge

    def product(self, iin1, iin2):
        ia, ib = splitter(iin2, self.k, self.io_split)
        return self.amp_scale * amplifier_output(iin1, ia, ib, self.io, self.slope, self.slope_ratio)


def model_gain_per_na(parameters):
    return four_point_gain(parameters.product) * 1e-9


# calibration

@dataclasses.dataclass
class Window:
    steer: int
    code: int
    start: float
    end: float
    count: int


@dataclasses.dataclass
class Calibration:
    code: int
    offset_cal: float
    time: float
    windows: list
    error: bool = False


def signed_code(sign, magnitude):
    return -magnitude if sign else magnitude


def search(measure):
    """The calibration's rule on counts; measure(steer, code) returns a window's count."""
    reference = measure(0, 0)
    first = measure(1, 0)
    sign = first <= reference
    magnitude = 0
    for position in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << position)
        counted = measure(1, signed_code(sign, trial))
        excess = counted - reference if sign else reference - counted
        if HALF_LSB_DIVISOR * excess <= reference:
            magnitude = trial
    return signed_code(sign and magnitude != 0, magnitude)


class Oscillator:
    """Oscillator phase in periods, advancing at 1/T of the present state."""

    def __init__(self, parameters, progress):
        self.parameters = parameters
        self.progress = progress
        self.time = 0.0

    def run_until(self, time, period_s):
        self.progress += (time - self.time) / period_s
        self.time = time

    def next_edge(self, period_s):
        remaining = math.floor(self.progress) + 1.0 - self.progress
        self.time += remaining * period_s
        self.progress = math.floor(self.progress) + 1.0
        return self.time


def calibrate(parameters, rng, window_errors=None):
    """Calibration from reset release, by the rule of the RTL.

    window_errors maps the order of the windows after the reference (sign window,
    then five trials) to an error of the mean charging current in A."""
    oscillator = Oscillator(parameters, rng.uniform())
    clock = 1.0 / CLOCK_HZ
    latency = LATENCY_CLOCKS * clock
    windows = []
    state = {"steer": 1, "code": 0, "change": WAIT_CLOCKS * clock}

    def measure(steer, code):
        current, charge = parameters.state(state["steer"], state["code"])
        oscillator.run_until(state["change"], period(current, charge, parameters.t_fixed))
        current, charge = parameters.state(steer, code)
        settling = period(current, charge, parameters.t_fixed)
        start = oscillator.next_edge(settling)
        if window_errors is not None and windows:
            current += window_errors[len(windows) - 1]
        length = period(current, charge, parameters.t_fixed)
        if length > TIMEOUT_CLOCKS * clock:
            raise ValueError(f"period {length:g} s exceeds the calibration's timeout")
        end = start
        for _ in range(WINDOW_PERIODS):
            end = oscillator.next_edge(length)
        counted = count(start, end, rng.uniform(0.0, SAMPLE_S))
        windows.append(Window(steer, code, start, end, counted))
        state.update(steer=steer, code=code, change=end + latency)
        return counted

    code = search(measure)
    return Calibration(code, abs(parameters.vc_current(code)), state["change"], windows)


def calibrate_with_noise(parameters, rng):
    """Calibration with the window noise estimate drawn at the windows' own spacing.

    A run without noise gives the windows' start times; the errors of the six
    windows after the reference are then drawn jointly at those spacings."""
    plan = calibrate(parameters, np.random.default_rng(rng.integers(2 ** 32)))
    reference = plan.windows[0]
    window = reference.end - reference.start
    offsets = [trial.start - reference.start for trial in plan.windows[1:]]
    covariance = window_error_covariance(parameters.noise_frequency, parameters.noise_density, window, offsets)
    errors = rng.multivariate_normal(np.zeros(len(offsets)), covariance, method="cholesky")
    return calibrate(parameters, rng, errors), covariance
