#!/usr/bin/env python3
"""Refuse a run whose operating point or transient ngspice did not solve."""
import argparse
import os
import re
import sys
from pathlib import Path

# ngspice's notes for an operating point that Newton did not find, and for a stopped transient
FALLBACK = "Transient op started"
FINISHED = "Transient op finished successfully"
STOPPED = ("timestep too small", "Timestep too small")

# A bench that sets its own transient operating point (optran 0 0 0 ...) prints its length,
# for example "transient_op_16_s = 50e-3". Such an operating point skips Newton, so any
# stepping note before it marks ngspice's fallback instead.
REQUEST = re.compile(r"^transient_op_\w+_s = (\S+)\s*$", re.MULTILINE)
STEPPING = ("gmin stepping", "source stepping")


def count_failures(text):
    """Fallback operating points and stopped transients in an ngspice log."""
    fallbacks = text.count(FALLBACK)
    stops = sum(text.count(phrase) for phrase in STOPPED)
    return fallbacks, stops


def requested_lengths(text):
    """Lengths in seconds of the transient operating points that the bench asked for."""
    lengths = []
    for value in REQUEST.findall(text):
        try:
            length = float(value)
        except ValueError:
            raise ValueError(f"unreadable transient operating point length {value!r}") from None
        if not length > 0:
            raise ValueError(f"transient operating point length {value} is not positive")
        lengths.append(length)
    return lengths


def count_unrequested(text):
    """Transient operating points that are ngspice's fallback rather than the bench's own."""
    started = text.count(FALLBACK)
    if not requested_lengths(text):
        return started
    # Only those with no stepping anywhere before them count as asked for, and each must finish.
    unrequested = 0
    stepped = False
    for line in text.splitlines():
        if any(phrase in line for phrase in STEPPING):
            stepped = True
        elif FALLBACK in line and stepped:
            unrequested += 1
    unfinished = max(0, started - text.count(FINISHED))
    return unrequested + unfinished


def check_log(path):
    """Raise when the log is missing, empty, or records a fallback or a stop."""
    text = Path(path).read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: empty log")
    stops = count_failures(text)[1]
    fallbacks = count_unrequested(text)
    if fallbacks or stops:
        raise ValueError(f"{path}: {fallbacks} fallback operating points, {stops} stopped transients")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.log)
    try:
        check_log(path)
    except (OSError, ValueError) as error:
        print(f"converged: {error}", file=sys.stderr)
        return 1
    print("fallback_ops = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
