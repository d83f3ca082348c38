# ----------------------------------------------------------------------------
# bench_io.py    Error type and figure printing of the post scripts
# ----------------------------------------------------------------------------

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
