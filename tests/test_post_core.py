import numpy as np
import pytest

from slivet import post
from slivet.measure import MeasurementError
from records import figures, write_record

TEMP = np.arange(-40.0, 151.0, 10.0)


def vtemp(temp, slope=1.1e-3, curvature=0.0, offset=0.0):
    return 0.193 + offset + slope * (temp - 27) + curvature * (temp - 55) ** 2


def core_records(folder, low=None, high=None, nominal=None, current=5.05e-6):
    nominal = vtemp(TEMP) if nominal is None else nominal
    write_record(folder / "core_nominal.dat", TEMP, nominal)
    write_record(folder / "core_low.dat", TEMP, nominal if low is None else low)
    write_record(folder / "core_high.dat", TEMP, nominal if high is None else high)
    write_record(folder / "core_27.dat", [27.0], [float(vtemp(27.0))], [current])


# core
def test_core_known_figures(tmp_path, capsys):
    core_records(tmp_path, low=vtemp(TEMP, offset=-0.055e-3), high=vtemp(TEMP, offset=0.055e-3), nominal=vtemp(TEMP, curvature=1e-7))
    post.core(tmp_path)
    found = figures(capsys)
    assert found["nonlinearity_c"] == pytest.approx(1e-7 * (95**2 - 5**2) / 1.1e-3, rel=1e-6)
    assert found["supply_shift_c"] == pytest.approx(0.1, rel=1e-4)
    assert found["slope_mv_c"] == pytest.approx(1.1, rel=1e-4)
    assert found["vtemp_m40_v"] == pytest.approx(vtemp(-40.0, curvature=1e-7), rel=1e-5)
    assert found["vtemp_27_v"] == pytest.approx(0.193, rel=1e-5)
    assert found["vtemp_150_v"] == pytest.approx(vtemp(150.0, curvature=1e-7), rel=1e-5)
    assert found["supply_ua"] == pytest.approx(5.05, rel=1e-6)


def test_core_tells_twice_the_bow_and_the_shift(tmp_path, capsys):
    single, double = tmp_path / "single", tmp_path / "double"
    single.mkdir()
    double.mkdir()
    core_records(single, low=vtemp(TEMP, curvature=1e-7), high=vtemp(TEMP, curvature=1e-7, offset=0.1e-3), nominal=vtemp(TEMP, curvature=1e-7))
    core_records(double, low=vtemp(TEMP, curvature=1e-7), high=vtemp(TEMP, curvature=1e-7, offset=0.2e-3), nominal=vtemp(TEMP, curvature=2e-7))
    post.core(single)
    first = figures(capsys)
    post.core(double)
    second = figures(capsys)
    assert second["nonlinearity_c"] / first["nonlinearity_c"] == pytest.approx(2, rel=1e-3)
    assert second["supply_shift_c"] / first["supply_shift_c"] == pytest.approx(2, rel=1e-5)


def test_core_shift_keeps_its_size_with_the_supplies_swapped(tmp_path, capsys):
    core_records(tmp_path, low=vtemp(TEMP, offset=0.1e-3))
    post.core(tmp_path)
    assert figures(capsys)["supply_shift_c"] == pytest.approx(0.1e-3 / 1.1e-3, rel=1e-4)


def test_core_supply_shift_read_with_the_local_slope(tmp_path, capsys):
    nominal = vtemp(TEMP, curvature=1e-6)
    local = 1.1e-3 + 2e-6 * (150 - 55)
    core_records(tmp_path, high=nominal + np.where(TEMP >= 140, 0.2e-3, 0.0), nominal=nominal)
    post.core(tmp_path)
    assert figures(capsys)["supply_shift_c"] == pytest.approx(0.2e-3 / local, rel=0.05)


def test_core_refuses_sweeps_over_other_temperatures(tmp_path):
    core_records(tmp_path)
    write_record(tmp_path / "core_low.dat", TEMP + 1, vtemp(TEMP + 1))
    with pytest.raises(MeasurementError):
        post.core(tmp_path)


def test_core_refuses_a_short_range(tmp_path):
    core_records(tmp_path)
    short = TEMP[TEMP <= 120]
    for name in ("core_nominal", "core_low", "core_high"):
        write_record(tmp_path / f"{name}.dat", short, vtemp(short))
    with pytest.raises(MeasurementError, match="not -40 to 150"):
        post.core(tmp_path)


@pytest.mark.parametrize("name", ["core_nominal.dat", "core_low.dat", "core_high.dat", "core_27.dat"])
def test_core_refuses_a_missing_record(tmp_path, name):
    core_records(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match="no such record"):
        post.core(tmp_path)


def test_core_refuses_a_garbled_record(tmp_path):
    core_records(tmp_path)
    (tmp_path / "core_high.dat").write_text(" -4.0e+01  1.2e-01\n -3.0e+01  doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(MeasurementError):
        post.core(tmp_path)


def test_core_refuses_a_trim_point_elsewhere(tmp_path):
    core_records(tmp_path)
    write_record(tmp_path / "core_27.dat", [30.0], [0.196], [5e-6])
    with pytest.raises(MeasurementError, match="27 C"):
        post.core(tmp_path)


# operating points
def test_oppoints_counts_one_point(tmp_path, capsys):
    sweep = np.linspace(0, 1.8, 91)
    write_record(tmp_path / "oppoints.dat", sweep, np.where(sweep < 0.5, -12e-6, 20e-6 * (sweep - 0.73)))
    post.oppoints(tmp_path)
    assert figures(capsys)["count"] == 1


def test_oppoints_counts_a_dead_start_up(tmp_path, capsys):
    sweep = np.linspace(0, 1.8, 91)
    write_record(tmp_path / "oppoints.dat", sweep, -77e-12 + 1e-6 * sweep * (sweep - 0.235) * (sweep - 0.73))
    post.oppoints(tmp_path)
    assert figures(capsys)["count"] == 3


def test_oppoints_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        post.oppoints(tmp_path)


# buffer loop
def buffer_loop(path, gain=2.4e4, first=6.0, second=2e6):
    freq = np.logspace(0, 8, 161)
    loop = gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    write_record(path, freq, loop.real, loop.imag)
    return freq


def test_bufloop_known_margin(tmp_path, capsys):
    buffer_loop(tmp_path / "loop_buffer.dat")
    post.bufloop(tmp_path)
    found = figures(capsys)
    unity = found["unity_hz"]
    assert unity == pytest.approx(2.4e4 * 6.0, rel=0.03)
    assert found["phase_margin_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity / 6.0) + np.arctan(unity / 2e6)), abs=0.5)


def test_bufloop_tells_a_closer_pole(tmp_path, capsys):
    buffer_loop(tmp_path / "loop_buffer.dat", second=1e5)
    post.bufloop(tmp_path)
    assert figures(capsys)["phase_margin_deg"] < 60


def test_bufloop_refuses_an_inverted_loop(tmp_path):
    freq = buffer_loop(tmp_path / "loop_buffer.dat")
    data = np.loadtxt(tmp_path / "loop_buffer.dat")
    write_record(tmp_path / "loop_buffer.dat", freq, -data[:, 1], -data[:, 3])
    with pytest.raises(MeasurementError):
        post.bufloop(tmp_path)


def test_bufloop_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        post.bufloop(tmp_path)


# printing and the command line
def test_show_prints_name_and_value(capsys):
    post.show("count", 1)
    post.show("slope_mv_c", 1.10291234)
    assert capsys.readouterr().out == "count = 1\nslope_mv_c = 1.10291\n"


def test_trip_temperature_of_the_codes():
    assert [post.trip_temperature(code) for code in (0, 8, 15)] == [85.0, 117.0, 145.0]


def test_main_runs_a_bench(tmp_path, capsys):
    core_records(tmp_path)
    assert post.main(["post", "core", str(tmp_path)]) == 0
    assert "nonlinearity_c" in capsys.readouterr().out


def test_main_fails_on_a_missing_record(tmp_path, capsys):
    assert post.main(["post", "core", str(tmp_path)]) == 1
    assert "no such record" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["post"], ["post", "nothing"], ["post", "core", "a", "b"]])
def test_main_refuses_bad_arguments(argv):
    assert post.main(argv) == 2


def test_main_refuses_a_missing_folder(tmp_path):
    assert post.main(["post", "core", str(tmp_path / "absent")]) == 2


def test_main_reads_the_run_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    core_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "core"]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["post", "core"]) == 2
