"""Logic bench in Icarus: the conversion logic against its reference model (tb_logic) and the reset
test (tb_logic_reset), each compiled and run in a temporary folder. Prints failures, checks and
unknown outputs as figures; exits non-zero when a bench does not build, crashes or reports nothing."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "rtl"
RTL = ROOT / "rtl" / "vco_mash_ctrl.sv"
BENCHES = ("tb_logic", "tb_logic_reset")


class BenchError(Exception):
    pass


def parse(bench, text):
    """Figures of one bench's output: checks and failures, and the unknown outputs it counted."""
    summary = re.findall(rf"^{bench}: (\d+) checks, (\d+) failures$", text, re.M)
    unknown = re.findall(rf"^{bench}: .*?(\d+) unknown outputs$", text, re.M)
    if len(summary) != 1 or len(unknown) != 1:
        raise BenchError(f"{bench} printed {len(summary)} summaries and {len(unknown)} unknown-output counts")
    checks, failures = (int(value) for value in summary[0])
    if checks == 0:
        raise BenchError(f"{bench} made no checks")
    figures = {"checks": checks, "failures": failures, "unknown_outputs": int(unknown[0])}
    cases = re.findall(rf"^{bench}: (\d+) reset cases", text, re.M)
    if cases:
        figures["reset_cases"] = int(cases[0])
    return figures


def run(bench, rtl, folder):
    target = Path(folder) / f"{bench}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(target),
                            str(BENCH_DIR / f"{bench}.sv"), str(rtl)],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise BenchError(f"{bench} does not compile:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(target)], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"{bench} stopped with code {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    sys.stderr.write("".join(line + "\n" for line in result.stdout.splitlines() if line.startswith("FAIL")))
    return parse(bench, result.stdout)


def figures_of(logic, reset):
    # every failed check of either bench fails the logic's bench row; the reset row counts
    # the reset test's unknown outputs
    return {
        "failures": logic["failures"] + reset["failures"],
        "checks": logic["checks"],
        "reset_checks": reset["checks"],
        "reset_failures": reset["failures"],
        "reset_cases": reset.get("reset_cases", 0),
        "unknown_outputs": reset["unknown_outputs"],
        "bench_unknown_outputs": logic["unknown_outputs"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    args = parser.parse_args(argv)
    try:
        if not args.rtl.is_file():
            raise BenchError(f"no RTL at {args.rtl}")
        with tempfile.TemporaryDirectory() as folder:
            logic, reset = [run(bench, args.rtl.resolve(), folder) for bench in BENCHES]
        if "reset_cases" not in reset:
            raise BenchError("tb_logic_reset printed no reset cases")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures_of(logic, reset).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
