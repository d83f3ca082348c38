# ----------------------------------------------------------------------------
# bench_io.py    Error type and figure printing of the bench scripts
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.spice import SimulationError as BenchDataError  # noqa: E402,F401
from model.spice import read_figures, require_dc  # noqa: E402,F401


def check_log(path):
    """The deck's log, which must exist and show no transient operating point."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    return require_dc(path.read_text(errors="replace"), str(path))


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
