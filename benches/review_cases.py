"""Cases from the second review of the plan, run on the logic in Icarus: prints the failed checks of
each as a figure for the project's own rows in the configuration."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = {
    "decode_failures": "tb_decode",     # stale count beside tap 0's edge, single bubbles (R2-1)
    "mean_lock_failures": "tb_mean",    # running mean after a full-scale input (R2-2)
}


def run(bench, folder):
    target = Path(folder) / f"{bench}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-o", str(target),
                            str(ROOT / "tests" / "rtl" / f"{bench}.sv"), str(ROOT / "rtl" / "vco_mash_ctrl.sv")],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise RuntimeError(f"{bench} does not compile:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(target)], cwd=folder, capture_output=True, text=True, timeout=600)
    summary = re.search(rf"^{bench}: (\d+) checks, (\d+) failures$", result.stdout, re.M)
    if not summary or int(summary[1]) == 0:
        raise RuntimeError(f"{bench} gave no summary:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return int(summary[2])


def main():
    try:
        with tempfile.TemporaryDirectory() as folder:
            figures = {name: run(bench, folder) for name, bench in CASES.items()}
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"review_cases: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
