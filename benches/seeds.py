"""Node voltages of a solved operating point, written as nodesets that seed the next one."""
import re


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
