"""Balance, harmonics, rejection and supply power from ngspice waveforms."""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import numpy as np

__all__ = [
    "MeasureError", "SineFit", "Balance", "Rejection", "Resonance", "DrivenTank",
    "SAMPLES_PER_PERIOD", "MIN_PERIODS", "MIN_STEPS_PER_PERIOD",
    "uniform", "last_periods", "sine_fit", "balance", "harmonics", "rejection", "supply_power",
    "resonance", "driven_tank",
]

# Uniform grid points per period of the fundamental; harmonics up to order 63 are resolved.
SAMPLES_PER_PERIOD = 128
# Fewest whole periods that a periodic measure accepts.
MIN_PERIODS = 4
# Fewest simulator steps per period of the highest frequency measured. Linear
# interpolation reads an amplitude low by about (pi f h)^2 / 3 for a step h:
# 0.8 % (0.07 dB) at this bound, 0.2 % at 40 steps per period.
MIN_STEPS_PER_PERIOD = 20

# Largest tank phase that driven_tank turns into a frequency through the small-signal slope.
DRIVEN_PHASE_LIMIT_DEG = 45.0

# Slack on the whole-period count, in periods.
_PERIOD_SLACK = 1e-6
# A fitted amplitude at or below this share of the waveform's peak is rounding noise.
_ROUNDING = 1e-12


class MeasureError(ValueError):
    """A waveform or window that cannot be measured as asked."""


@dataclass(frozen=True)
class SineFit:
    """v(t) = offset + amplitude cos(2 pi f t + phase_deg); amplitude is peak."""

    amplitude: float
    phase_deg: float
    offset: float


@dataclass(frozen=True)
class Balance:
    """Phase and amplitude balance of a differential pair lo_p, lo_n.

    phase_error_deg = phase(lo_p) - phase(lo_n) - 180, wrapped into (-180, 180];
    amplitude_error_pct = 100 (amplitude_p / amplitude_n - 1);
    the imbalances are their magnitudes.
    """

    phase_error_deg: float
    phase_imbalance_deg: float
    amplitude_error_pct: float
    amplitude_imbalance_pct: float
    amplitude_p: float
    amplitude_n: float


@dataclass(frozen=True)
class Rejection:
    """Rejection of the 2nd harmonic over the 1st, 3rd and 4th.

    db[k] = 20 log10(A2 / Ak) for k in 1, 3, 4; worst_db is the smallest of
    them and worst_order the order k it belongs to (the lowest order on a tie).
    """

    db: dict[int, float]
    worst_db: float
    worst_order: int


@dataclass(frozen=True)
class Resonance:
    """Where a parallel tank's small-signal impedance is real, its phase falling through zero,
    and the slope of that phase there in degrees per Hz (negative)."""

    frequency: float
    slope_deg_per_hz: float


@dataclass(frozen=True)
class DrivenTank:
    """A tank's resonance under drive: the phase of its impedance at the driven frequency, read
    from the output against the push-push drive, and the frequency that phase puts it at."""

    phase_deg: float
    frequency: float


def uniform(time, values, start: float, stop: float, points: int) -> tuple[np.ndarray, np.ndarray]:
    """Resample values(time) onto `points` uniform instants start + k (stop - start) / points.

    The grid covers [start, stop); the waveform between simulator steps is
    taken as linear. Returns (grid, resampled values).
    """
    time, (values,) = _series(time, values)
    start, stop = _window(time, start, stop)
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < 2:
        raise MeasureError(f"points must be a whole number of at least 2, not {points!r}")
    grid = start + (stop - start) * np.arange(int(points)) / int(points)
    return grid, np.interp(grid, time, values)


def last_periods(time, frequency: float, settle: float, minimum: int = MIN_PERIODS) -> tuple[float, float]:
    """Window of the most whole periods of `frequency` that end at the end of the run
    and start at or after `settle`. Returns (start, stop).

    Raises if fewer than `minimum` whole periods fit.
    """
    time = _time(time)
    frequency = _positive(frequency, "frequency")
    settle = _finite(settle, "settle")
    if isinstance(minimum, bool) or not isinstance(minimum, numbers.Integral) or minimum < 1:
        raise MeasureError(f"minimum must be a whole number of at least 1, not {minimum!r}")
    stop = float(time[-1])
    if not time[0] <= settle < stop:
        raise MeasureError(f"settle {settle:g} s lies outside the run [{time[0]:g}, {stop:g}] s")
    periods = math.floor((stop - settle) * frequency)
    while periods > 0 and stop - periods / frequency < settle:
        periods -= 1
    if periods < minimum:
        raise MeasureError(
            f"only {periods} whole period(s) of {frequency:g} Hz fit between settle {settle:g} s "
            f"and the end of the run {stop:g} s; at least {minimum} are needed"
        )
    return stop - periods / frequency, stop


def sine_fit(time, values, frequency: float, start: float, stop: float) -> SineFit:
    """Least-squares fit of offset + a cos(2 pi f t) + b sin(2 pi f t) over [start, stop).

    The window must hold a whole number of periods. amplitude = hypot(a, b),
    phase_deg = atan2(-b, a) in degrees, in (-180, 180]. Raises if the
    amplitude is at the rounding level of the waveform, where the phase is
    undefined.
    """
    time, (values,) = _series(time, values)
    frequency = _positive(frequency, "frequency")
    grid, resampled = _periodic_grid(time, values, frequency, start, stop, frequency)
    angle = 2 * np.pi * frequency * grid
    design = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle)])
    (offset, a, b), *_ = np.linalg.lstsq(design, resampled, rcond=None)
    amplitude, peak = math.hypot(a, b), float(np.max(np.abs(resampled)))
    if not amplitude > _ROUNDING * peak:
        raise MeasureError(
            f"no sine at {frequency:g} Hz: its amplitude {amplitude:.3g} is at the rounding level of "
            f"a waveform of peak {peak:.3g}, so its phase is undefined"
        )
    fit = SineFit(float(math.hypot(a, b)), _wrap180(math.degrees(math.atan2(-b, a))), float(offset))
    _all_finite(fit, "sine fit")
    return fit


def balance(time, lo_p, lo_n, frequency: float, start: float, stop: float) -> Balance:
    """Phase and amplitude balance of lo_p against lo_n at `frequency` over [start, stop)."""
    time, (lo_p, lo_n) = _series(time, lo_p, lo_n)
    p = sine_fit(time, lo_p, frequency, start, stop)
    n = sine_fit(time, lo_n, frequency, start, stop)
    if not (p.amplitude > 0 and n.amplitude > 0):
        raise MeasureError(
            f"balance needs both amplitudes above zero: lo_p {p.amplitude:g}, lo_n {n.amplitude:g}"
        )
    phase_error = _wrap180(p.phase_deg - n.phase_deg - 180.0)
    amplitude_error = 100.0 * (p.amplitude / n.amplitude - 1.0)
    result = Balance(
        phase_error_deg=phase_error,
        phase_imbalance_deg=abs(phase_error),
        amplitude_error_pct=amplitude_error,
        amplitude_imbalance_pct=abs(amplitude_error),
        amplitude_p=p.amplitude,
        amplitude_n=n.amplitude,
    )
    _all_finite(result, "balance")
    return result


def harmonics(time, values, fundamental: float, orders, start: float, stop: float) -> np.ndarray:
    """Peak amplitudes at the given multiples of `fundamental`, by DFT over [start, stop).

    A_k = |2/N sum_n v_n exp(-j 2 pi k f t_n)| on the uniform grid. Returns an
    array in the order of `orders`; each order is a whole number from 1 to
    SAMPLES_PER_PERIOD / 2 - 1.
    """
    time, (values,) = _series(time, values)
    fundamental = _positive(fundamental, "fundamental")
    orders = _orders(orders)
    grid, resampled = _periodic_grid(time, values, fundamental, start, stop, max(orders) * fundamental)
    phase = 2 * np.pi * fundamental * (grid - grid[0])
    amplitudes = np.array(
        [2.0 / len(grid) * abs(np.sum(resampled * np.exp(-1j * order * phase))) for order in orders]
    )
    if not np.all(np.isfinite(amplitudes)):
        raise MeasureError(f"harmonic amplitudes are not finite: {amplitudes}")
    return amplitudes


def rejection(amplitudes) -> Rejection:
    """Rejection of the 2nd harmonic over the 1st, 3rd and 4th, from the amplitudes
    of harmonics 1, 2, 3 and 4 (for the doubler: 2.4, 4.8, 7.2 and 9.6 GHz)."""
    try:
        amplitudes = np.asarray(amplitudes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"amplitudes must be four real numbers: {error}") from error
    if amplitudes.shape != (4,):
        raise MeasureError(f"rejection needs the amplitudes of harmonics 1 to 4, got shape {amplitudes.shape}")
    if not np.all(np.isfinite(amplitudes)) or not np.all(amplitudes > 0):
        raise MeasureError(f"rejection needs four finite amplitudes above zero, got {amplitudes.tolist()}")
    wanted = amplitudes[1]
    db = {order: float(20.0 * np.log10(wanted / amplitudes[order - 1])) for order in (1, 3, 4)}
    worst_order = min(db, key=lambda order: (db[order], order))
    return Rejection(db=db, worst_db=db[worst_order], worst_order=worst_order)


def supply_power(time, current, voltage, start: float, stop: float) -> float:
    """Mean power that a supply delivers over [start, stop), in watts, as a positive number.

    `current` is ngspice's current through the supply source, i(vdd), which is
    negative while the source delivers power; `voltage` is the supply voltage,
    a number or a waveform on the same time steps. P = mean of -i(t) v(t),
    integrated by the trapezoidal rule over the simulator steps. Raises if the
    result is not finite and above zero.
    """
    if np.ndim(voltage) == 0:
        time, (current,) = _series(time, current)
        voltage = np.full_like(time, _finite(voltage, "voltage"))
    else:
        time, (current, voltage) = _series(time, current, voltage)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    steps = np.concatenate([[start], time[inside], [stop]])
    power = -np.interp(steps, time, current) * np.interp(steps, time, voltage)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(steps))
    mean = float(energy / (stop - start))
    if not math.isfinite(mean):
        raise MeasureError(f"supply power is not finite ({mean})")
    if mean <= 0:
        raise MeasureError(
            f"supply power is {mean:g} W, not above zero: the source takes in power over the window "
            "(is the current the one through the supply source, negative when it delivers?)"
        )
    return mean


def resonance(frequency, impedance) -> Resonance:
    """A tank's resonance from a small-signal sweep of its impedance.

    The phase must fall through zero exactly once over the sweep; the
    crossing is interpolated linearly between the two points around it, and
    the slope is theirs.
    """
    frequency = _time_like(frequency, "frequency")
    if not np.iscomplexobj(impedance):
        raise MeasureError("impedance must be complex, as an AC sweep gives it")
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape:
        raise MeasureError(f"impedance has {impedance.size} points but frequency has {frequency.size}")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasureError("impedance has a zero or non-finite point")
    phase = np.degrees(np.angle(impedance))
    falling = [index for index in range(len(phase) - 1) if phase[index] > 0 >= phase[index + 1]]
    if len(falling) != 1:
        raise MeasureError(f"the impedance's phase falls through zero {len(falling)} times over "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz, not once")
    index = falling[0]
    slope = (phase[index + 1] - phase[index]) / (frequency[index + 1] - frequency[index])
    crossing = frequency[index] - phase[index] / slope
    return Resonance(float(crossing), float(slope))


def driven_tank(time, output, gate_p, gate_n, fundamental: float, start: float, stop: float,
                tank: Resonance) -> DrivenTank:
    """The resonance of a push-push doubler's output tank under drive, over [start, stop).

    The pair's current at twice the fundamental follows the square of its
    gate drive, of phase 2 phi for a drive of phase phi, and it flows out of
    the tank, so the tank's impedance there has the phase
    theta = phase(output at 2 f) - 2 phi - 180. The small-signal slope of the
    tank's phase at its resonance turns theta into the tank's frequency,
    2 f - theta / slope.
    """
    time, (output, gate_p, gate_n) = _series(time, output, gate_p, gate_n)
    fundamental = _positive(fundamental, "fundamental")
    slope = _finite(tank.slope_deg_per_hz, "tank phase slope")
    if slope >= 0:
        raise MeasureError(f"a parallel tank's phase falls with frequency, not a slope of {slope:g} deg/Hz")
    drive = sine_fit(time, (gate_p - gate_n) / 2, fundamental, start, stop)
    second = sine_fit(time, output, 2 * fundamental, start, stop)
    theta = _wrap180(second.phase_deg - 2 * drive.phase_deg - 180.0)
    if abs(theta) > DRIVEN_PHASE_LIMIT_DEG:
        raise MeasureError(f"the tank's phase under drive is {theta:+.1f} deg, too far from resonance "
                           f"to turn into a frequency through the small-signal slope")
    return DrivenTank(theta, 2 * fundamental - theta / slope)


# Checks


def _array(values, name: str) -> np.ndarray:
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} must be real, not complex")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not an array of numbers: {error}") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if len(array) < 2:
        raise MeasureError(f"{name} has {len(array)} sample(s); at least 2 are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if len(bad):
        raise MeasureError(f"{name} has a non-finite value at index {bad[0]} ({array[bad[0]]})")
    return array


def _time(time) -> np.ndarray:
    time = _array(time, "time")
    steps = np.diff(time)
    if not np.all(steps > 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"time does not increase at index {index + 1} ({time[index]!r} then {time[index + 1]!r})")
    return time


def _time_like(values, name: str) -> np.ndarray:
    """A strictly increasing real axis, such as an AC sweep's frequencies (taken as real)."""
    if np.iscomplexobj(values):
        values = np.real(values)
    array = _array(values, name)
    if not np.all(np.diff(array) > 0):
        raise MeasureError(f"{name} does not increase")
    return array


def _series(time, *waves) -> tuple[np.ndarray, list[np.ndarray]]:
    time = _time(time)
    arrays = []
    for number, wave in enumerate(waves, 1):
        array = _array(wave, f"waveform {number}")
        if len(array) != len(time):
            raise MeasureError(f"waveform {number} has {len(array)} samples but time has {len(time)}")
        arrays.append(array)
    return time, arrays


def _finite(value, name: str) -> float:
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value.item()
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, not {value}")
    return value


def _positive(value, name: str) -> float:
    value = _finite(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be above zero, not {value:g}")
    return value


def _window(time: np.ndarray, start, stop) -> tuple[float, float]:
    start, stop = _finite(start, "start"), _finite(stop, "stop")
    if not start < stop:
        raise MeasureError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window [{start:g}, {stop:g}] s lies outside the data [{time[0]:g}, {time[-1]:g}] s"
        )
    return start, stop


def _periodic_grid(time, values, frequency, start, stop, highest) -> tuple[np.ndarray, np.ndarray]:
    """Uniform grid over a window of whole periods, after checking the simulator steps."""
    start, stop = _window(time, start, stop)
    count = (stop - start) * frequency
    periods = round(count)
    if abs(count - periods) > _PERIOD_SLACK:
        raise MeasureError(f"window [{start:g}, {stop:g}] s holds {count:.9g} periods of {frequency:g} Hz, not a whole number")
    if periods < MIN_PERIODS:
        raise MeasureError(f"window holds {periods} period(s) of {frequency:g} Hz; at least {MIN_PERIODS} are needed")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left"))
    largest = float(np.max(np.diff(time[first:last + 1])))
    limit = 1.0 / (MIN_STEPS_PER_PERIOD * highest)
    if largest > limit * (1 + 1e-9):
        raise MeasureError(
            f"simulator step of {largest:.3g} s in the window is too coarse for {highest:g} Hz; "
            f"at most {limit:.3g} s ({MIN_STEPS_PER_PERIOD} steps per period) is needed"
        )
    return uniform(time, values, start, stop, periods * SAMPLES_PER_PERIOD)


def _orders(orders) -> list[int]:
    try:
        orders = list(orders)
    except TypeError as error:
        raise MeasureError(f"orders must be a sequence of whole numbers, not {orders!r}") from error
    if not orders:
        raise MeasureError("orders is empty")
    highest = SAMPLES_PER_PERIOD // 2 - 1
    for order in orders:
        if isinstance(order, bool) or not isinstance(order, numbers.Integral) or not 1 <= order <= highest:
            raise MeasureError(f"harmonic order {order!r} is not a whole number from 1 to {highest}")
    return [int(order) for order in orders]


def _wrap180(degrees: float) -> float:
    """Angle in (-180, 180]."""
    wrapped = 180.0 - (180.0 - degrees) % 360.0
    if wrapped <= -180.0:
        wrapped += 360.0
    return float(wrapped)


def _all_finite(result, what: str):
    values = vars(result).values()
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{what} is not finite: {result}")
