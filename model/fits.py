import math
from dataclasses import dataclass

import numpy as np


class BadFit(Exception):
    pass


@dataclass(frozen=True)
class DelayLaw:
    """Comparator delay against overdrive, t = fixed + charge / (u - threshold).

    u is the input past the comparator's ideal trip point (VAC past its output, in the direction of the edge),
    threshold the input at which it trips with no delay, charge the input-referred volt-seconds that its
    decision node integrates and fixed the driver's own delay.
    """
    fixed: float
    charge: float
    threshold: float

    def ramp_delay(self, slope):
        """Delay from the input's zero crossing on a ramp of slope V/s: the integral of the excess reaches the
        charge sqrt(2 charge / slope) after the threshold, which the ramp passes at threshold / slope."""
        if slope <= 0:
            raise BadFit("a ramp needs a positive slope")
        return self.threshold / slope + math.sqrt(2 * self.charge / slope) + self.fixed

    def delay(self, overdrive):
        excess = overdrive - self.threshold
        if excess <= 0:
            return math.inf
        return self.fixed + self.charge / excess


def finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise BadFit(f"{name} must be finite numbers")
    return array


def first_crossing(time, values, level, rising, start, stop):
    """Interpolated time of the first pass of values through level, upwards when rising, inside [start, stop);
    None when there is none."""
    time = finite("time", time)
    values = finite("values", values)
    if time.shape != values.shape or time.size < 2:
        raise BadFit("time and values need equal lengths of two points or more")
    if np.any(np.diff(time) < 0):
        raise BadFit("time goes backwards")
    above = values > level
    passed = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    for index in np.flatnonzero(passed):
        instant = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
        if start <= instant < stop:
            return float(instant)
    return None


def delay_law(overdrives, delays):
    """Least-squares DelayLaw through (overdrive, delay) points, with the threshold searched below the smallest
    overdrive that tripped."""
    u = finite("overdrives", overdrives)
    t = finite("delays", delays)
    if u.shape != t.shape or u.size < 3:
        raise BadFit("a delay law needs three points or more")
    if np.any(t <= 0):
        raise BadFit("a comparator delay must be positive")
    if np.ptp(u) <= 0:
        raise BadFit("the overdrives must differ")
    best = None
    for gap in np.geomspace(1e-4, 2.0, 400):
        threshold = u.min() - gap
        basis = np.column_stack([np.ones_like(u), 1.0 / (u - threshold)])
        (fixed, charge), *_ = np.linalg.lstsq(basis, t, rcond=None)
        if charge < 0:
            fixed, charge = float(t.mean()), 0.0
        error = float(np.sum((fixed + charge / (u - threshold) - t) ** 2))
        if best is None or error < best[0]:
            best = (error, DelayLaw(float(fixed), float(charge), float(threshold)))
    law = best[1]
    worst = max(abs(law.delay(x) - y) / y for x, y in zip(u, t))
    if worst > 0.25:
        raise BadFit(f"the delay law misses a point by {100 * worst:.0f} %")
    return law


def ramp_law(slopes, delays, tolerance=3e-9):
    """DelayLaw from delays measured from the zero crossing of input ramps, by least squares in threshold,
    sqrt(2 charge) and the fixed delay. A delay may be negative where the threshold lies before zero."""
    a = finite("slopes", slopes)
    t = finite("delays", delays)
    if a.shape != t.shape or a.size < 3:
        raise BadFit("a ramp law needs three slopes or more")
    if np.any(a <= 0):
        raise BadFit("every slope must be positive")
    if np.ptp(a) <= 0:
        raise BadFit("the slopes must differ")
    basis = np.column_stack([1.0 / a, 1.0 / np.sqrt(a), np.ones_like(a)])
    (threshold, root, fixed), *_ = np.linalg.lstsq(basis, t, rcond=None)
    if root < 0:
        (threshold, fixed), *_ = np.linalg.lstsq(basis[:, [0, 2]], t, rcond=None)
        root = 0.0
    law = DelayLaw(float(fixed), float(root) ** 2 / 2, float(threshold))
    worst = ramp_miss(law, a, t)
    if worst > tolerance:
        raise BadFit(f"the ramp law misses a point by {worst * 1e9:.2f} ns")
    return law


def ramp_miss(law, slopes, delays):
    """Largest distance of measured ramp delays from a law, in seconds."""
    return max(abs(law.ramp_delay(x) - y) for x, y in zip(slopes, delays))


def referred_noise(frequency, output_density, input_density):
    """Input-referred rms noise: the output noise integrated over the band, over the gain at its lowest
    frequency, so that the output's own roll-off sets the bandwidth."""
    frequency = finite("frequency", frequency)
    output_density = finite("output density", output_density)
    input_density = finite("input density", input_density)
    if not frequency.shape == output_density.shape == input_density.shape:
        raise BadFit("the noise spectra need equal lengths")
    if input_density[0] <= 0:
        raise BadFit("the input noise density at the lowest frequency is not positive")
    gain = output_density[0] / input_density[0]
    if not gain > 0:
        raise BadFit("the noise gain is not positive")
    return noise_rms(frequency, output_density) / gain


def on_resistance(drive, drop, current, floor=1e-6):
    """Resistance at each point of a gate-drive sweep; infinite where the forward current is under floor."""
    drive = finite("drive", drive)
    drop = finite("drop", drop)
    current = finite("current", current)
    if not drive.shape == drop.shape == current.shape:
        raise BadFit("drive, drop and current need equal lengths")
    with np.errstate(divide="ignore"):
        return np.where(current > floor, drop / np.where(current > floor, current, 1.0), np.inf)


def resistance_at(drive, resistance, level):
    """On-resistance at a gate drive, interpolated in conductance along a rising sweep."""
    drive = finite("drive", drive)
    resistance = np.asarray(resistance, dtype=float)
    if drive.shape != resistance.shape:
        raise BadFit("drive and resistance need equal lengths")
    if not drive.min() <= level <= drive.max():
        raise BadFit(f"a drive of {level:g} V is outside the sweep ({drive.min():g} to {drive.max():g} V)")
    conductance = np.where(np.isfinite(resistance), 1.0 / resistance, 0.0)
    order = np.argsort(drive)
    value = float(np.interp(level, drive[order], conductance[order]))
    if value <= 0:
        raise BadFit(f"the switch does not conduct at a drive of {level:g} V")
    return 1.0 / value


def gate_charge(drive, time, current, low, high):
    """Charge into a gate while its drive moves from low to high."""
    drive = finite("drive", drive)
    time = finite("time", time)
    current = finite("current", current)
    if not drive.shape == time.shape == current.shape:
        raise BadFit("drive, time and current need equal lengths")
    inside = (drive >= low) & (drive <= high)
    if inside.sum() < 2:
        raise BadFit(f"the sweep does not cover {low:g} to {high:g} V")
    t, i = time[inside], current[inside]
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))


def noise_rms(frequency, density):
    """rms of a noise density in V/sqrt(Hz), integrated over the frequencies given."""
    frequency = finite("frequency", frequency)
    density = finite("density", density)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BadFit("the noise needs rising frequencies and one density each")
    if np.any(density < 0):
        raise BadFit("a noise density is negative")
    power = density ** 2
    return math.sqrt(float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def slowest(laws, overdrive):
    """Name and delay of the slowest of several named laws at one overdrive."""
    if not laws:
        raise BadFit("no laws to compare")
    name = max(laws, key=lambda key: laws[key].delay(overdrive))
    return name, laws[name].delay(overdrive)
