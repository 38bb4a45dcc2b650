"""Figures picked from Slivet's simulation records.

Every function takes plain arrays and raises MeasurementError when the record
cannot give the figure, so that a broken run never reads as a pass.
"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """The record is missing, garbled, or never shows what is measured."""


def read_columns(path, count):
    """Read an ngspice wrdata file as `count` (x, y) pairs sharing one x column.

    wrdata writes the sweep variable before every vector, so a file of n vectors
    has 2n columns; the x columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] == 0 or data.shape[1] != 2 * count:
        raise MeasurementError(f"{path}: expected {2 * count} columns of numbers, found {data.shape[1] if data.size else 0}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    x = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.allclose(data[:, column], x):
            raise MeasurementError(f"{path}: the sweep columns disagree")
    return x, [data[:, column + 1] for column in range(0, 2 * count, 2)]


def read_flag(path, name):
    """A 0/1 flag that a deck printed as `name = value`; missing or garbled fails."""
    try:
        value = read_number(path, name)
    except MeasurementError as error:
        if not Path(path).is_file():
            raise
        raise MeasurementError(f"{path}: no 0 or 1 value for {name}") from error
    if value not in (0.0, 1.0):
        raise MeasurementError(f"{path}: no 0 or 1 value for {name}")
    return bool(value)


def _checked(x, y, least=2):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < least:
        raise MeasurementError(f"need two equal series of at least {least} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a value is not finite")
    return x, y


def endpoint_slope(temp, volts):
    """Slope of the straight line through the first and last points, in V/C."""
    temp, volts = _checked(temp, volts)
    if temp[-1] == temp[0]:
        raise MeasurementError("the sweep has no temperature span")
    return (volts[-1] - volts[0]) / (temp[-1] - temp[0])


def nonlinearity(temp, volts):
    """Largest departure from the end-point line, in C. Returns (nonlinearity_c, slope_v_per_c)."""
    temp, volts = _checked(temp, volts, 3)
    if np.any(np.diff(temp) <= 0):
        raise MeasurementError("temperatures must rise through the sweep")
    slope = endpoint_slope(temp, volts)
    if slope == 0:
        raise MeasurementError("the output does not move with temperature")
    line = volts[0] + slope * (temp - temp[0])
    return float(np.max(np.abs(volts - line)) / abs(slope)), float(slope)


def supply_shift(temp, low, high):
    """Largest output difference between two supplies, in C of the local slope at each temperature.

    The local slope is taken from the mean of the two curves by central differences, one-sided at
    the ends. It must keep one sign over the sweep.
    """
    temp, low = _checked(temp, low, 3)
    _, high = _checked(temp, high, 3)
    if np.any(np.diff(temp) <= 0):
        raise MeasurementError("temperatures must rise through the sweep")
    slope = np.gradient((low + high) / 2, temp)
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise MeasurementError("the output does not move one way with temperature")
    return float(np.max(np.abs(high - low) / np.abs(slope)))


def crossing(x, y, level, rising):
    """First x where y passes level in the given direction, linearly interpolated."""
    x, y = _checked(x, y)
    above = y > level
    for index in range(1, len(y)):
        if above[index] != above[index - 1] and above[index] == rising:
            x0, x1, y0, y1 = x[index - 1], x[index], y[index - 1], y[index]
            return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return None


def rising_trip(temp, ot, high):
    """Trip temperature from a heating sweep alone: OT low at its start, rising once."""
    temp, ot = _checked(temp, ot)
    if np.any(np.diff(temp) <= 0):
        raise MeasurementError("the heating sweep does not rise in temperature")
    level = high / 2
    if ot[0] > level:
        raise MeasurementError("OT is already high at the start of the heating sweep")
    trip = crossing(temp, ot, level, rising=True)
    if trip is None:
        raise MeasurementError("OT never rose in the heating sweep")
    return trip


def trip_points(rising_temp, rising_ot, falling_temp, falling_ot, high):
    """Trip and release temperatures from a heating and a cooling sweep of the die.

    OT must be low at the start of the heating sweep and rise once; it must be
    high at the start of the cooling sweep and fall once. high is OT's logic-high
    level; the threshold is half of it.
    """
    rising_temp, rising_ot = _checked(rising_temp, rising_ot)
    falling_temp, falling_ot = _checked(falling_temp, falling_ot)
    if np.any(np.diff(rising_temp) <= 0):
        raise MeasurementError("the heating sweep does not rise in temperature")
    if np.any(np.diff(falling_temp) >= 0):
        raise MeasurementError("the cooling sweep does not fall in temperature")
    level = high / 2
    if rising_ot[0] > level:
        raise MeasurementError("OT is already high at the start of the heating sweep")
    if falling_ot[0] < level:
        raise MeasurementError("OT is low at the start of the cooling sweep")
    trip = crossing(rising_temp, rising_ot, level, rising=True)
    release = crossing(falling_temp, falling_ot, level, rising=False)
    if trip is None:
        raise MeasurementError("OT never rose in the heating sweep")
    if release is None:
        raise MeasurementError("OT never fell in the cooling sweep")
    return trip, release


def read_number(path, name):
    """A finite number that a deck printed as `name = value`; missing or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    for line in path.read_text().splitlines():
        parts = [part.strip() for part in line.split("=")]
        if len(parts) == 2 and parts[0] == name:
            try:
                value = float(parts[1])
            except ValueError:
                break
            if math.isfinite(value):
                return value
            break
    raise MeasurementError(f"{path}: no number for {name}")


def decision_edge(temp, ot, high, resolution):
    """Edge temperature and half-width of a bracket of comparator decisions.

    Each point is OT at the end of a power-up at one die temperature: low below the
    edge and high above it. A point recorded as negative did not power up. The edge
    is the middle of the narrowest bracket, which must be no wider than twice the
    resolution.
    """
    temp, ot = _checked(temp, ot)
    if np.any(ot < -0.5):
        raise MeasurementError(f"a power-up at {temp[np.argmax(ot < -0.5)]:.3f} C did not settle")
    if np.any((ot > 0.1 * high) & (ot < 0.9 * high)):
        raise MeasurementError("OT is between the logic levels at the end of a power-up")
    tripped = ot > high / 2
    if tripped.all() or not tripped.any():
        raise MeasurementError("the decisions do not bracket the edge")
    below, above = float(np.max(temp[~tripped])), float(np.min(temp[tripped]))
    if below >= above:
        raise MeasurementError(f"OT is high at {above:.3f} C and low at {below:.3f} C")
    half = (above - below) / 2
    if half > resolution * (1 + 1e-6):
        raise MeasurementError(f"the search stopped at a bracket of {2 * half:.3f} C")
    return (below + above) / 2, half


def worst(values, target=0.0):
    """The value farthest from target, keeping its sign."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasurementError("no finite values to choose from")
    return max(values, key=lambda value: abs(value - target))


def expected_code(temp):
    """The highest trip code whose trip temperature, 85 + 4 code C, the die has reached."""
    return int(min(15, max(0, math.floor((temp - 85) / 4))))


def first_trip_code(time, ot, steps, high):
    """The first code, in stepping order, during whose interval OT is high.

    steps is a list of (start time, code) in stepping order. OT is judged at the
    end of each interval, which must leave the comparator time to settle.
    """
    time, ot = _checked(time, ot)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")
    if not steps:
        raise MeasurementError("no code steps were given")
    starts = [start for start, _ in steps]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasurementError("code steps must follow one another in time")
    ends = starts[1:] + [time[-1]]
    if ends[-1] <= starts[-1] or starts[0] < time[0]:
        raise MeasurementError("the record does not cover every code step")
    for (start, code), end in zip(steps, ends):
        if np.interp(end, time, ot) > high / 2:
            return code
    return None


def count_crossings(x, current):
    """Number of equilibrium points of a loop opened at one node and swept.

    current is what the forcing source supplies; each change of sign is one point,
    and an exact zero counts once, between two equal signs as a touching point and at
    either end of the sweep as a point there (a zero-current state at the sweep's start).
    """
    x, current = _checked(x, current, 3)
    count, last, touched = 0, 0, False
    for value in np.sign(current):
        if value == 0:
            touched = True
            continue
        if touched or (last and value != last):
            count += 1
        last, touched = value, False
    return count + touched


def phase_margin(freq, loop):
    """Phase margin in degrees of a complex loop gain at its first unity crossing.

    The loop gain is positive and real at low frequency. Returns (margin, unity_frequency).
    """
    freq = np.asarray(freq, float)
    loop = np.asarray(loop, complex)
    if freq.shape != loop.shape or len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("need a rising frequency axis and one loop value at each point")
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("a loop value is not finite")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below one at the lowest frequency")
    if abs(np.angle(loop[0], deg=True)) > 45:
        raise MeasurementError("the loop gain is not positive at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls below one")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    weight = (math.log(magnitude[index - 1])) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    unity = math.exp(math.log(freq[index - 1]) + weight * (math.log(freq[index]) - math.log(freq[index - 1])))
    angle = phase[index - 1] + weight * (phase[index] - phase[index - 1])
    return float(180 + math.degrees(angle)), float(unity)


def double_injection(volt_x, volt_y, current):
    """Loop gain from a voltage and a current injection at one break point.

    volt_x and volt_y are the node voltages on the forward and the return side of a unit ac
    source placed between them (x = y + 1), current is the current through that source from
    x to y when the source is shorted and a unit ac current is driven into x. With
    Tv = -vy/vx and Ti = i/(1 - i) the return ratio is (Tv Ti - 1)/(Tv + Ti + 2), which holds
    with any loading on either side (Middlebrook, "Measurement of loop gain in feedback
    systems"; Tian et al., "Striving for small-signal stability").
    """
    volt_x = np.asarray(volt_x, complex)
    volt_y = np.asarray(volt_y, complex)
    current = np.asarray(current, complex)
    if not (volt_x.shape == volt_y.shape == current.shape) or volt_x.ndim != 1 or len(volt_x) == 0:
        raise MeasurementError("need three equal series of injection results")
    if not (np.all(np.isfinite(volt_x)) and np.all(np.isfinite(volt_y)) and np.all(np.isfinite(current))):
        raise MeasurementError("an injection result is not finite")
    if not np.allclose(volt_x - volt_y, 1.0, atol=1e-6):
        raise MeasurementError("the voltage injection does not put 1 V across the break")
    if np.any(volt_x == 0) or np.any(current == 1):
        raise MeasurementError("the break point is shorted on one side")
    voltage_ratio = -volt_y / volt_x
    current_ratio = current / (1 - current)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("the injection results give no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def integrated_rms(freq, density):
    """Root of the integral of a noise density squared (V/sqrt(Hz)) over the frequency axis."""
    freq, density = _checked(freq, density)
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("the frequency axis does not rise")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    power = density ** 2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))


def local_slope(temp, volts, at, span=None):
    """Slope in V/C between the two sweep points that bracket the temperature at.

    With span, the two points may lie no further apart than span degrees.
    """
    temp, volts = _checked(temp, volts)
    order = np.argsort(temp)
    temp, volts = temp[order], volts[order]
    if np.any(np.diff(temp) == 0):
        raise MeasurementError("the sweep repeats a temperature")
    index = np.searchsorted(temp, at)
    if index == 0 and temp[0] == at:
        index = 1
    if index == 0 or index == len(temp):
        raise MeasurementError(f"no sweep points on both sides of {at} C")
    if span is not None and temp[index] - temp[index - 1] > span:
        raise MeasurementError(f"the sweep points around {at} C lie more than {span} C apart")
    return float((volts[index] - volts[index - 1]) / (temp[index] - temp[index - 1]))
