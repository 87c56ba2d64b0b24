"""Read the figures that an ngspice bench prints as `name = value` lines."""

import math
import re
from pathlib import Path

END_NAME = "bench_complete"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")

# ngspice failures that void a run, matched per line
FAILURE_LINES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\b.*\bfailed\b", re.IGNORECASE),
]


class LogError(ValueError):
    """The log is missing, truncated, garbled or reports a failed run."""


def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"value {text!r} is not finite")
    return value


class SpiceLog:
    def __init__(self, text, source="log"):
        self.source = source
        self.raw = {}
        self.lines = {}
        self._check_failures(text)

        for number, line in enumerate(text.splitlines(), start=1):
            match = FIGURE_LINE.match(line)
            if match:
                name = match.group(1).lower()
                self.raw[name] = match.group(2)
                self.lines[name] = number

        if END_NAME not in self.raw:
            raise LogError(f"{source}: no '{END_NAME} = 1' line, the run was cut short")
        if self._number(END_NAME) != 1:
            raise LogError(f"{source}: '{END_NAME}' is {self.raw[END_NAME]}, not 1")

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            text = path.read_text(errors="replace")
        except FileNotFoundError:
            raise LogError(f"{path}: no such log") from None
        except OSError as error:
            raise LogError(f"{path}: cannot read ({error.strerror})") from None
        return cls(text, source=str(path))

    def _check_failures(self, text):
        for number, line in enumerate(text.splitlines(), start=1):
            for pattern in FAILURE_LINES:
                if pattern.search(line):
                    raise LogError(f"{self.source}:{number}: ngspice reports a failure: {line.strip()}")

    def _number(self, name):
        try:
            return parse_number(self.raw[name])
        except LogError as error:
            raise LogError(f"{self.source}:{self.lines[name]}: {name}: {error}") from None

    def __contains__(self, name):
        return name.lower() in self.raw

    def names(self):
        return list(self.raw)

    def get(self, name):
        key = name.lower()
        if key not in self.raw:
            raise LogError(f"{self.source}: '{name}' was not printed")
        return self._number(key)

    def many(self, *names):
        return [self.get(name) for name in names]

    def series(self, prefix):
        """Values of PREFIX1, PREFIX2, ... keyed by index; the indices must run from 1 without a gap."""
        pattern = re.compile(re.escape(prefix.lower()) + r"(\d+)$")
        found = {}
        for name in self.raw:
            match = pattern.match(name)
            if match:
                index = int(match.group(1))
                if index in found:
                    raise LogError(f"{self.source}: point {index} of '{prefix}' is printed under two names")
                found[index] = self._number(name)
        if found and sorted(found) != list(range(1, len(found) + 1)):
            raise LogError(f"{self.source}: points of '{prefix}' are not numbered 1..{len(found)}: {sorted(found)}")
        return dict(sorted(found.items()))


def log_path(argv, environ):
    if argv:
        return Path(argv[0])
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("no log given, and SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"
