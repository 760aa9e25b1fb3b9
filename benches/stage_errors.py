import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vcomash import stage_errors  # noqa: E402


def report(label, folder):
    run = stage_errors.read_run(folder)
    result = stage_errors.stage_errors(run)
    print(f"== {label}: {folder}")
    for line in stage_errors.table_lines(result["table"]):
        print(line)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Stage errors of a piece run (piece_wave.txt, codes.txt, piece.txt, run.log): per "
                    "conversion and in rms. Given two runs, both side by side and what changed.")
    parser.add_argument("runs", nargs="+", metavar="RUN", help="one or two run folders")
    args = parser.parse_args(argv)
    if len(args.runs) > 2:
        parser.error("one or two run folders")

    try:
        results = [report(f"run {index + 1}", folder) for index, folder in enumerate(args.runs)]
        if len(results) == 1:
            for line in stage_errors.figure_lines(results[0]["figures"]):
                print(line)
            return 0
        lines, changes = stage_errors.comparison(*results)
    except stage_errors.StageError as error:
        print(f"stage_errors: {error}", file=sys.stderr)
        return 1
    print("== side by side")
    for line in lines:
        print(line)
    for index, result in enumerate(results):
        for line in stage_errors.figure_lines(result["figures"], prefix=f"run{index + 1}."):
            print(line)
    for line in stage_errors.figure_lines(changes, prefix="change."):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
