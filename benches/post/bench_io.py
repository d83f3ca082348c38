# ----------------------------------------------------------------------------
# bench_io.py    Error type and figure printing of the post scripts
# ----------------------------------------------------------------------------

import math
import sys


class BenchDataError(Exception):
    pass


def report(script, compute):
    """Print the figures as 'name = value', or the error; return the exit code."""
    try:
        values = compute()
    except BenchDataError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_figures(text, names):
    """Values printed as 'name = number' for each of the names."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2 or words[0].strip() not in names:
            continue
        name = words[0].strip()
        try:
            value = float(words[1])
        except ValueError:
            raise BenchDataError(f"{name} is garbled: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchDataError(f"{name} is not a number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchDataError(f"no value printed for {', '.join(missing)}")
    return found
