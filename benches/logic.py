#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import bench, logicsim  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(logicsim.PARAMS), help="folder of params_tt, _ss and _ff.json")
    parser.add_argument("--build", default=os.path.join(os.environ["SIGNOFF_DIR"], "logic")
                        if os.environ.get("SIGNOFF_DIR") else str(logicsim.BUILD))
    args = parser.parse_args()
    try:
        cases, figures, totals = logicsim.run_all(args.build, args.params)
    except logicsim.LogicSimError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, result in cases.items():
        detail = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                           for key, value in figures.get(name, {}).items())
        print(f"# {result:4s} {name}: {detail}")
    for name, value in totals.items():
        print(f"{name} = {value}")
    print(f"cpu_minutes = {bench.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
