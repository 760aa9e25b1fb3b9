import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from vcomash import chain  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor runs of the model bench at the corner that signoff sets.")
    parser.add_argument("--reltol", type=float, help="the chain deck's reltol, in place of its own")
    args = parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"model_chain_run: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        results = chain.measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                os.environ["SIGNOFF_NETLIST"], args.reltol)
    except chain.ChainError as error:
        print(f"model_chain_run: {error}", file=sys.stderr)
        return 1
    for name, (value, source) in results.items():
        print(f"{name} = {value:.6g}  ({source})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
