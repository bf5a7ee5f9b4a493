#!/usr/bin/env python3
"""Merge parallel MOS fingers and parallel capacitors in Magic's flat extraction of a cell."""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


def value(text):
    """A SPICE number with an optional scale letter."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def params(words):
    """key=value words as an ordered dict of strings."""
    result = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"expected key=value, got {word!r}")
        key, text = word.split("=", 1)
        result[key.lower()] = text
    return result


# Couplings under 0.1 fF hold under 1 % of gm_cell's wiring capacitance. With them in, the
# sparse solver picks poor pivots and the operating point spends minutes in gmin stepping.
MIN_CAP = 0.1e-15


def schematic_names(lines, cell):
    """Instance names of the cell's MOS devices in the schematic, by nets and length."""
    names = {}
    inside = False
    for line in lines:
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx" and len(words) >= 6 and words[5] in MOS_MODELS:
            values = params(words[6:])
            key = device_key(words[5], words[1], words[2], words[3], words[4], values["l"])
            names[key] = None if key in names else words[0]
    return {key: name for key, name in names.items() if name}


def device_key(model, drain, gate, source, bulk, length):
    """Nets and length that name one device, drain and source either way round."""
    return (model, frozenset((drain.lower(), source.lower())), gate.lower(), bulk.lower(), value(length))


def merge(lines, min_cap=MIN_CAP, names=None):
    """The merged netlist as a list of lines, and counts of devices before and after.

    Fingers that share all four nets, the model, W and L become one device with ng fingers, its
    source and drain areas summed on the side that each finger's drain faces.
    """
    out = []
    mos = {}
    caps = {}
    order = []
    counts = {"mos_in": 0, "mos_out": 0, "cap_in": 0, "cap_out": 0, "farad_in": 0.0, "farad_out": 0.0}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            order.append(("line", line))
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6 and words[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model = words[:6]
            values = params(words[6:])
            for key in ("w", "l") + AREAS:
                if key not in values:
                    raise ValueError(f"{name}: no {key}")
                value(values[key])
            if values.get("ng", values.get("nf", "1")) != "1":
                raise ValueError(f"{name}: already has several fingers")
            counts["mos_in"] += 1
            key = (model, frozenset((drain, source)), gate, bulk, values["w"], values["l"])
            if key not in mos:
                mos[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                            "params": values, "fingers": 0, "sums": dict.fromkeys(AREAS, 0.0)}
                order.append(("mos", key))
            entry = mos[key]
            entry["fingers"] += 1
            same = drain == entry["nets"][0]
            for side in ("d", "s"):
                target = side if same else ("s" if side == "d" else "d")
                entry["sums"]["a" + target] += value(values["a" + side])
                entry["sums"]["p" + target] += value(values["p" + side])
            continue
        if kind == "C" and len(words) == 4:
            counts["cap_in"] += 1
            key = frozenset((words[1], words[2]))
            if len(key) == 1:
                continue
            if key not in caps:
                caps[key] = {"name": words[0], "nets": (words[1], words[2]), "value": 0.0}
                order.append(("cap", key))
            caps[key]["value"] += value(words[3])
            counts["farad_in"] += value(words[3])
            continue
        order.append(("line", line))

    for kind, item in order:
        if kind == "cap" and caps[item]["value"] < min_cap:
            continue
        if kind == "line":
            out.append(item)
        elif kind == "mos":
            entry = mos[item]
            if names:
                drain, gate, source, bulk = entry["nets"]
                key = device_key(entry["model"], drain, gate, source, bulk, entry["params"]["l"])
                entry["name"] = names.pop(key, entry["name"])
            fingers = entry["fingers"]
            width = value(entry["params"]["w"]) * fingers
            extra = {k: v for k, v in entry["params"].items() if k not in ("w", "l", "ng", "nf") + AREAS}
            words = [entry["name"], *entry["nets"], entry["model"], f"w={width:.6g}", f"l={entry['params']['l']}",
                     f"ng={fingers}"]
            words += [f"{key}={entry['sums'][key]:.6g}" for key in AREAS]
            words += [f"{key}={text}" for key, text in extra.items()]
            out.append(" ".join(words))
            counts["mos_out"] += 1
        else:
            entry = caps[item]
            out.append(f"{entry['name']} {entry['nets'][0]} {entry['nets'][1]} {entry['value']:.6g}")
            counts["cap_out"] += 1
            counts["farad_out"] += entry["value"]
    return out, counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="take the instance names from this netlist, so that benches can probe devices")
    parser.add_argument("--cell", default="gm_cell")
    args = parser.parse_args()
    try:
        lines = Path(args.source).read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{args.source}: no .subckt")
        names = schematic_names(Path(args.schematic).read_text().splitlines(), args.cell) if args.schematic else None
        if names is not None and not names:
            raise ValueError(f"{args.schematic}: no MOS devices in {args.cell}")
        merged, counts = merge(lines, names=names)
        if counts["mos_in"] == 0:
            raise ValueError(f"{args.source}: no MOS devices")
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text("\n".join(merged) + "\n")
    print(f"merge_fingers: {counts['mos_in']} fingers into {counts['mos_out']} devices, "
          f"{counts['cap_in']} capacitors into {counts['cap_out']} "
          f"({1e15 * counts['farad_out']:.0f} of {1e15 * counts['farad_in']:.0f} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
