"""Writes tests/cases/widths/known: the widths deck's three files for a run whose answer is known.
Ring p alternates states of 0.63 and 1.47 ns (widths 0.6 and 1.4), ring n holds 1.05 ns each; ideal
samplers with 100 ps of aperture on both edges are strobed every 2.3 ns. The taps swing 0 to 0.7 V
and cross the buffers' trip point (0.7/3 V, from a ramped replica) 200 ps before their buffer's rising
output and 400 ps before its falling one. Each ring's counter steps without error on its tap-0 buffer. Only the corners of the
piecewise-linear waves are written."""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))
import test_widths as synth  # noqa: E402

PERIOD, WINDOW_START, CONVERSIONS, STROBE = 200e-9, 125e-9, 3, 2.3e-9
TAP_HIGH, DELAY_RISE, DELAY_FALL = 0.7, 200e-12, 400e-12
STOP = CONVERSIONS * PERIOD + WINDOW_START


def corners(columns):
    keep = np.zeros(len(columns[0]), dtype=bool)
    keep[[0, -1]] = True
    for column in columns:
        bend = np.abs(np.diff(column, 2)) > 1e-9
        keep[1:-1] |= bend
    return keep


def main(folder=os.path.join(HERE, "known")):
    step = 5e-12
    time = np.linspace(0.0, STOP, int(round(STOP / step)) + 1)
    wave = {"time": time}
    for ring, durations, first in (("p", [0.63e-9, 1.47e-9] * 5, 3), ("n", [1.05e-9] * 10, 7)):
        times, levels = synth.ring_crossings(durations, 1.9 * PERIOD + 1.3e-9, STOP, first)
        for tap, signal in enumerate(synth.tap_waves(time, times, levels)):
            wave[f"v(b{ring}{tap})"] = signal
        rising = np.array([level == synth.chain.crossing_level(level % 5, "rise") for level in levels])
        early = times - np.where(rising, DELAY_RISE, DELAY_FALL)
        for tap, signal in enumerate(synth.tap_waves(time, early, levels)):
            wave[f"v(p{ring}{tap})"] = signal * TAP_HIGH / synth.SUPPLY
    # COUNTERS
    # q1q0 steps in Gray order on each rising edge of the tap-0 buffer, r1r0 takes it on the falling edge
    for ring in "pn":
        clock = wave[f"v(b{ring}0)"]
        high = clock > 0.5 * synth.SUPPLY
        steps = np.cumsum(np.concatenate([[0], high[1:] & ~high[:-1]]))
        fell = np.nonzero(np.concatenate([[True], ~high[1:] & high[:-1]]))[0]
        taken = steps[fell][np.searchsorted(fell, np.arange(len(time)), side="right") - 1]
        for name, count in (("q", steps), ("r", taken)):
            state = count % 4
            wave[f"v({name}1{ring})"] = np.where((state == 2) | (state == 3), synth.SUPPLY, 0.0)
            wave[f"v({name}0{ring})"] = np.where((state == 1) | (state == 2), synth.SUPPLY, 0.0)
    wave["v(trip_in)"] = 0.1 + 0.8 * time / STOP
    wave["v(trip_out)"] = np.interp(time, [0, (TAP_HIGH / 3 - 0.1) * STOP / 0.8 - 5e-12,
                                           (TAP_HIGH / 3 - 0.1) * STOP / 0.8 + 5e-12, STOP], [0, 0, synth.SUPPLY, synth.SUPPLY])
    strobes = np.arange(2 * PERIOD + 2.0e-9, STOP - STROBE, STROBE)
    clock = synth.strobe_clock(time, strobes, STROBE)
    samples = {"time": time, "v(ph_clk_d)": clock}
    for ring in "pn":
        for tap in range(5):
            samples[f"v(s{ring}{tap})"] = synth.sampled(time, wave[f"v(b{ring}{tap})"], strobes, 100e-12, 100e-12,
                                                        read_after=0.3e-9)
    os.makedirs(folder, exist_ok=True)
    for name, table in (("widths_wave.txt", wave), ("widths_samples.txt", samples)):
        names = [column for column in table if column != "time"]
        keep = corners([table[column] for column in names])
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" ".join(["time"] + names) + "\n")
            for i in np.nonzero(keep)[0]:
                values = " ".join(f"{table[column][i]:.4g}" for column in names)
                handle.write(f"{time[i]:.7e} {values}\n")
    with open(os.path.join(folder, "widths_points.txt"), "w") as handle:
        handle.write(f"period {PERIOD:g}\nwindow_start {WINDOW_START:g}\nconversions {CONVERSIONS}\n"
                     f"supply {synth.SUPPLY}\nstrobe {STROBE:g}\n")


if __name__ == "__main__":
    main()
