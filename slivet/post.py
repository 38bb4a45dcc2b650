"""Figures of Slivet's benches, read from the records that a deck wrote.

Run as `python3 -m slivet.post BENCH [FOLDER]` after the deck; FOLDER defaults to
$SIGNOFF_DIR. Each figure is printed as `name = value`.
"""

import os
import sys
from pathlib import Path

import numpy as np

from slivet import measure
from slivet.measure import MeasurementError

CODES = range(16)


def trip_temperature(code):
    return 85.0 + 4.0 * code


def show(name, value):
    print(f"{name} = {value:.6g}")


def core(folder):
    temp, (nominal,) = measure.read_columns(folder / "core_nominal.dat", 1)
    low_temp, (low,) = measure.read_columns(folder / "core_low.dat", 1)
    high_temp, (high,) = measure.read_columns(folder / "core_high.dat", 1)
    if not (np.array_equal(temp, low_temp) and np.array_equal(temp, high_temp)):
        raise MeasurementError("the three supply sweeps cover different temperatures")
    nonlinearity, slope = measure.nonlinearity(temp, nominal)
    show("nonlinearity_c", nonlinearity)
    show("supply_shift_c", measure.supply_shift(temp, low, high))
    show("slope_mv_c", slope * 1e3)
    for point in (-40, 27, 150):
        show(f"vtemp_{'m' if point < 0 else ''}{abs(point)}_v", float(np.interp(point, temp, nominal)))


def oppoints(folder):
    sweep, (current,) = measure.read_columns(folder / "oppoints.dat", 1)
    show("count", measure.count_crossings(sweep, current))


def gain(folder):
    lowest, highest = [], []
    for code in (0, 31):
        temp, (vamp,) = measure.read_columns(folder / f"gain_code{code}.dat", 1)
        lowest.append(vamp.min())
        highest.append(vamp.max())
    show("out_min_v", min(lowest))
    show("out_max_v", max(highest))
    temp, (slope_curve,) = measure.read_columns(folder / "gain_slope.dat", 1)
    slope = measure.endpoint_slope(temp, slope_curve)
    levels = []
    for code in range(32):
        _, (vamp,) = measure.read_columns(folder / f"gain_trim{code}.dat", 1)
        levels.append(vamp[0])
    steps = np.diff(levels) / abs(slope)
    show("slope_mv_c", slope * 1e3)
    show("trim_step_c", float(steps.min()))
    show("trim_step_c", float(steps.max()))


def _loop(folder, name):
    data = measure.read_columns(folder / f"{name}.dat", 2)
    freq, (real, imaginary) = data
    return measure.phase_margin(freq, real + 1j * imaginary)


def gainloop(folder):
    margins = []
    for name in ("loop_amplifier", "loop_follower"):
        margin, unity = _loop(folder, name)
        show(f"{name}_pm_deg", margin)
        show(f"{name}_unity_hz", unity)
        margins.append(margin)
    show("phase_margin_deg", min(margins))


def bufloop(folder):
    margin, unity = _loop(folder, "loop_buffer")
    show("unity_hz", unity)
    show("phase_margin_deg", margin)


def _bisection(path):
    temp, (ot,) = measure.read_columns(path, 1)
    order = np.argsort(temp)
    return temp[order], ot[order]


def trip(folder):
    """Trip and release of each code from bisected dc points.

    The run at tt without mismatch records all 16 codes, the others codes 0, 8 and 15. The
    release comes from a second comparator with its own mismatch draw, so a mismatch run
    records the trip only, and the hysteresis is printed from the runs without mismatch.
    """
    high = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    mismatch = measure.read_flag(folder / "trip_mismatch.txt", "run_mismatch")
    present = [code for code in CODES if (folder / f"trip_rise{code}.dat").is_file()]
    if present not in ([0, 8, 15], list(CODES)):
        raise MeasurementError(f"trip records for codes {present}: expected 0, 8 and 15, or all 16")
    errors, spans = [], []
    for code in present:
        rise_temp, rise_ot = _bisection(folder / f"trip_rise{code}.dat")
        if mismatch:
            rising = measure.rising_trip(rise_temp, rise_ot, high)
        else:
            fall_temp, fall_ot = _bisection(folder / f"trip_fall{code}.dat")
            rising, falling = measure.trip_points(rise_temp, rise_ot, fall_temp[::-1], fall_ot[::-1], high)
            spans.append(rising - falling)
            show(f"falling_c_code{code}", falling)
        errors.append(rising - trip_temperature(code))
        show(f"rising_c_code{code}", rising)
    show("error_c", measure.worst(errors))
    if mismatch:
        print("note: mismatch run, the release and the hysteresis are taken from the runs without mismatch")
    else:
        show("hysteresis_c", measure.worst(spans, target=10.0))


def channel(folder):
    high = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ["SIGNOFF_TEMP"])
    time, (ot,) = measure.read_columns(folder / "channel_ot.dat", 1)
    starts, (codes,) = measure.read_columns(folder / "channel_steps.dat", 1)
    steps = [(float(start), int(round(code))) for start, code in zip(starts, codes)]
    found = measure.first_trip_code(time, ot, steps, high)
    expected = measure.expected_code(temp)
    if found is None:
        found = -1
    show("first_code", found)
    show("expected_code", expected)
    show("code_error", found - expected)


BENCHES = {name: globals()[name] for name in ("core", "oppoints", "gain", "gainloop", "bufloop", "trip", "channel")}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m slivet.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder {folder}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
