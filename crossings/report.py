#!/usr/bin/env python3
"""Worst figure of each row over the crossing runs, as an rst table.

usage: report.py LIMITS_TOML CORNERS_TOML RUN_NAME VALUES_CSV... > doc/crossings.rst
Exits 1 when a row is missed or a corner gave no value, 2 on input it cannot read.
"""
import csv
import math
import sys
import tomllib


def refuse(message):
    print(f"report.py: {message}", file=sys.stderr)
    sys.exit(2)


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        refuse(f"cannot read {path}: {error}")


def load_values(paths, rows, corners):
    """a sampled row's place reads 'CORNER, sigma of N samples'"""
    values, netlists = {}, set()
    for path in paths:
        try:
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                    refuse(f"{path} has no row, where and value columns")
                for line, record in enumerate(reader, start=2):
                    row, where = record["row"], (record["where"] or "").split(", ")[0]
                    if row not in rows:
                        continue
                    netlists.add(record.get("netlist") or "unnamed")
                    if where not in corners:
                        refuse(f"{path} line {line}: corner '{where}' is not a crossing corner")
                    try:
                        value = float(record["value"])
                    except (TypeError, ValueError):
                        refuse(f"{path} line {line}: value '{record['value']}' is not a number")
                    if not math.isfinite(value):
                        refuse(f"{path} line {line}: value '{record['value']}' is not finite")
                    if (row, where) in values:
                        refuse(f"{path} line {line}: a second value for {row} at {where}")
                    values[(row, where)] = value
        except OSError as error:
            refuse(f"cannot read {path}: {error}")
    return values, netlists


def worst(spec, readings):
    """readings: (corner, value) in corner order; the first of equal values wins"""
    if "min" in spec:
        return min(readings, key=lambda item: item[1])
    return max(readings, key=lambda item: item[1])


def missed(spec, value):
    if "min" in spec and value < spec["min"]:
        return True
    return "max" in spec and value > spec["max"]


def main(argv):
    if len(argv) < 5:
        refuse("usage: report.py LIMITS_TOML CORNERS_TOML RUN_NAME VALUES_CSV...")
    limits, crossing, run_name, value_paths = load_toml(argv[1]), load_toml(argv[2]), argv[3], argv[4:]

    corners = [corner["name"] for corner in crossing.get("corner", [])]
    if not corners:
        refuse(f"{argv[2]} names no corner")
    specs = [spec for spec in limits.get("spec", []) if not spec.get("stretch", False)]
    if not specs:
        refuse(f"{argv[1]} holds no binding row")
    for spec in specs:
        if ("min" in spec) == ("max" in spec):
            refuse(f"row {spec.get('name')} has neither or both of min and max")
    values, netlists = load_values(value_paths, {spec["name"] for spec in specs}, set(corners))

    table, problems = [], []
    for spec in specs:
        name = spec["name"]
        readings = [(corner, values[(name, corner)]) for corner in corners if (name, corner) in values]
        absent = [corner for corner in corners if (name, corner) not in values]
        if not readings:
            problems.append(f"{name}: no value at any crossing corner")
            table.append((name, spec, None, None, 0, 0))
            continue
        corner, value = worst(spec, readings)
        outside = [where for where, reading in readings if missed(spec, reading)]
        for where in outside:
            problems.append(f"{name} missed at {where}: {values[(name, where)]:.6g} {spec.get('unit', '')}".rstrip())
        if absent:
            problems.append(f"{name}: no value at {len(absent)} corners, first {absent[0]}")
        table.append((name, spec, corner, value, len(readings), len(outside)))

    print("Crossing runs")
    print("=============")
    print()
    if netlists == {"layout"}:
        where = "on the RC-extracted netlist"
    else:
        where = "on the netlists signoff names " + (", ".join(sorted(netlists)) or "none")
    print(f"Written by crossings/report.py, which crossings/run calls, from run {run_name}, {where}, {len(corners)} crossing corners.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    print("     - Worst")
    print("     - Corner")
    print("     - Corners with a value")
    print("     - Outside the limit")
    for name, spec, corner, value, count, outside in table:
        bound = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
        unit = spec.get("unit", "")
        print(f"   * - {name}")
        print(f"     - {bound} {unit}".rstrip())
        print(f"     - {value:.6g} {unit}".rstrip() if value is not None else "     - none")
        print(f"     - {corner or 'none'}")
        print(f"     - {count} of {len(corners)}")
        print(f"     - {outside}")
    print()
    if problems:
        print("Misses:")
        print()
        for problem in problems:
            print(f"- {problem}")
    else:
        print("Every binding row is met at every crossing corner that was run.")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
