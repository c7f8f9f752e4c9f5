"""Crossings table from signoff sim runs."""

import csv
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
EXTRACTED_MARK = "extracted by Magic"
SCHEMATIC_WORDS = " on the schematic"


class RunError(Exception):
    pass


def progress(message):
    print(f"crossings: {message}", file=sys.stderr)


def read_config(path, seen=()):
    """Return the [[corner]] and [[spec]] tables of a configuration and of every file it includes."""
    path = pathlib.Path(path)
    if path.resolve() in seen:
        return [], []
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from error
    included = config.get("include", [])
    corners, rows = [], []
    for other in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(other, (*seen, path.resolve()))
        corners += more_corners
        rows += more_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


def split_table_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_table(path):
    """Return the limit and status of each row of spec/table.md, in order."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER:
        raise RunError(f"{path}: header is not {TABLE_HEADER!r}")
    entries = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_table_line(line)
        if len(cells) != 8:
            raise RunError(f"{path}:{number}: expected 8 cells, found {len(cells)}")
        entries.append({"about": cells[0], "limit": cells[1], "status": cells[7]})
    return entries


def read_values(path):
    """Return (where, value, unit) of each row name in spec/values.csv."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path}: header is not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise RunError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
            try:
                value = float(fields[2])
            except ValueError as error:
                raise RunError(f"{path}:{number}: unparsable value {fields[2]!r}") from error
            values.setdefault(fields[0], []).append((fields[1], value, fields[3]))
    return values


def read_run(folder, config, bench, corner):
    name = f"{bench}_{corner}"
    logs = folder / "logs"
    run = {"name": name, "config": config, "bench": bench, "corner": corner, "rows": [], "faults": []}

    # command and exit status that make recorded
    for suffix in ("cmd", "status", "log"):
        if not (logs / f"{name}.{suffix}").is_file():
            raise RunError(f"{name}: the run was not made ({logs / f'{name}.{suffix}'} is missing)")
    run["command"] = (logs / f"{name}.cmd").read_text().strip()
    fields = (logs / f"{name}.status").read_text().split()
    if len(fields) != 3 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
        raise RunError(f"{name}: unreadable status {' '.join(fields)!r}")
    run["exit"], run["start"], run["end"] = map(int, fields)
    log = (logs / f"{name}.log").read_text(errors="replace")
    if run["exit"] not in (0, 1):
        last = log.strip().splitlines()[-1:] or ["no output"]
        raise RunError(f"{name}: signoff sim exit {run['exit']} ({last[0]})")
    if "Not a sign-off." not in log:
        raise RunError(f"{name}: signoff sim did not finish (no 'Not a sign-off.' line in its log)")

    # out_core simulated from its extraction, as signed off
    netlist = folder / name / "netlists" / "out_core.spice"
    if not netlist.is_file() or EXTRACTED_MARK not in netlist.read_text(errors="replace"):
        raise RunError(f"{name}: {netlist} is not Magic's extraction of out_core")

    # rows as signoff printed them, matched to its table and values
    printed = [ROW_LINE.match(line) for line in log.splitlines()]
    printed = [match.groups() for match in printed if match]
    table = read_table(folder / name / "spec" / "table.md")
    values = read_values(folder / name / "spec" / "values.csv")
    if len(printed) != len(table):
        raise RunError(f"{name}: the log names {len(printed)} rows and spec/table.md holds {len(table)}")
    for (row, status, text), entry in zip(printed, table):
        if status != entry["status"].removesuffix(" (stretch)"):
            raise RunError(f"{name}: row {row} is {status!r} in the log and {entry['status']!r} in spec/table.md")
        found = values.get(row, [])
        if not found and not status.startswith("not measured"):
            raise RunError(f"{name}: row {row} is {status!r} with no value in spec/values.csv")
        run["rows"].append({"row": row, "limit": entry["limit"], "status": entry["status"],
                            "values": found, "fault": "" if found else text})
    unknown = set(values) - {row["row"] for row in run["rows"]}
    if unknown:
        raise RunError(f"{name}: spec/values.csv holds rows that the log does not name: {', '.join(sorted(unknown))}")

    # runs that ngspice or the bench's script could not finish
    for line in log.splitlines():
        summary = re.match(rf"^{re.escape(bench)} [^:]+: (.*)$", line)
        if summary and not re.match(r"\w+=", summary.group(1)):
            run["faults"].append(line.strip())
    if not run["rows"]:
        raise RunError(f"{name}: signoff judged no row")
    progress(f"{name}: exit {run['exit']}, {len(run['rows'])} rows, {run['end'] - run['start']} s")
    return run


def git(*words):
    result = subprocess.run(["git", *words], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def stamp(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def number(value):
    return f"{value:.4g}"


def cell_text(row):
    status = row["status"].replace(SCHEMATIC_WORDS, "")
    if not row["values"]:
        return f"no value ({status})"
    worst = row["values"][0]
    return f"{number(worst[1])} {worst[2]}".strip() + f", {status}"


def conditions(row):
    """The at-conditions of a row, from where signoff ran it."""
    return sorted({" ".join(where.split()[1:]) for where, _, _ in row["values"]} - {""})


def write_document(path, folder, runs, problems, corners, specified, make_runs):
    crossings = list(dict.fromkeys(corner for _, _, corner in make_runs))
    benches = list(dict.fromkeys((config, bench) for config, bench, _ in make_runs))
    commit = git("rev-parse", "HEAD") or "unknown"
    dirty = " with uncommitted changes" if git("status", "--porcelain") else ""
    starts = [run["start"] for run in runs.values()]
    ends = [run["end"] for run in runs.values()]
    when = "no run finished"
    if starts:
        when = f"from {stamp(min(starts))} to {stamp(max(ends))}"

    lines = [
        "# Crossings of the specified ranges",
        "",
        "This file is generated by `make crossings` (blue_ladder/crossings.py) from the runs in "
        "build/crossings. Run `make crossings` again rather than editing it.",
        "",
        f"The runs were made on commit {commit}{dirty}, {when}.",
        "",
        "Each block's shortest bench was run once at each crossing below, outside CI, with out_core "
        "extracted from its layout (capacitance only) and every other cell from its schematic. "
        "signoff judged every row of the bench at the crossing, and the limits and the words "
        "met, missed and not measured are its own. It words the driver's rows \"on the schematic\" "
        "because the cells other than out_core are schematics, and this table leaves those words out.",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors | vanode (V) |",
        "|---|---|---|---|---|---|",
    ]
    for name in crossings:
        corner = corners.get(name)
        if corner is None:
            lines.append(f"| {name} | not in the configuration | | | | |")
            continue
        vanode = corner.get("params", {}).get("vanode", "")
        lines.append(f"| {name} | {corner.get('process', '')} | {corner.get('vdd', '')} | {corner.get('temp', '')} "
                     f"| {corner.get('res', 'typical')}, {corner.get('cap', 'typical')} | {vanode} |")

    lines += [
        "",
        "## Results",
        "",
        "Each cell gives the value and signoff's status. A row marked with an asterisk is specified at "
        "fewer corners (listed below the table), so its status at a crossing is for information only.",
        "",
        "| Bench | Row | Limit | " + " | ".join(crossings) + " |",
        "|---|---|---|" + "---|" * len(crossings),
    ]
    for config, bench in benches:
        order, labels = [], {}
        for corner in crossings:
            run = runs.get((config, bench, corner))
            for row in run["rows"] if run else []:
                if row["row"] not in order:
                    order.append(row["row"])
                if row["values"] and conditions(row):
                    labels[row["row"]] = f"{row['row']} ({', '.join(conditions(row))})"
        if not order:
            lines.append(f"| {bench} | no row could be read | | " + " | ".join("no run" for _ in crossings) + " |")
            continue
        for row_name in order:
            label = labels.get(row_name, row_name) + (" *" if row_name in specified else "")
            limit, cells = "", []
            for corner in crossings:
                run = runs.get((config, bench, corner))
                match = [row for row in run["rows"] if row["row"] == row_name] if run else []
                if run is None:
                    cells.append("run not made or read")
                elif not match:
                    cells.append("not judged")
                else:
                    limit = limit or match[0]["limit"]
                    cells.append(cell_text(match[0]))
            lines.append(f"| {bench} | {label} | {limit} | " + " | ".join(cells) + " |")

    shown = {row["row"] for run in runs.values() for row in run["rows"]}
    bound = {name: corner_names for name, corner_names in specified.items() if name in shown}
    if bound:
        lines += ["", "Rows specified at fewer corners:", ""]
        for name, corner_names in bound.items():
            lines.append(f"- {name}: {', '.join(corner_names)}")

    lines += ["", "## Runs that gave no value", ""]
    empty = [(run["name"], row["row"], row["fault"]) for run in runs.values() for row in run["rows"] if not row["values"]]
    faults = [(run["name"], fault) for run in runs.values() for fault in run["faults"]]
    if not empty and not faults and not problems:
        lines.append("Every run finished and gave a value for every row.")
    for name, row, fault in empty:
        lines.append(f"- {name}, row {row}: {fault}")
    for name, fault in faults:
        lines.append(f"- {name}: {fault}")
    for problem in problems:
        lines.append(f"- could not be made or read: {problem}")

    lines += [
        "",
        "## Runs",
        "",
        "make ran the commands below, at most three at a time, and each run used one ngspice process at a time (-j 1).",
        "",
        "| Run | Exit | Wall time (s) |",
        "|---|---|---|",
    ]
    for config, bench, corner in make_runs:
        run = runs.get((config, bench, corner))
        if run is None:
            lines.append(f"| {bench}_{corner} | not made or read | |")
        else:
            lines.append(f"| {run['name']} | {run['exit']} | {run['end'] - run['start']} |")
    lines += ["", "```", "make crossings"]
    lines += [run["command"] for run in runs.values()]
    lines += [" ".join(["python3 -m blue_ladder.crossings", str(folder), str(path),
                        *(":".join(run) for run in make_runs)]), "```", ""]
    path.write_text("\n".join(lines))


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python3 -m blue_ladder.crossings RUN_FOLDER DOCUMENT CONFIG:BENCH:CROSSING ...")
    folder, document = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    make_runs = []
    for word in argv[2:]:
        parts = word.split(":")
        if len(parts) != 3 or not all(parts):
            sys.exit(f"crossings: {word!r} is not CONFIG:BENCH:CROSSING")
        make_runs.append(tuple(parts))

    # corners and corner-bound rows of each configuration
    corners, specified, problems = {}, {}, []
    for config in dict.fromkeys(config for config, _, _ in make_runs):
        try:
            corner_tables, row_tables = read_config(config)
        except RunError as error:
            problems.append(str(error))
            continue
        corners |= {corner["name"]: corner for corner in corner_tables if "name" in corner}
        specified |= {row["name"]: row["corners"] for row in row_tables if row.get("corners")}

    # read every run, naming each that cannot be read
    runs = {}
    for config, bench, corner in make_runs:
        progress(f"reading {bench}_{corner}")
        try:
            runs[(config, bench, corner)] = read_run(folder, config, bench, corner)
        except RunError as error:
            progress(f"error: {error}")
            problems.append(str(error))

    document.parent.mkdir(parents=True, exist_ok=True)
    write_document(document, folder, runs, problems, corners, specified, make_runs)
    missed = sum(1 for run in runs.values() for row in run["rows"] if not row["status"].startswith("met"))
    progress(f"wrote {document}: {len(runs)} of {len(make_runs)} runs read, {missed} rows not met")
    if problems:
        progress(f"{len(problems)} runs or configurations could not be made or read")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
