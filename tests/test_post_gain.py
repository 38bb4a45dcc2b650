import math

import numpy as np
import pytest

from slivet import measure, post
from slivet.measure import MeasurementError
from records import every_figure as figures, write_record


# double injection
def injections(gain, inner, outer):
    """Records of a loop whose return side is a source -gain vx behind outer, into inner to ground."""
    volt_x = 1 / (1 + gain + outer / inner)
    node = 1 / (1 / inner + (1 + gain) / outer)
    return volt_x, volt_x - 1, (1 + gain) * node / outer


FREQ = np.logspace(0, 8, 161)


def two_pole(gain=1e4, first=50.0, second=2e6):
    return gain / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))


def test_double_injection_known_loop():
    gain = two_pole()
    inner, outer = 1e6 / (1 + 1j * FREQ / 1e5), 2e4 + 0j * FREQ
    loop = measure.double_injection(*injections(gain, inner, outer))
    assert np.allclose(loop, gain * inner / (inner + outer), rtol=1e-9)


def test_double_injection_tells_twice_the_gain():
    inner, outer = 5e5 + 0j * FREQ, 1e5 + 0j * FREQ
    single = measure.double_injection(*injections(two_pole(1e3), inner, outer))
    double = measure.double_injection(*injections(two_pole(2e3), inner, outer))
    assert np.allclose(double / single, 2, rtol=1e-9)


@pytest.mark.parametrize("inner, outer", [(1e15, 3e5), (4e5, 1e-9)])
def test_double_injection_matches_the_ideal_break(inner, outer):
    gain = two_pole()
    loop = measure.double_injection(*injections(gain, inner + 0j * FREQ, outer + 0j * FREQ))
    assert np.allclose(loop, gain * inner / (inner + outer), rtol=1e-6)


def test_double_injection_refuses_swapped_sides():
    volt_x, volt_y, current = injections(two_pole(), 1e6 + 0j * FREQ, 1e4 + 0j * FREQ)
    with pytest.raises(MeasurementError):
        measure.double_injection(volt_y, volt_x, current)


def test_double_injection_reads_a_swapped_current_as_another_loop():
    volt_x, volt_y, current = injections(two_pole(), 1e6 + 0j * FREQ, 1e5 + 0j * FREQ)
    right = measure.double_injection(volt_x, volt_y, current)
    wrong = measure.double_injection(volt_x, volt_y, -current)
    assert not np.allclose(right, wrong, rtol=1e-3)


def test_double_injection_refuses_unequal_series():
    volt_x, volt_y, current = injections(two_pole(), 1e6 + 0j * FREQ, 1e4 + 0j * FREQ)
    with pytest.raises(MeasurementError):
        measure.double_injection(volt_x, volt_y, current[:-1])


# noise integral and local slope
def test_integrated_rms_of_flat_density():
    freq = np.linspace(1.0, 1e6, 1001)
    assert measure.integrated_rms(freq, np.full(freq.shape, 100e-9)) == pytest.approx(100e-9 * math.sqrt(1e6 - 1), rel=2e-5)


def test_integrated_rms_tells_twice_the_density():
    freq = np.logspace(0, 6, 121)
    density = 1e-6 / np.sqrt(1 + freq / 1e4)
    assert measure.integrated_rms(freq, 2 * density) / measure.integrated_rms(freq, density) == pytest.approx(2, rel=1e-12)


def test_integrated_rms_refuses_negative_density_and_falling_axis():
    freq = np.logspace(0, 6, 121)
    with pytest.raises(MeasurementError):
        measure.integrated_rms(freq, -np.ones(freq.shape) * 1e-7)
    with pytest.raises(MeasurementError):
        measure.integrated_rms(freq[::-1], np.ones(freq.shape) * 1e-7)


def test_local_slope_known_and_either_order():
    temp = np.array([22.0, 32.0, 80.0, 90.0, 140.0, 150.0])
    volts = 0.5 + 4e-3 * temp + 2e-6 * temp**2
    expected = 4e-3 + 2e-6 * (80 + 90)
    assert measure.local_slope(temp, volts, 85) == pytest.approx(expected, rel=2e-5)
    assert measure.local_slope(temp[::-1], volts[::-1], 85) == pytest.approx(expected, rel=2e-5)
    assert measure.local_slope(temp, -volts, 85) == pytest.approx(-expected, rel=2e-5)


def test_local_slope_refuses_a_far_or_missing_bracket():
    temp = np.array([22.0, 32.0, 140.0, 150.0])
    volts = 4e-3 * temp
    with pytest.raises(MeasurementError):
        measure.local_slope(temp, volts, 85, span=10.0)
    with pytest.raises(MeasurementError):
        measure.local_slope(temp, volts, 160)


# gain bench
def vamp_model(temp, code, step=2.0e-3, curvature=2.0e-6):
    return 0.53 + 3.97e-3 * (temp - 27) + curvature * (temp - 27) ** 2 + step * (code - 16)


def gain_records(folder, step=2.0e-3, levels=None):
    sweep = np.arange(-40.0, 151.0, 19.0)
    for code in (0, 31):
        write_record(folder / f"gain_code{code}.dat", sweep, vamp_model(sweep, code, step))
    ends = np.array([85.0, 145.0])
    for code in range(32):
        vamp = vamp_model(ends, code, step) if levels is None else levels(ends, code)
        write_record(folder / f"gain_trim{code}.dat", ends, vamp)
    local = np.arange(80.0, 151.0, 10.0)
    write_record(folder / "gain_slope.dat", local, vamp_model(local, 16, step))


def slope_at(point):
    return 3.97e-3 + 2.0e-6 * (2 * point - 54)


def test_gain_known_answer(tmp_path, capsys):
    gain_records(tmp_path)
    post.gain(tmp_path)
    found = figures(capsys)
    assert found["out_min_v"][0] == pytest.approx(vamp_model(-40, 0), rel=2e-5)
    assert found["out_max_v"][0] == pytest.approx(vamp_model(150, 31), rel=2e-5)
    assert found["trim_step_85_min_c"][0] == pytest.approx(2.0e-3 / slope_at(85), rel=2e-5)
    assert found["trim_step_145_max_c"][0] == pytest.approx(2.0e-3 / slope_at(145), rel=2e-5)
    assert found["trim_step_c"] == pytest.approx([2.0e-3 / slope_at(145), 2.0e-3 / slope_at(85)], rel=2e-5)


def test_gain_tells_twice_the_step(tmp_path, capsys):
    gain_records(tmp_path, step=4.0e-3)
    post.gain(tmp_path)
    assert figures(capsys)["trim_step_c"][1] == pytest.approx(4.0e-3 / slope_at(85), rel=2e-5)


def test_gain_reversed_trim_gives_negative_steps(tmp_path, capsys):
    gain_records(tmp_path, levels=lambda temp, code: vamp_model(temp, 31 - code))
    post.gain(tmp_path)
    smallest, largest = figures(capsys)["trim_step_c"]
    assert smallest == pytest.approx(-2.0e-3 / slope_at(85), rel=2e-5)
    assert largest < 0


@pytest.mark.parametrize("odd", [3, 27])
def test_gain_picks_the_odd_step_wherever_it_is(tmp_path, capsys, odd):
    def levels(temp, code):
        return vamp_model(temp, code) + (1.0e-3 if code > odd else 0.0)

    gain_records(tmp_path, levels=levels)
    post.gain(tmp_path)
    assert figures(capsys)["trim_step_c"][1] == pytest.approx(3.0e-3 / slope_at(85), rel=2e-5)


def test_gain_range_picks_either_code(tmp_path, capsys):
    gain_records(tmp_path)
    sweep = np.arange(-40.0, 151.0, 19.0)
    write_record(tmp_path / "gain_code0.dat", sweep, vamp_model(sweep, 31))
    write_record(tmp_path / "gain_code31.dat", sweep, vamp_model(sweep, 0))
    post.gain(tmp_path)
    found = figures(capsys)
    assert found["out_min_v"][0] == pytest.approx(vamp_model(-40, 0), rel=2e-5)
    assert found["out_max_v"][0] == pytest.approx(vamp_model(150, 31), rel=2e-5)


def test_gain_refuses_a_false_operating_point(tmp_path):
    gain_records(tmp_path)
    sweep = np.arange(-40.0, 151.0, 19.0)
    vamp = vamp_model(sweep, 0)
    vamp[4] = 1.79
    write_record(tmp_path / "gain_code0.dat", sweep, vamp)
    with pytest.raises(MeasurementError):
        post.gain(tmp_path)


def test_gain_refuses_a_short_range_sweep(tmp_path):
    gain_records(tmp_path)
    sweep = np.arange(-40.0, 140.0, 19.0)
    write_record(tmp_path / "gain_code31.dat", sweep, vamp_model(sweep, 31))
    with pytest.raises(MeasurementError):
        post.gain(tmp_path)


def test_gain_missing_or_garbled_trim_record(tmp_path):
    gain_records(tmp_path)
    (tmp_path / "gain_trim7.dat").unlink()
    with pytest.raises(MeasurementError):
        post.gain(tmp_path)
    gain_records(tmp_path)
    (tmp_path / "gain_trim7.dat").write_text("85 0.7 145\nnan\n")
    with pytest.raises(MeasurementError):
        post.gain(tmp_path)


def test_gain_trim_record_without_the_point(tmp_path):
    gain_records(tmp_path)
    write_record(tmp_path / "gain_trim9.dat", np.array([84.0, 145.0]), np.array([0.7, 0.9]))
    with pytest.raises(MeasurementError):
        post.gain(tmp_path)


# gainloop bench
def loop_records(folder, name, gain, inner=2e6, outer=3e4):
    volt_x, volt_y, current = injections(gain, inner + 0j * FREQ, outer + 0j * FREQ)
    write_record(folder / f"{name}_voltage.dat", FREQ, volt_x.real, volt_x.imag, volt_y.real, volt_y.imag)
    write_record(folder / f"{name}_current.dat", FREQ, current.real, current.imag)
    return measure.phase_margin(FREQ, gain * inner / (inner + outer))[0]


def test_gainloop_known_margins(tmp_path, capsys):
    expected = {}
    for name, second in (("loop_amplifier", 3e6), ("loop_follower", 1.5e6)):
        for code in (0, 31):
            expected[f"{name}_code{code}"] = loop_records(tmp_path, f"{name}_code{code}", two_pole(second=second))
    post.gainloop(tmp_path)
    found = figures(capsys)
    for key, margin in expected.items():
        assert found[f"{key}_pm_deg"][0] == pytest.approx(margin, abs=0.05)
    assert found["phase_margin_deg"][0] == pytest.approx(expected["loop_follower_code0"], abs=0.05)


@pytest.mark.parametrize("weak", ["loop_amplifier_code0", "loop_amplifier_code31", "loop_follower_code0", "loop_follower_code31"])
def test_gainloop_picks_the_weakest_loop(tmp_path, capsys, weak):
    margins = {}
    for name in ("loop_amplifier", "loop_follower"):
        for code in (0, 31):
            key = f"{name}_code{code}"
            margins[key] = loop_records(tmp_path, key, two_pole(second=5e5 if key == weak else 5e6))
    post.gainloop(tmp_path)
    found = figures(capsys)
    assert found["phase_margin_deg"][0] == pytest.approx(margins[weak], abs=0.05)
    assert found["phase_margin_deg"][0] < 60


def test_gainloop_missing_or_mismatched_record(tmp_path):
    for name in ("loop_amplifier", "loop_follower"):
        for code in (0, 31):
            loop_records(tmp_path, f"{name}_code{code}", two_pole())
    (tmp_path / "loop_follower_code31_current.dat").unlink()
    with pytest.raises(MeasurementError):
        post.gainloop(tmp_path)
    write_record(tmp_path / "loop_follower_code31_current.dat", FREQ[:-1], FREQ[:-1] * 0, FREQ[:-1] * 0)
    with pytest.raises(MeasurementError):
        post.gainloop(tmp_path)


# noise bench
def noise_records(folder, density=100e-9, curvature=2.0e-6, resistor=1e-6):
    freq = np.logspace(0, 6, 121)
    write_record(folder / "noise_spectrum.dat", freq, np.full(freq.shape, density))
    one = np.zeros(1)
    write_record(folder / "noise_totals.dat", one, one + resistor, one + resistor, one + 1e-4)
    for point in (27, 85, 145):
        temp = np.array([point - 5.0, point + 5.0])
        write_record(folder / f"noise_slope_{point}.dat", temp, 0.5 + 4e-3 * temp + curvature * temp**2)


@pytest.mark.parametrize("point", [27, 85, 145])
def test_noise_known_answer_at_each_temperature(tmp_path, capsys, monkeypatch, point):
    noise_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", str(point))
    post.noise(tmp_path)
    found = figures(capsys)
    rms = 100e-9 * math.sqrt(1e6 - 1)
    assert found["rms_uv"][0] == pytest.approx(rms * 1e6, rel=2e-5)
    assert found["rms_c"][0] == pytest.approx(rms / (4e-3 + 2e-6 * 2 * point), rel=2e-5)


def test_noise_tells_twice_the_density(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    noise_records(tmp_path)
    post.noise(tmp_path)
    single = figures(capsys)["rms_c"][0]
    noise_records(tmp_path, density=200e-9)
    post.noise(tmp_path)
    assert figures(capsys)["rms_c"][0] / single == pytest.approx(2, rel=2e-5)


def test_noise_refuses_a_falling_vamp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "145")
    noise_records(tmp_path)
    for point in (27, 85, 145):
        temp = np.array([point - 5.0, point + 5.0])
        write_record(tmp_path / f"noise_slope_{point}.dat", temp, 2.0 - 4e-3 * temp - 2.0e-6 * temp**2)
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_noise_refuses_a_false_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    noise_records(tmp_path)
    write_record(tmp_path / "noise_slope_85.dat", np.array([80.0, 90.0]), np.array([0.355, 0.784]))
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_noise_refuses_silent_resistors(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise_records(tmp_path, resistor=0.0)
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_noise_refuses_a_temperature_without_its_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "110")
    noise_records(tmp_path)
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_noise_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise_records(tmp_path)
    (tmp_path / "noise_slope_85.dat").unlink()
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)
    noise_records(tmp_path)
    (tmp_path / "noise_spectrum.dat").write_text("1 2e-7\n10 garbage\n")
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_noise_needs_the_run_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    noise_records(tmp_path)
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)
