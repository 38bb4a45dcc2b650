import math

import numpy as np
import pytest

from slivet import measure
from slivet.measure import MeasurementError


def quadratic(curvature, slope=-1.7e-3, span=(-40.0, 150.0), points=191):
    temp = np.linspace(*span, points)
    middle = (span[0] + span[1]) / 2
    return temp, 0.8 + slope * temp + curvature * (temp - middle) ** 2


# nonlinearity
def test_nonlinearity_of_known_curvature():
    temp, volts = quadratic(2e-7)
    found, slope = measure.nonlinearity(temp, volts)
    assert found == pytest.approx(2e-7 * 95**2 / 1.7e-3, rel=1e-3)
    assert slope == pytest.approx(-1.7e-3, rel=1e-6)


def test_nonlinearity_tells_twice_the_curvature():
    small = measure.nonlinearity(*quadratic(1e-7))[0]
    large = measure.nonlinearity(*quadratic(2e-7))[0]
    assert large / small == pytest.approx(2, rel=1e-3)


def test_nonlinearity_sign_of_curvature_does_not_matter():
    up = measure.nonlinearity(*quadratic(1.5e-7))[0]
    down = measure.nonlinearity(*quadratic(-1.5e-7))[0]
    assert up == pytest.approx(down, rel=1e-9)


def test_straight_line_has_no_nonlinearity():
    assert measure.nonlinearity(*quadratic(0.0))[0] == pytest.approx(0, abs=1e-9)


def test_nonlinearity_refuses_a_falling_sweep():
    temp, volts = quadratic(1e-7)
    with pytest.raises(MeasurementError):
        measure.nonlinearity(temp[::-1], volts[::-1])


def test_supply_shift_in_degrees():
    temp, low = quadratic(0.0)
    high = low + 0.85e-3
    assert measure.supply_shift(temp, low, high) == pytest.approx(0.5, rel=1e-6)


def bent(slope_cold=0.9e-3, slope_hot=1.3e-3):
    """vtemp-like curve on the core bench's grid, and its exact local slope."""
    temp = np.arange(-40.0, 151.0, 10.0)
    curvature = (slope_hot - slope_cold) / (2 * 190)
    return temp, 0.12 + slope_cold * (temp + 40) + curvature * (temp + 40) ** 2, slope_cold + 2 * curvature * (temp + 40)


def test_supply_shift_uses_the_local_slope():
    temp, low, slope = bent()
    assert measure.supply_shift(temp, low, low + 0.2 * slope) == pytest.approx(0.2, rel=0.02)


def test_supply_shift_tells_twice_the_shift():
    temp, low, _ = bent()
    single = measure.supply_shift(temp, low, low + 0.1e-3)
    double = measure.supply_shift(temp, low, low + 0.2e-3)
    assert double / single == pytest.approx(2, rel=1e-9)


def test_supply_shift_sign_does_not_matter():
    temp, low, _ = bent()
    reference = measure.supply_shift(temp, low, low + 0.1e-3)
    assert measure.supply_shift(temp, low, low - 0.1e-3) == pytest.approx(reference, rel=1e-9)
    assert measure.supply_shift(temp, low + 0.1e-3, low) == pytest.approx(reference, rel=1e-9)


def test_supply_shift_of_a_falling_output():
    temp, low, _ = bent()
    assert measure.supply_shift(temp, -low, -low - 0.1e-3) == pytest.approx(measure.supply_shift(temp, low, low + 0.1e-3), rel=1e-9)


@pytest.mark.parametrize("cold, hot", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)])
def test_supply_shift_picks_the_worst_temperature(cold, hot):
    temp, low, slope = bent()
    shift = cold + (hot - cold) * (temp + 40) / 190
    mean_slope = slope + (hot - cold) / 190 / 2
    expected = np.max(shift / mean_slope)
    assert measure.supply_shift(temp, low, low + shift) == pytest.approx(expected, rel=0.02)
    assert expected == pytest.approx(0.3e-3 / 0.9e-3 if cold > hot else 0.3e-3 / 1.3e-3, rel=0.03)


def test_supply_shift_refuses_a_folded_output():
    temp = np.arange(-40.0, 151.0, 10.0)
    low = 0.2 - 1e-5 * (temp - 50) ** 2
    with pytest.raises(MeasurementError):
        measure.supply_shift(temp, low, low + 1e-4)


def test_supply_shift_refuses_a_falling_sweep():
    temp, low, _ = bent()
    with pytest.raises(MeasurementError):
        measure.supply_shift(temp[::-1], low[::-1], low[::-1] + 1e-4)


def test_supply_shift_refuses_unequal_series():
    temp, low, _ = bent()
    with pytest.raises(MeasurementError):
        measure.supply_shift(temp, low, low[:-1])


# end-point slope and series checks
def test_endpoint_slope_known_and_doubled():
    temp = np.array([-40.0, 27.0, 150.0])
    assert measure.endpoint_slope(temp, 0.1 + 1.1e-3 * (temp + 40)) == pytest.approx(1.1e-3)
    assert measure.endpoint_slope(temp, 0.1 + 2.2e-3 * (temp + 40)) == pytest.approx(2.2e-3)
    assert measure.endpoint_slope(temp, 0.1 - 1.1e-3 * (temp + 40)) == pytest.approx(-1.1e-3)


def test_endpoint_slope_refuses_no_span():
    with pytest.raises(MeasurementError):
        measure.endpoint_slope([27.0, 27.0], [0.1, 0.2])


@pytest.mark.parametrize("x, y", [([1.0, 2.0], [1.0]), ([1.0], [1.0]), ([1.0, math.nan], [1.0, 2.0]), ([1.0, 2.0], [1.0, math.inf])])
def test_checked_refuses_bad_series(x, y):
    with pytest.raises(MeasurementError):
        measure._checked(x, y)


def test_nonlinearity_of_a_falling_output():
    temp, volts = quadratic(2e-7)
    found, slope = measure.nonlinearity(temp, 1.6 - volts)
    assert found == pytest.approx(2e-7 * 95**2 / 1.7e-3, rel=1e-3)
    assert slope == pytest.approx(1.7e-3, rel=1e-6)


# trip and release
def comparator_sweeps(trip, release, step=0.1):
    heating = np.arange(60.0, 160.0, step)
    cooling = heating[::-1]
    return heating, np.where(heating >= trip, 1.8, 0.0), cooling, np.where(cooling > release, 1.8, 0.0)


def test_trip_points_of_known_comparator():
    trip, release = measure.trip_points(*comparator_sweeps(101.33, 91.07), high=1.8)
    assert trip == pytest.approx(101.33, abs=0.1)
    assert release == pytest.approx(91.07, abs=0.1)


def test_hysteresis_has_its_sign():
    trip, release = measure.trip_points(*comparator_sweeps(120.0, 110.0), high=1.8)
    assert trip - release == pytest.approx(10.0, abs=0.2)


def test_swapped_sweeps_are_refused():
    heating, hot, cooling, cool = comparator_sweeps(101.0, 91.0)
    with pytest.raises(MeasurementError):
        measure.trip_points(cooling, cool, heating, hot, high=1.8)


def test_inverted_output_is_refused():
    heating, hot, cooling, cool = comparator_sweeps(101.0, 91.0)
    with pytest.raises(MeasurementError):
        measure.trip_points(heating, 1.8 - hot, cooling, 1.8 - cool, high=1.8)


def test_output_that_never_trips_is_refused():
    heating = np.arange(60.0, 160.0, 0.5)
    with pytest.raises(MeasurementError):
        measure.trip_points(heating, np.zeros_like(heating), heating[::-1], np.full_like(heating, 1.8), high=1.8)


# worst of several
@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_keeps_sign_in_any_order(values):
    assert measure.worst(values) == -3.0


@pytest.mark.parametrize("values", [[9.0, 12.5], [12.5, 9.0]])
def test_worst_about_a_target(values):
    assert measure.worst(values, target=10.0) == 12.5


def test_worst_of_nothing_is_refused():
    with pytest.raises(MeasurementError):
        measure.worst([])


# code stepping
def stepping_record(trip_code, step=20e-6, start=200e-6):
    steps = [(start + index * step, code) for index, code in enumerate(range(15, -1, -1))]
    time = np.arange(0, start + 16 * step, 0.5e-6)
    ot = np.zeros_like(time)
    if trip_code is not None:
        begin = dict((code, moment) for moment, code in steps)[trip_code]
        ot[time > begin + 3e-6] = 1.8
    return time, ot, steps


@pytest.mark.parametrize("code", [12, 2, 0, 15])
def test_first_trip_code(code):
    assert measure.first_trip_code(*stepping_record(code), high=1.8) == code


def test_no_trip_gives_none():
    assert measure.first_trip_code(*stepping_record(None), high=1.8) is None


def test_ot_high_from_power_up_reads_as_the_first_code():
    time, ot, steps = stepping_record(None)
    assert measure.first_trip_code(time, np.full_like(ot, 1.8), steps, high=1.8) == 15


def test_expected_code():
    assert [measure.expected_code(t) for t in (95, 135, 115, 84, 150)] == [2, 12, 7, 0, 15]


# equilibrium points
def test_single_crossing():
    sweep = np.linspace(0, 1.8, 181)
    assert measure.count_crossings(sweep, 1e-6 * (0.8 - sweep)) == 1


def test_three_crossings():
    sweep = np.linspace(0, 1.8, 181)
    assert measure.count_crossings(sweep, (sweep - 0.31) * (sweep - 0.92) * (sweep - 1.5)) == 3


def test_crossings_do_not_depend_on_the_sign_convention():
    sweep = np.linspace(0, 1.8, 91)
    current = (sweep - 0.25) * (sweep - 0.73)
    assert measure.count_crossings(sweep, current) == measure.count_crossings(sweep, -current) == 2


def test_zero_current_state_at_the_sweep_start():
    sweep = np.linspace(0, 1.8, 91)
    current = 1e-6 * sweep * (sweep - 0.24) * (sweep - 0.73)
    assert measure.count_crossings(sweep, current) == 3


def test_touching_zero_counts_once():
    sweep = np.linspace(0, 1.8, 91)
    current = 1e-6 * (sweep - 0.6) ** 2
    current[30] = 0.0
    assert measure.count_crossings(sweep, current) == 1


def test_no_crossing():
    sweep = np.linspace(0, 1.8, 91)
    assert measure.count_crossings(sweep, np.full_like(sweep, -1e-6)) == 0


def test_crossings_refuse_a_short_sweep():
    with pytest.raises(MeasurementError):
        measure.count_crossings([0.0, 1.0], [-1.0, 1.0])


# phase margin
def two_pole_loop(gain, first, second):
    freq = np.logspace(0, 9, 2000)
    s = 2j * np.pi * freq
    return freq, gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    freq, loop = two_pole_loop(1e4, 10.0, 1e5)
    margin, unity = measure.phase_margin(freq, loop)
    exact = 180 - math.degrees(math.atan(unity / 10.0) + math.atan(unity / 1e5))
    assert margin == pytest.approx(exact, abs=0.3)
    assert 40 < margin < 60


def test_phase_margin_tells_a_closer_second_pole():
    wide = measure.phase_margin(*two_pole_loop(1e4, 10.0, 4e5))[0]
    close = measure.phase_margin(*two_pole_loop(1e4, 10.0, 2.5e4))[0]
    assert wide > 70 and close < 30


def test_phase_margin_refuses_a_loop_below_one():
    freq, loop = two_pole_loop(0.5, 10.0, 1e5)
    with pytest.raises(MeasurementError):
        measure.phase_margin(freq, loop)


# records
def test_missing_record(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        measure.read_columns(tmp_path / "absent.dat", 1)


def test_garbled_record(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" -4.0e+01  8.1e-01\n -3.9e+01  ngspice stopped\n")
    with pytest.raises(MeasurementError):
        measure.read_columns(path, 1)


def test_short_record(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" 1 2 1\n 2 3 2\n")
    with pytest.raises(MeasurementError):
        measure.read_columns(path, 2)


def test_record_read(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" 1 5 1 7\n 2 6 2 8\n")
    x, (first, second) = measure.read_columns(path, 2)
    assert list(x) == [1, 2] and list(first) == [5, 6] and list(second) == [7, 8]


def test_read_flag_values(tmp_path):
    on = tmp_path / "on.txt"
    on.write_text("run_mismatch = 1.000000e+00\n")
    off = tmp_path / "off.txt"
    off.write_text("run_mismatch = 0.000000e+00\n")
    assert measure.read_flag(on, "run_mismatch") is True
    assert measure.read_flag(off, "run_mismatch") is False


def test_read_flag_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_flag(tmp_path / "absent.txt", "run_mismatch")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("run_mismatch = maybe\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_flag(garbled, "run_mismatch")
    other = tmp_path / "other.txt"
    other.write_text("run_mismatch = 0.5\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_flag(other, "run_mismatch")


def test_rising_trip_known_and_swapped():
    temp = np.array([80.0, 84.0, 86.0, 90.0])
    assert measure.rising_trip(temp, np.array([0.0, 0.0, 1.8, 1.8]), 1.8) == pytest.approx(85.0)
    with pytest.raises(measure.MeasurementError):
        measure.rising_trip(temp, np.array([1.8, 1.8, 0.0, 0.0]), 1.8)
    with pytest.raises(measure.MeasurementError):
        measure.rising_trip(temp, np.zeros(4), 1.8)
