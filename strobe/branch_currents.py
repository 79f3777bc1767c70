"""Branch currents of the function bench against their design values.

The bench echoes one line a branch, "branch NAME CURRENT_UA DESIGN_UA", at balance. This step
reads them from the run's log and prints each error in percent and the largest magnitude as
branch_error_max_pct. A missing, repeated or unreadable branch line stops it with an error.
"""

import argparse
import math
import os
import sys
from pathlib import Path


def read_branches(text):
    branches = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "branch":
            continue
        if len(fields) != 4:
            raise ValueError(f"unreadable branch line: {line!r}")
        name = fields[1]
        try:
            current, design = float(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(f"unreadable branch line: {line!r}") from None
        if not (math.isfinite(current) and math.isfinite(design)) or design <= 0:
            raise ValueError(f"unusable branch line: {line!r}")
        if name in branches:
            raise ValueError(f"branch {name} printed twice")
        branches[name] = (current, design)
    return branches


def error_pct(current, design):
    return 100.0 * (current - design) / design


def worst(errors):
    """Name and error of the branch furthest from its design value."""
    if not errors:
        raise ValueError("no branch currents to judge")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", help="the deck's log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--branches", required=True, help="comma-separated names that must all be there")
    args = parser.parse_args(argv)

    log = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    branches = read_branches(log.read_text())

    wanted = [name for name in args.branches.split(",") if name]
    missing = [name for name in wanted if name not in branches]
    extra = [name for name in branches if name not in wanted]
    if missing or extra:
        raise SystemExit(f"branch lines missing {missing}, unexpected {extra}")

    errors = {}
    for name in wanted:
        current, design = branches[name]
        errors[name] = error_pct(current, design)
        print(f"err_{name}_pct = {errors[name]:.3f}")

    name, value = worst(errors)
    print(f"branch_error_max_pct = {abs(value):.3f}")
    print(f"worst branch: {name} at {value:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
