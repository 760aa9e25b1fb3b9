import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vcomash import combine  # noqa: E402


class CpuError(ValueError):
    pass


def run_seconds(log):
    """ngspice's analysis CPU seconds, from the `rusage time` line of one run's log."""
    try:
        return combine.read_cpu_seconds(log)
    except combine.CodesError as error:
        raise CpuError(str(error)) from None


def command_minutes(log):
    """CPU a command bench prints of its own runs (`cpu_NAME_s = seconds`, `cpu_core_min = minutes`),
    in core-minutes, or None when it prints none."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise CpuError(f"{log}: {error.strerror}") from None
    found = re.findall(r"^(cpu_(?:\w+_s|core_min)) = (\S+)", text, re.M)
    if not found:
        return None
    minutes = 0.0
    for name, value in found:
        try:
            number = float(value)
        except ValueError:
            raise CpuError(f"{log}: {name} = {value} is not a number") from None
        if not math.isfinite(number) or number < 0:
            raise CpuError(f"{log}: {name} = {value}")
        minutes += number if name == "cpu_core_min" else number / 60
    return minutes


def bench_table(folder):
    """Runs, total and largest run in core-minutes for each bench under FOLDER/spec."""
    benches = sorted(path for path in (Path(folder) / "spec").glob("*") if path.is_dir())
    if not benches:
        raise CpuError(f"{folder}: no bench folders under spec/")
    table = {}
    for bench in benches:
        logs = sorted(bench.glob("*/run.log"))
        if not logs:
            commands = sorted(bench.glob("*/command.log"))
            if not commands:
                raise CpuError(f"{bench}: no run logs")
            minutes = [command_minutes(log) for log in commands]
            # a command bench that prints no CPU of its own runs is timed only in CI's total
            table[bench.name] = None if None in minutes else (len(minutes), sum(minutes), max(minutes))
            continue
        minutes = [run_seconds(log) / 60 for log in logs]
        table[bench.name] = (len(minutes), sum(minutes), max(minutes))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Core-minutes of each bench of a signoff run, from ngspice's logs and the CPU that command benches print.")
    parser.add_argument("folders", nargs="+", help="signoff output folders, e.g. build/signoff/vco_mash")
    args = parser.parse_args(argv)
    total = 0.0
    try:
        for folder in args.folders:
            for bench, row in bench_table(folder).items():
                if row is None:
                    print(f"{Path(folder).name} {bench}: command bench, not timed here")
                    continue
                runs, minutes, largest = row
                print(f"{Path(folder).name} {bench}: {runs} runs, {minutes:.1f} core-min, largest run {largest:.2f}")
                total += minutes
    except CpuError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(f"total of the timed benches: {total:.1f} core-min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
