"""A DC path through tuning codes, so low codes start from the solved operating point of a high one."""
import re

SELECTS = [f"t{k}" for k in range(15)] + [f"b{k}" for k in range(6)]


def levels(code):
    """Select levels of a code, 0 or 1, in SELECTS order."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} outside 0 to 1023")
    return [int(code // 64 > k) for k in range(15)] + [code >> k & 1 for k in range(6)]


def select_sources(codes, control="vpath"):
    """Select pins driven from a swept control voltage: at control = k the pins read codes[k] exactly.

    Between two codes every changing select moves linearly, so each sweep point starts from the
    solved point before it.
    """
    if len(codes) < 1:
        raise ValueError("no codes")
    lines = []
    for index, name in enumerate(SELECTS):
        points = [levels(code)[index] for code in codes]
        expression = f"{points[0]}"
        for step in range(1, len(points)):
            change = points[step] - points[step - 1]
            if change:
                expression += f" + {change} * min(max(v({control}) - {step - 1}, 0), 1)"
        lines.append(f"B{name} {name}_path 0 V = {{vddd}} * ({expression})")
        lines.append(f"R{name} {name}_path {name} 1k")
    return "\n".join(lines)


def read_ascii_raw(path):
    """Variables of an ascii raw file, each a list of real values, by name."""
    text = open(path).read()
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "Values:" not in text:
        raise ValueError(f"{path}: not an ascii raw file")
    count, points = int(match.group(1)), int(match.group(2))
    header, values = text.split("Values:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[1], re.MULTILINE)
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names for {count} variables")
    numbers = values.split()
    # every point is its index followed by one value per variable
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
    table = {name: [] for name in names}
    for point in range(points):
        row = numbers[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise ValueError(f"{path}: point {row[0]} out of order")
        for name, value in zip(names, row[1:]):
            table[name].append(float(value))
    return table


def nodesets(table, point=-1, prefix="v(xdut."):
    """.nodeset lines for the node voltages under one instance at one point of a sweep."""
    lines = []
    for name, values in table.items():
        if name.startswith(prefix) and "#" not in name:
            lines.append(f".nodeset {name}={values[point]:.9g}")
    if not lines:
        raise ValueError("no node voltages")
    return "\n".join(lines)
