import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from vcomash import chain  # noqa: E402


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"window_run: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "window")
    try:
        run = chain.run_deck(folder, "window", chain.WINDOW_DECK, os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"])
        figures = chain.window_figures(run.folder)
    except chain.ChainError as error:
        print(f"window_run: {error}", file=sys.stderr)
        return 1
    for ring in "pn":
        print(f"f_idle_{ring}_mhz = {figures['f_idle_' + ring] / 1e6:.4f}")
        for level, (vint, frequency) in enumerate(zip(figures["vint"], figures["f_" + ring])):
            print(f"f_{ring}_mhz_{level} = {frequency / 1e6:.4f}   (Vint {vint * 1e3:+.3f} mV)")
    print(f"vco_gain = {figures['vco_gain']:.3f}   (levels/V, a line through every window)")
    print(f"w_levels = {figures['w']:.4f}   (rms about a quadratic in Vint through every window)")
    print("window   Vint_mV   phase_p   phase_n   error_levels")
    for number, (vint, phase_p, phase_n, error) in enumerate(figures["table"]):
        print(f"{number:6d} {vint * 1e3:+9.3f} {phase_p:9.3f} {phase_n:9.3f} {error:+12.4f}")
    for name in ("power_idle_uw_core", "power_window_uw_core", "power_idle_uw_gm", "power_window_uw_gm",
                 "ring_current_idle_ua", "ring_current_window_ua"):
        print(f"{name} = {chain.log_value(run.folder / 'window.log', name):.3f}")
    print(f"cpu_window_s = {run.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
