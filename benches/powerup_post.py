import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from vcomash import powerup, readout  # noqa: E402

LABELS = {"v(xbias.vbn)": "vbn", "v(vbp)": "vbp", "v(vbpi)": "vbpi", "v(vbb)": "vbb", "v(vcm)": "vcm"}


def main(folder):
    wave = powerup.read_wave(os.path.join(folder, "powerup_wave.txt"),
                             list(powerup.BIAS_NODES) + list(powerup.RINGS.values()))
    schedule = powerup.read_schedule(os.path.join(folder, "powerup_schedule.txt"))
    result = powerup.settle(wave, schedule)

    # BIAS NODES
    for name, (final, settle) in result["nodes"].items():
        print(f"{LABELS[name]}_final_v = {final:.5f}")
        print(f"{LABELS[name]}_settle_us = {1e6 * settle:.4f}")

    # RINGS
    for ring, (period, settle) in result["rings"].items():
        print(f"f_idle_{ring}_mhz = {1e-6 / period:.4f}")
        print(f"ring_{ring}_settle_us = {1e6 * settle:.4f}")

    print(f"last bias node: {LABELS[result['bias_last']]}; last ring: {result['ring_last']}")
    print(f"bias_settle_us = {1e6 * result['bias_settle']:.4f}")
    print(f"ring_settle_us = {1e6 * result['ring_settle']:.4f}")
    print(f"settle_us = {1e6 * result['settle']:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, readout.ReadoutError) as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        sys.exit(1)
