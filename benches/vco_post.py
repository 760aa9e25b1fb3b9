import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from vcomash import design, readout  # noqa: E402

IDLE_START = readout.IDLE_START
TAPS = 5
COLUMNS = (["v(intp)", "v(intn)", "v(trip_in)", "v(trip_out)"]
           + [f"v({name}{ring})" for ring in "pn" for name in ("c", "q0", "q1", "r0", "r1")]
           + [f"v(p{ring}{tap})" for ring in "pn" for tap in range(TAPS)])


def main(folder):
    wave = readout.read_columns(os.path.join(folder, "vco_wave.txt"))
    schedule = readout.read_schedule(os.path.join(folder, "vco_schedule.txt"))
    readout.require_columns(wave, COLUMNS)
    time = wave["time"]

    # TUNING CURVE
    curve = readout.tuning_points(wave, schedule)
    points, difference, centre = curve["vint"], curve["f_p"] - curve["f_n"], 0.5 * (curve["f_p"] + curve["f_n"])
    for vint, f_p, f_n in zip(curve["vint"], curve["f_p"], curve["f_n"]):
        print(f"vint_mv = {1e3 * vint:.3f}  f_p_mhz = {f_p / 1e6:.4f}  f_n_mhz = {f_n / 1e6:.4f}")

    slope, _ = readout.line_fit(points, difference)
    print(f"nonlinearity_pct = {readout.nonlinearity_pct(points, difference):.4f}")
    print(f"K = {readout.gain_levels_per_volt(slope, design.T_WINDOW):.2f}")
    print(f"f_centre_mhz = {np.interp(0.0, points, centre) / 1e6:.3f}")

    # IDLE
    for ring in "pn":
        print(f"f_idle_{ring}_mhz = {curve['f_idle_' + ring] / 1e6:.3f}")

    # IDLE SWING AGAINST THE BUFFER TRIP POINT
    idle_stop = schedule["t_enable"] - schedule["t_lead"]
    highs = {}
    for ring in "pn":
        for tap in range(TAPS):
            highs[f"{ring}{tap}"] = readout.high_level(time, wave[f"v(p{ring}{tap})"], IDLE_START, idle_stop)
        worst_tap = min(range(TAPS), key=lambda tap: highs[f"{ring}{tap}"])
        print(f"idle_high_{ring}_mv = {1e3 * highs[f'{ring}{worst_tap}']:.2f}")
    trip = readout.trip_point(time, wave["v(trip_in)"], wave["v(trip_out)"], 0.5 * schedule["supply"])
    margin, worst = readout.idle_margin(highs, trip)
    print(f"buffer_trip_mv = {1e3 * trip:.2f}")
    print(f"idle_margin_mv = {1e3 * margin:.2f}  (tap {worst})")

    # COUNTERS
    errors = 0
    for ring in "pn":
        errors += readout.counter_errors(time, wave[f"v(c{ring})"], wave[f"v(q1{ring})"], wave[f"v(q0{ring})"],
                                         wave[f"v(r1{ring})"], wave[f"v(r0{ring})"], IDLE_START, time[-1])
    print(f"counter_errors = {errors}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, readout.ReadoutError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
