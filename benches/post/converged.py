#!/usr/bin/env python3
"""Refuse a run whose operating point or transient ngspice did not solve."""
import argparse
import os
import sys
from pathlib import Path

# ngspice's notes for an operating point that Newton did not find, and for a stopped transient
FALLBACK = "Transient op started"
STOPPED = ("timestep too small", "Timestep too small")


def count_failures(text):
    """Fallback operating points and stopped transients in an ngspice log."""
    fallbacks = text.count(FALLBACK)
    stops = sum(text.count(phrase) for phrase in STOPPED)
    return fallbacks, stops


def check_log(path):
    """Raise when the log is missing, empty, or records a fallback or a stop."""
    text = Path(path).read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: empty log")
    fallbacks, stops = count_failures(text)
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
