#!/usr/bin/env python3
"""List the largest device shares of the integrated output noise."""
import argparse
import math
import os
import re
import sys

LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")   # some ngspice names hold spaces ("... 1/f noise")


def read_parts(path):
    """Return {name: integrated rms volts} for every onoise_ entry but the total."""
    parts = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
            if math.isnan(value) or value < 0:
                raise ValueError(f"{path}:{number}: bad noise value {text!r}")
            if name.startswith("onoise_") and name != "onoise_total":
                parts[name[len("onoise_"):]] = value
    if not parts:
        raise ValueError(f"{path}: no device noise entries")
    return parts


def largest(parts, count):
    return sorted(parts.items(), key=lambda item: item[1], reverse=True)[:count]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="noise_parts.txt")
    parser.add_argument("--count", type=int, default=8)
    args = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        parts = read_parts(path)
    except (OSError, ValueError) as error:
        print(f"noise_top: {error}", file=sys.stderr)
        return 1
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    print(f"largest noise contributions, of {total * 1e6:.1f} uV rms summed in power:")
    for name, value in largest(parts, args.count):
        print(f"  {name:<48s} {value * 1e6:8.2f} uV  {100 * value ** 2 / total ** 2:5.1f} % of power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
