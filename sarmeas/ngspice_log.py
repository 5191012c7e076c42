# ==============================================================================
# ngspice_log.py         named values printed by an ngspice run
# ==============================================================================

import math
import os
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED_LINE = re.compile(r"^\s*\.meas\w*\s+\w+\s+([A-Za-z_]\w*)\s.*failed!", re.IGNORECASE)
FATAL_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                        r"undefined parameter|no such command|not a valid .* line|failed to load|cannot open shared",
                        re.IGNORECASE | re.MULTILINE)


class LogError(Exception):
    """The run's log is missing, or lacks a value that the measurement needs."""


def read_values(text):
    """{name: last value} of every 'name = number' line; a failed measure maps to nan."""
    values = {}
    for line in text.splitlines():
        if match := VALUE_LINE.match(line):
            values[match[1].lower()] = float(match[2])
        elif match := FAILED_LINE.match(line):
            values[match[1].lower()] = math.nan
    return values


def run_log(folder=None):
    """Text of run.log in the bench's run folder ($SIGNOFF_DIR unless given)."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("SIGNOFF_DIR is not set, so there is no run folder to read")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise LogError(f"{path} does not exist")
    return path.read_text(errors="replace")


def need(values, *names):
    """The named values in order; a missing or unparsed one raises LogError."""
    found = []
    for name in names:
        if name.lower() not in values:
            raise LogError(f"the log has no line '{name} = number'")
        found.append(values[name.lower()])
    return found


def checked_values(text, *names):
    """The named values of a finished run, in order. An error line in the log,
    a missing or unparsed value, or a measure that found nothing raises LogError."""
    if match := FATAL_LINE.search(text):
        raise LogError(f"the log reports '{match.group(0).strip()}'")
    found = need(read_values(text), *names)
    if missed := [name for name, value in zip(names, found) if math.isnan(value)]:
        raise LogError(f"the measure {', '.join(missed)} found nothing")
    return found
