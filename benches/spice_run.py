"""Running ngspice from a command bench: the kit's OSDI models and one deck a step."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
import converged  # noqa: E402

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
OPTIONS = "method=gear reltol=1e-4"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def prepare(folder):
    """Write the .spiceinit that loads the kit's compiled models, and return the deck fields."""
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {pdk}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "root": Path.cwd(), "pdk": pdk, "options": OPTIONS}


def run(folder, name, deck):
    """Run one deck in the bench's folder; a non-zero exit or a fatal error fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, ROOT=str(Path.cwd()))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "fatal error" in log:
        raise RuntimeError(f"ngspice {name} failed (exit {result.returncode}), see {folder / name}.log")
    fallbacks, stops = converged.count_failures(log)
    if fallbacks or stops:
        raise RuntimeError(f"ngspice {name}: {fallbacks} fallback operating points and {stops} stopped "
                           f"transients, see {folder / name}.log")
    return log


def read_figures(text, names):
    """Figures printed as 'name = number'; every name asked for must appear once, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)}: not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))
    return found


def guard(name, main):
    """Run a bench's main; a failed simulation or a missing figure exits non-zero with the reason."""
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(1)
