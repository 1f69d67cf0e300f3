#!/usr/bin/env python3
import os
import re
import sys
import tomllib

USAGE = "usage: report.py LIMITS_TOML RUN_NAME NETLIST TABLE_MD... > doc/crossings.rst"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
RULE = re.compile(r"^\|(\s*:?-{3,}:?\s*\|){8}$")
NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")
BOUND = re.compile(r"^at (least|most) ([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$")
VERDICT = re.compile(r"^(met|missed|not measured)(?: |$)")
SAMPLE_RUN = re.compile(r"_sample_[0-9]+$")


def refuse(message):
    print(f"report.py: {message}", file=sys.stderr)
    sys.exit(2)


def rows_by_about(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        refuse(f"cannot read {path}: {error}")

    rows = {}
    for spec in limits.get("spec", []):
        name, about = spec.get("name"), spec.get("about")
        if not isinstance(name, str) or not isinstance(about, str):
            refuse(f"{path}: a row without a name or an about text ({name})")
        if about in rows:
            refuse(f"{path}: rows {rows[about]['name']} and {name} share the about text '{about}'")
        if not isinstance(spec.get("figure"), str):
            refuse(f"{path}: row {name} has no figure")
        for key in ("min", "max"):
            if key in spec and (isinstance(spec[key], bool) or not isinstance(spec[key], (int, float))):
                refuse(f"{path}: row {name} has {key} = {spec[key]!r}, not a number")
        rows[about] = spec
    if not rows:
        refuse(f"{path} holds no row")
    return rows


def bench_of(spec):
    return spec["figure"].split(".")[0]


# the benches run in a folder, each with its kinds of run: at a corner, over samples
def runs_beside(folder):
    runs = {}
    try:
        benches = [entry for entry in os.scandir(folder) if entry.is_dir()]
    except OSError:
        return runs
    for bench in benches:
        for run in os.scandir(bench.path):
            if run.is_dir():
                kind = "samples" if SAMPLE_RUN.search(run.name) else "corners"
                runs.setdefault(bench.name, set()).add(kind)
    return runs


def bounds(limit):
    found = {}
    for part in limit.split(","):
        match = BOUND.match(part.strip())
        if not match or match[1] in found:
            return None
        found["min" if match[1] == "least" else "max"] = float(match[2])
    return found


def check_cells(where, spec, limit, worst, unit, corner, least, greatest, status):
    name = spec["name"]
    found = bounds(limit)
    if found is None:
        refuse(f"{where}: row {name} has the limit '{limit}', which does not read as at least or at most a number")
    specified = {key: float(spec[key]) for key in ("min", "max") if key in spec}
    if found != specified:
        wanted = ", ".join(f"{key} {spec[key]}" for key in ("min", "max") if key in spec)
        refuse(f"{where}: row {name} has the limit '{limit}', not the specification's {wanted}")
    if unit != spec.get("unit", ""):
        refuse(f"{where}: row {name} has the unit '{unit}', not the specification's '{spec.get('unit', '')}'")

    verdict = VERDICT.match(status)
    if not verdict:
        refuse(f"{where}: row {name} has the status '{status}', not met, missed or not measured")
    for key, cell in (("worst", worst), ("least", least), ("greatest", greatest), ("where", corner)):
        if verdict[1] == "not measured":
            if cell:
                refuse(f"{where}: row {name} is not measured, yet its {key} cell holds '{cell}'")
        elif key == "where":
            if not cell:
                refuse(f"{where}: row {name} is {status} with no corner where it fell")
        elif not NUMBER.match(cell):
            refuse(f"{where}: row {name} has the {key} figure '{cell}', not a number")


def cells(line):
    text = line.strip()
    if len(text) < 2 or not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_table(path, specs):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        refuse(f"cannot read {path}: {error}")
    runs = runs_beside(os.path.dirname(path))
    if not runs:
        refuse(f"{path} has no bench run beside it, so its rows cannot be held to the run")

    # rows of the benches that ran, a sampled row only where samples ran
    expected = {}
    for spec in specs.values():
        kind = "samples" if "samples" in spec else "corners"
        if kind in runs.get(bench_of(spec), ()):
            expected[spec["name"]] = bench_of(spec)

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
        where = f"{path} line {number}"
        parts = cells(line)
        if parts is None or len(parts) != 8:
            count = "no" if parts is None else len(parts)
            refuse(f"{path} line {number} has {count} table cells, not 8: {line}")
        about, limit, worst, unit, corner, least, greatest, status = parts
        if about not in specs:
            refuse(f"{where}: no row of the limits has the text '{about}'")
        spec = specs[about]
        if spec["name"] not in expected:
            kind = "over mismatch samples" if "samples" in spec else "at a corner"
            refuse(f"{where}: row {spec['name']} needs a run of the {bench_of(spec)} bench {kind}, "
                   "and none is beside the table")
        check_cells(where, spec, limit, worst, unit, corner, least, greatest, status)
        rows.append((spec["name"], limit, worst, unit, corner, status, where))

    # signoff writes every row of each bench it ran, measured or not, and a table cut short would read as a
    # shorter specification
    written = {row[0] for row in rows}
    missing = [f"{name} ({bench})" for name, bench in expected.items() if name not in written]
    if missing:
        refuse(f"{path} lacks rows of the benches run beside it: {', '.join(missing)}")
    return rows


def with_unit(figure, unit):
    return f"{figure} {unit}" if figure and unit else figure


def main(argv):
    if len(argv) < 5:
        refuse(USAGE)
    specs = rows_by_about(argv[1])
    run_name, netlist = argv[2], argv[3]

    rows, seen = [], {}
    for path in argv[4:]:
        for row in read_table(path, specs):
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
