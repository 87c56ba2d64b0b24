"""Shared command-line plumbing of the measurement scripts."""

import os
import sys

from .spicelog import LogError, SpiceLog, log_path


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def run(program, measure, argv=None, environ=None):
    """Read the log, compute every figure, then print them; nothing is printed on failure."""
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        log = SpiceLog.read(log_path(argv, environ))
        figures = measure(log)
    except (LogError, ValueError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0
