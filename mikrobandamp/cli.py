import os
import sys
from pathlib import Path

from .ngspice_data import DataError


def input_file(explicit, default_name, run_dir):
    """Return an explicit path, or the default file name inside the run folder."""
    if explicit:
        return Path(explicit)
    if not run_dir:
        raise DataError(f"no path for {default_name}: give it explicitly or set SIGNOFF_DIR")
    return Path(run_dir) / default_name


def environment(name):
    """A variable that signoff sets for a command bench. A missing or empty one fails."""
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    return value


def run_dir(explicit, environ=None):
    environ = os.environ if environ is None else environ
    return explicit or environ.get("SIGNOFF_DIR")


def print_figures(figures, stream=None):
    stream = sys.stdout if stream is None else stream
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", file=stream)


def run(compute, program):
    """Print the figures from compute(), or an error and a non-zero status.

    Nothing is printed on stdout unless every figure was computed, so a
    partial result can never be read as a pass.
    """
    try:
        figures = compute()
    except (DataError, ValueError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
