import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vcomash import combine  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Mean combined code of the adc bench against its input, run in the bench's folder.")
    parser.add_argument("vin", nargs="?", type=float,
                        help="input in full-scale units; without it, the number in vin.txt "
                             "(the deck writes it: .csparam vin_fs={vin} and echo $&vin_fs > vin.txt)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="the run's folder, holding codes.txt and vin.txt (default $SIGNOFF_DIR, else here)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    try:
        vin = args.vin if args.vin is not None else combine.read_vin(folder / "vin.txt")
        rows = combine.read_codes(folder / "codes.txt")
        result = combine.code_error(rows, vin)
        cpu = combine.read_cpu_seconds(folder / "run.log")
    except combine.CodesError as error:
        print(f"adc_post: {error}", file=sys.stderr)
        return 1

    print(f"code_error_pct = {result.error_pct:.4f}")
    print(f"dsar_min = {result.dsar_range[0]}")
    print(f"dsar_max = {result.dsar_range[1]}")
    print(f"dvco_min = {result.dvco_range[0]}")
    print(f"dvco_max = {result.dvco_range[1]}")
    print(f"dsar_upper = {result.dsar_upper}")
    print(f"dsar_upper_share = {result.dsar_upper_share:.4f}")
    print(f"dvco_mean = {result.dvco_mean:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
