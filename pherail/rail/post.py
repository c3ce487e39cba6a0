import argparse
import json
import math
import os
import sys


class PostError(Exception):
    """A model figure that can't be printed for this run."""


def figures(path, keys, environ=os.environ):
    """(name, value) of each key for the run's process corner and temperature."""
    process, temp = environ.get("SIGNOFF_PROCESS"), environ.get("SIGNOFF_TEMP")
    if not process or not temp:
        raise PostError("SIGNOFF_PROCESS and SIGNOFF_TEMP must be set by signoff")
    try:
        degrees = float(temp)
    except ValueError:
        raise PostError(f"SIGNOFF_TEMP {temp!r} is not a number") from None
    if not degrees.is_integer():
        raise PostError(f"SIGNOFF_TEMP {temp} is not a whole degree, and the model has whole degrees only")

    try:
        table = json.loads(open(path).read())
    except OSError as error:
        raise PostError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise PostError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None

    row = table.get(process, {}) if isinstance(table, dict) else {}
    row = row.get(str(int(degrees))) if isinstance(row, dict) else None
    if not isinstance(row, dict):
        raise PostError(f"{path} has no figures for {process} at {int(degrees)} C")
    result = []
    for key in keys:
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PostError(f"{path} has no number {key} for {process} at {int(degrees)} C")
        result.append((key, float(value)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.rail.post",
                                     description="Print the hand model's figures for a signoff run's corner.")
    parser.add_argument("file", help="the model figures that pherail rail writes, NAME.model.json")
    parser.add_argument("keys", nargs="+")
    args = parser.parse_args(argv)
    try:
        rows = figures(args.file, args.keys)
    except PostError as error:
        print(f"pherail.rail.post: {error}", file=sys.stderr)
        return 2
    for key, value in rows:
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
