#!/usr/bin/env python3
import re
import sys
import tomllib

USAGE = "usage: report.py LIMITS_TOML RUN_NAME NETLIST TABLE_MD... > doc/crossings.rst"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
RULE = re.compile(r"^\|(\s*:?-{3,}:?\s*\|){8}$")


def refuse(message):
    print(f"report.py: {message}", file=sys.stderr)
    sys.exit(2)


def names_by_about(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        refuse(f"cannot read {path}: {error}")

    names = {}
    for spec in limits.get("spec", []):
        name, about = spec.get("name"), spec.get("about")
        if not isinstance(name, str) or not isinstance(about, str):
            refuse(f"{path}: a row without a name or an about text ({name})")
        if about in names:
            refuse(f"{path}: rows {names[about]} and {name} share the about text '{about}'")
        names[about] = name
    if not names:
        refuse(f"{path} holds no row")
    return names


def cells(line):
    text = line.strip()
    if len(text) < 2 or not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_table(path, names):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        refuse(f"cannot read {path}: {error}")

    # blank lines after the table are the only ones allowed
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[0].strip() != HEADER:
        refuse(f"{path} does not begin with the header {HEADER}")
    if len(lines) < 2 or not RULE.match(lines[1].strip()):
        refuse(f"{path} line 2 is not the header's rule of 8 cells")
    if len(lines) == 2:
        refuse(f"{path} holds no row")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        parts = cells(line)
        if parts is None or len(parts) != 8:
            count = "no" if parts is None else len(parts)
            refuse(f"{path} line {number} has {count} table cells, not 8: {line}")
        about, limit, worst, unit, where, _, _, status = parts
        if about not in names:
            refuse(f"{path} line {number}: no row of the limits has the text '{about}'")
        rows.append((names[about], limit, worst, unit, where, status, f"{path} line {number}"))
    return rows


def with_unit(figure, unit):
    return f"{figure} {unit}" if figure and unit else figure


def main(argv):
    if len(argv) < 5:
        refuse(USAGE)
    names = names_by_about(argv[1])
    run_name, netlist = argv[2], argv[3]

    rows, seen = [], {}
    for path in argv[4:]:
        for row in read_table(path, names):
            if row[0] in seen:
                refuse(f"{row[6]}: row {row[0]} is given a second time, first at {seen[row[0]]}")
            seen[row[0]] = row[6]
            rows.append(row)

    print("Crossing runs")
    print("=============")
    print()
    print(f"The binding rows' benches were run by ``crossings/run`` on {netlist} at the crossing corners of "
          f"``crossings/corners.toml``, in run {run_name}. "
          "Each row's limit, worst figure, the corner where it fell and its status are copied from the tables "
          "that ``signoff sim`` wrote for the run, in the order signoff wrote them. "
          "Stretch rows measured by the same benches are kept as signoff lists them, with (stretch) after their status.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    print("     - Worst")
    print("     - Where")
    print("     - Status")
    for name, limit, worst, unit, where, status, _ in rows:
        print(f"   * - {name}")
        for cell in (with_unit(limit, unit), with_unit(worst, unit), where, status):
            print(f"     - {cell}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
