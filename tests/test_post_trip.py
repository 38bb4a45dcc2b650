import numpy as np
import pytest

from slivet import measure, post
from slivet.measure import MeasurementError
from records import figures

HIGH = 1.8


def decisions(edge, points, high=HIGH):
    temp = np.asarray(points, float)
    return temp, np.where(temp > edge, high, 0.0)


def write_search(path, edge, center, width=0.3):
    """Two decisions width either side of center, OT high above edge."""
    temp, ot = decisions(edge, [center - width, center + width])
    rows = np.column_stack([temp, ot, temp, np.full_like(temp, 0.8), temp, np.full_like(temp, 0.8)])
    np.savetxt(path, rows)


def write_run(folder, rising, falling, mismatch=False, every_code=False, trim="1.6e+01", valid="1", crossing=0.0, sweep="1"):
    codes = np.arange(16.0)
    centers = 85.0 + 4.0 * codes + crossing
    np.savetxt(folder / "trip_centers.dat", np.column_stack([codes, centers, codes, centers - 10.0]))
    (folder / "trip_mismatch.txt").write_text(f"run_mismatch = {float(mismatch):e}\nrun_every_code = {float(every_code):e}\n")
    (folder / "trip_timing.txt").write_text(f"sweep_valid = {sweep}\nready_latest = 4.4e-04\nstop = 5.65e-04\n")
    (folder / "trim.txt").write_text(f"trim = {trim}\ntrim_reading = 5.3e-01\ntrim_valid = {valid}\n")
    for code, edge in rising.items():
        write_search(folder / f"trip_rise{code}.dat", edge, edge)
    for code, edge in falling.items():
        write_search(folder / f"trip_release{code}.dat", edge, edge)


def nominal(offset=0.0, codes=tuple(post.TRIP_CODES)):
    return {code: 85.0 + 4.0 * code + offset for code in codes}


def released(offset=-10.0, codes=tuple(post.TRIP_CODES)):
    return nominal(offset, codes)


# decision_edge

def test_edge_of_known_bracket():
    edge, half = measure.decision_edge(*decisions(117.2, [116.9, 117.5]), HIGH, 0.3)
    assert edge == pytest.approx(117.2)
    assert half == pytest.approx(0.3)


def test_edge_takes_the_narrowest_bracket_in_any_order():
    temp, ot = decisions(100.1, [99.0, 101.0, 100.0, 100.5, 100.25])
    order = np.argsort(-temp)
    edge, half = measure.decision_edge(temp[order], ot[order], HIGH, 0.3)
    assert edge == pytest.approx(100.125)
    assert half == pytest.approx(0.125)


def test_edge_follows_the_logic_level():
    temp, ot = decisions(90.0, [89.7, 90.3], high=2 * HIGH)
    with pytest.raises(MeasurementError):
        measure.decision_edge(temp, ot, 4 * HIGH, 0.3)
    assert measure.decision_edge(temp, ot, 2 * HIGH, 0.3)[0] == pytest.approx(90.0)


def test_edge_refuses_a_wide_bracket():
    temp, ot = decisions(90.0, [89.4, 90.6])
    with pytest.raises(MeasurementError):
        measure.decision_edge(temp, ot, HIGH, 0.3)
    assert measure.decision_edge(temp, ot, HIGH, 0.6)[1] == pytest.approx(0.6)


def test_edge_refuses_swapped_decisions():
    temp, ot = decisions(90.0, [89.7, 90.3])
    with pytest.raises(MeasurementError):
        measure.decision_edge(temp, HIGH - ot, HIGH, 0.3)


@pytest.mark.parametrize("ot", [[0.0, 0.0], [HIGH, HIGH]])
def test_edge_refuses_an_unbracketed_search(ot):
    with pytest.raises(MeasurementError):
        measure.decision_edge([89.7, 90.3], ot, HIGH, 0.3)


@pytest.mark.parametrize("ot", [[0.0, -1.0, HIGH], [0.0, 0.9, HIGH]])
def test_edge_refuses_a_failed_or_undecided_power_up(ot):
    with pytest.raises(MeasurementError):
        measure.decision_edge([89.7, 90.0, 90.3], ot, HIGH, 0.3)


# read_number

def test_number_is_read(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("trim = 1.7e+01\ntrim_reading = 5.28e-01\n")
    assert measure.read_number(path, "trim") == 17
    assert measure.read_number(path, "trim_reading") == pytest.approx(0.528)


@pytest.mark.parametrize("text", ["trim = seventeen\n", "trim = nan\n", "code = 17\n", ""])
def test_number_garbled_or_missing_raises(tmp_path, text):
    path = tmp_path / "trim.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_number(path, "trim")


def test_number_without_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_number(tmp_path / "trim.txt", "trim")


# trip

def test_trip_known_run(tmp_path, capsys):
    write_run(tmp_path, nominal(0.4), {0: 75.5, 8: 107.6, 15: 135.0})
    post.trip(tmp_path)
    values = figures(capsys)
    assert values["error_c"] == pytest.approx(0.4)
    assert values["hysteresis_c"] == pytest.approx(145.4 - 135.0)
    assert values["rising_c_code8"] == pytest.approx(117.4)
    assert values["falling_c_code0"] == pytest.approx(75.5)
    assert values["trim_code"] == 16
    assert values["ready_latest_us"] == pytest.approx(440.0)


def test_trip_error_scales(tmp_path, capsys):
    write_run(tmp_path, nominal(0.8), released(-9.2))
    post.trip(tmp_path)
    values = figures(capsys)
    assert values["error_c"] == pytest.approx(0.8)
    assert values["hysteresis_c"] == pytest.approx(10.0)


def test_trip_error_and_hysteresis_scale_together(tmp_path, capsys):
    write_run(tmp_path, nominal(1.6), released(-20.0 + 1.6))
    post.trip(tmp_path)
    values = figures(capsys)
    assert values["error_c"] == pytest.approx(1.6)
    assert values["hysteresis_c"] == pytest.approx(20.0)


def test_trip_error_keeps_its_sign(tmp_path, capsys):
    write_run(tmp_path, nominal(-1.2), released(-11.2))
    post.trip(tmp_path)
    assert figures(capsys)["error_c"] == pytest.approx(-1.2)


@pytest.mark.parametrize("late, early", [(0, 15), (15, 0), (8, 15)])
def test_trip_worst_error_in_either_order(tmp_path, capsys, late, early):
    rising = nominal()
    rising[late] += 1.5
    rising[early] -= 2.5
    write_run(tmp_path, rising, {code: rising[code] - 10.0 for code in rising})
    post.trip(tmp_path)
    assert figures(capsys)["error_c"] == pytest.approx(-2.5)


@pytest.mark.parametrize("wide, narrow", [(0, 15), (15, 0)])
def test_trip_worst_hysteresis_in_either_order(tmp_path, capsys, wide, narrow):
    falling = released()
    falling[wide] -= 2.0
    falling[narrow] += 1.0
    write_run(tmp_path, nominal(), falling)
    post.trip(tmp_path)
    assert figures(capsys)["hysteresis_c"] == pytest.approx(12.0)


@pytest.mark.parametrize("crossing", [0.6, -1.2])
def test_trip_crossing_error(tmp_path, capsys, crossing):
    write_run(tmp_path, nominal(), released(), crossing=crossing)
    post.trip(tmp_path)
    assert figures(capsys)["crossing_error_c"] == pytest.approx(crossing)


def test_trip_garbled_crossings_raise(tmp_path):
    write_run(tmp_path, nominal(), released())
    (tmp_path / "trip_centers.dat").write_text("0 85.0 0\n")
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


def test_trip_extra_code_raises(tmp_path):
    write_run(tmp_path, nominal(codes=range(16)), released())
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


def test_trip_every_code(tmp_path, capsys):
    rising = nominal(0.2, range(16))
    rising[11] += 0.9
    write_run(tmp_path, rising, released(-9.8, range(16)), every_code=True)
    post.trip(tmp_path)
    values = figures(capsys)
    assert values["error_c"] == pytest.approx(1.1)
    assert values["hysteresis_c"] == pytest.approx(10.9)
    assert values["rising_c_code11"] == pytest.approx(130.1)
    assert values["falling_c_code4"] == pytest.approx(91.2)


def test_trip_every_code_missing_one_raises(tmp_path):
    falling = released(codes=range(16))
    del falling[7]
    write_run(tmp_path, nominal(codes=range(16)), falling, every_code=True)
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


def test_trip_mismatch_run(tmp_path, capsys):
    write_run(tmp_path, nominal(1.0), released(-9.0), mismatch=True)
    post.trip(tmp_path)
    values = figures(capsys)
    assert values["error_c"] == pytest.approx(1.0)
    assert values["hysteresis_sample_c"] == pytest.approx(10.0)
    assert "hysteresis_c" not in values


def test_trip_missing_code_raises(tmp_path):
    write_run(tmp_path, nominal(), released())
    (tmp_path / "trip_rise8.dat").unlink()
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


def test_trip_missing_release_raises(tmp_path):
    write_run(tmp_path, nominal(), {0: 75.0, 8: 107.0})
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


def test_trip_garbled_record_raises(tmp_path):
    write_run(tmp_path, nominal(), released())
    (tmp_path / "trip_rise8.dat").write_text("117.3 0.0 117.3\n")
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


def test_trip_failed_power_up_raises(tmp_path):
    write_run(tmp_path, nominal(), released())
    np.savetxt(tmp_path / "trip_release15.dat", [[134.7, -1.0, 134.7, 0.0, 134.7, 0.0], [135.3, HIGH, 135.3, 0.8, 135.3, 0.8]])
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


@pytest.mark.parametrize("name", ["trip_timing.txt", "trip_mismatch.txt", "trim.txt", "trip_centers.dat"])
def test_trip_missing_file_raises(tmp_path, name):
    write_run(tmp_path, nominal(), released())
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


@pytest.mark.parametrize("text", ["sweep_valid = 0\nready_latest = 4.4e-04\n", "sweep_valid = 1\n", "sweep_valid = 1\nready_latest = late\n"])
def test_trip_bad_timing_raises(tmp_path, text):
    write_run(tmp_path, nominal(), released())
    (tmp_path / "trip_timing.txt").write_text(text)
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


@pytest.mark.parametrize("trim, valid", [("1.6e+01", "0"), ("3.2e+01", "1"), ("1.65e+01", "1")])
def test_trip_bad_trim_raises(tmp_path, trim, valid):
    write_run(tmp_path, nominal(), released(), trim=trim, valid=valid)
    with pytest.raises(MeasurementError):
        post.trip(tmp_path)


# channel

def write_channel(folder, first_code, tstart=800e-6, tstep=25e-6):
    starts = np.concatenate([[0.0], tstart + tstep * np.arange(15)])
    codes = 15 - np.arange(16)
    np.savetxt(folder / "channel_steps.dat", np.column_stack([starts, codes]))
    time = np.linspace(0, tstart + 15 * tstep, 2001)
    index = np.clip(np.searchsorted(starts, time - 1e-6, side="right") - 1, 0, 15)
    ot = np.where(codes[index] <= first_code, HIGH, 0.0) if first_code is not None else np.zeros_like(time)
    np.savetxt(folder / "channel_ot.dat", np.column_stack([time, ot]))
    (folder / "trim.txt").write_text("trim = 1.6e+01\ntrim_reading = 5.3e-01\ntrim_valid = 1\n")


@pytest.mark.parametrize("temp, first, error", [(95, 2, 0), (135, 12, 0), (135, 11, -1), (95, 4, 2)])
def test_channel_code_error(tmp_path, capsys, monkeypatch, temp, first, error):
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    monkeypatch.setenv("SIGNOFF_VDD", str(HIGH))
    write_channel(tmp_path, first)
    post.channel(tmp_path)
    assert figures(capsys)["code_error"] == error


def test_channel_without_a_trip_fails_the_row(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "135")
    write_channel(tmp_path, None)
    post.channel(tmp_path)
    assert abs(figures(capsys)["code_error"]) > 1


def test_channel_missing_record_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "95")
    write_channel(tmp_path, 2)
    (tmp_path / "channel_ot.dat").unlink()
    with pytest.raises(MeasurementError):
        post.channel(tmp_path)
