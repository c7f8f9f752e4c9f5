"""Sign-off runs and checks for the datasheet."""

import collections
import csv
import functools
import hashlib
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

from blue_ladder import readers

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/blue_ladder.toml"
CORE_CONFIG = "signoff/out_core.toml"
SIGNOFF_DIR = ROOT / "build" / "signoff" / "blue_ladder"
CORE_SIGNOFF_DIR = ROOT / "build" / "signoff" / "out_core"
WORK = ROOT / "build" / "datasheet"
EXTRACTED = WORK / "extracted"
CORE = WORK / "out_core"
RUNS_RECORD = WORK / "runs.json"
GENERATED = ("doc/datasheet.md", "doc/datasheet_levels.png", "doc/datasheet_eyes.png",
             "doc/datasheet_step.png", "doc/datasheet_startup.png", "doc/datasheet_disable.png")
SWEEP_CODES = range(16)
SWEEP_HOLD = 10

Row = collections.namedtuple("Row", "name bench figure about unit minimum maximum corners at samples stretch "
                               "project")
Config = collections.namedtuple("Config", "rows corners processes corner_table benches")
Job = collections.namedtuple("Job", "name command width")
Value = collections.namedtuple("Value", "where value")


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def relative(path):
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def join_words(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def need(path):
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise DatasheetError(f"{relative(path)}: missing or empty")
    return path


def read_printed(path):
    try:
        return readers.read_printed(need(path), strict=True)
    except readers.ReadError as error:
        raise DatasheetError(f"{relative(error.path)}: {error.message}") from error


def meets(row, value):
    return (row.minimum is None or value >= row.minimum) and (row.maximum is None or value <= row.maximum)


def judged(config, row, corner):
    return corner in row.corners and (not row.samples or corner == config.processes["tt"])


# configuration

def load_config(name):
    own = tomllib.loads(need(ROOT / name).read_text())
    layers = [(tomllib.loads(need(ROOT / own["include"]).read_text()), False)] if "include" in own else []
    layers.append((own, "include" in own))

    corners = [corner for data, _ in layers for corner in data.get("corner", [])]
    names = [corner["name"] for corner in corners]
    benches, rows = {}, []
    for data, project in layers:
        benches.update((bench["name"], bench) for bench in data.get("bench", []))
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(spec["name"], bench, figure, spec.get("about", spec["name"]),
                            spec.get("unit", ""), spec.get("min"), spec.get("max"),
                            spec.get("corners") or names, spec.get("at", {}), spec.get("samples", 0),
                            spec.get("stretch", False), project))
    for row in rows:
        unknown = set(row.corners) - set(names)
        if unknown:
            raise DatasheetError(f"{name}: row {row.name} names unknown corners {sorted(unknown)}")
    processes = {corner["process"]: corner["name"] for corner in corners}
    return Config(rows, names, processes, {corner["name"]: corner for corner in corners}, benches)


def bench_rows(config, bench):
    return [row for row in config.rows if row.bench == bench]


# git

def git_state():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short=7", "HEAD").strip()
    changed = [line[3:].split(" -> ")[-1]
               for line in git("status", "--porcelain", "--untracked-files=all").splitlines()]
    return commit, [path for path in changed if path not in GENERATED]


# sign-offs

def run_logged(command, log_path):
    """Run a command from the project root with its output in log_path; return code and seconds."""
    log_path.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        log.write("$ " + " ".join(command) + "\n")
        log.flush()
        code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return code, time.monotonic() - start


def signoff_run(config_name, folder):
    command = ["signoff", "run", config_name]
    progress(f"running {' '.join(command)}")
    log = WORK / "logs" / f"signoff_{pathlib.Path(config_name).stem}.log"
    code, seconds = run_logged(command, log)
    if code not in (0, 1) or not (folder / "report.json").is_file():
        raise DatasheetError(f"{' '.join(command)} exited {code} without a report (log {relative(log)})")
    progress(f"{' '.join(command)} done in {seconds:.0f} s")
    return {"command": " ".join(command), "seconds": round(seconds), "code": code, "reused": False}


def copy_signoff(source, target, extra):
    names = ("report.json", "spec/table.md", "spec/values.csv", *extra)
    for name in names:
        need(source / name)
    if target.exists():
        shutil.rmtree(target)

    # keep each run's log, the waveforms and the model's fit, which the next run would delete
    kept = [path for path in [*(source / "spec").glob("*/*/*"),
                              *(source / "spec").glob("model/*/runs/transitions/*.txt")]
            if path.suffix in (".log", ".txt", ".cmd", ".json")]
    for path in [source / name for name in names] + kept:
        copy = target / path.relative_to(source)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, copy)
    progress(f"copied {relative(source)} to {relative(target)}")


def take_signoffs(run):
    """Run or reuse both sign-offs and copy them out before the next run empties them."""
    signoffs = {}
    for name, source, target in ((CONFIG, SIGNOFF_DIR, EXTRACTED), (CORE_CONFIG, CORE_SIGNOFF_DIR, CORE)):
        if run == "new":
            signoffs[name] = signoff_run(name, source)
        else:
            progress(f"reusing {relative(source)}")
            report = json.loads(need(source / "report.json").read_text())
            release = " --release" if report.get("release") else ""
            signoffs[name] = {"command": f"signoff run{release} {name}", "reused": True}
        copy_signoff(source, target, ["netlists/out_core.spice"])
    if "extracted by Magic" not in need(EXTRACTED / "netlists" / "out_core.spice").read_text():
        raise DatasheetError(f"{relative(SIGNOFF_DIR)}: the benches did not simulate the extraction")
    return signoffs


def stale_inputs(report_path):
    """Return the recorded inputs of a sign-off whose content differs from the tree now."""
    stale = []
    for name, digest in json.loads(report_path.read_text()).get("inputs", {}).items():
        path = (ROOT / name).resolve()
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(relative(path))
    return sorted(stale)


def signoff_note(folder, commit, record):
    """Return a sentence on a sign-off run with its verdict and the inputs changed since."""
    verdict = json.loads(need(folder / "report.json").read_text())["verdict"]
    text = f"`{record['command']}`, which ended SIGNOFF {verdict}."
    stale = stale_inputs(folder / "report.json")
    if stale:
        progress(f"{record['command']}: recorded inputs differ now: {', '.join(stale)}")
    sources = [path for path in stale if not path.endswith(".gds")]
    if sources:
        text += f" Its recorded inputs differ from commit {commit} in {join_words(sources)}."
    if len(sources) < len(stale):
        text += (" Its GDS differs in hash from the one drawn now, which alone says nothing of the "
                 "geometry, since Magic writes the drawing time into each GDS.")
    return text


# schematic runs and sweeps

def sim_jobs(config, jobs):
    typical = config.processes["tt"]

    def job(name, width, *arguments):
        return Job(name, ["signoff", "sim", CONFIG, *arguments, "-j", str(width), "--out",
                          f"build/datasheet/{name}"], width)

    # longest first: the PRBS transients, then the runs with many points
    listed = []
    for bench in sorted({row.bench for row in config.rows if row.bench in config.benches},
                        key=lambda bench: (bench != "prbs", bench)):
        rows = bench_rows(config, bench)
        combinations = {tuple((name, str(value)) for name, value in sorted(row.at.items())) for row in rows}
        width = min(jobs, len(combinations | {()}))
        for corner in [corner for corner in config.corners if any(corner in row.corners for row in rows)]:
            listed.append(job(f"sch_{bench}_{corner}", width, bench, "--corner", corner, "--schematic",
                              "--samples", "0"))

    wide = [job(f"sch_{row.bench}_{typical}_mismatch", jobs, row.bench, "--corner", typical,
                "--schematic", "--samples", str(row.samples)) for row in config.rows if row.samples]
    codes = ",".join(str(code) for code in SWEEP_CODES)
    for swept, held in (("bias_code", "mod_code"), ("mod_code", "bias_code")):
        wide.append(job(f"sweep_{swept}", jobs, "levels", "--corner", typical, "--at", f"{swept}={codes}",
                        "--at", f"{held}={SWEEP_HOLD}", "--samples", "0"))
    prbs = [job for job in listed if job.name.startswith("sch_prbs_")]
    return prbs + wide + [job for job in listed if job not in prbs]


def run_jobs(listed, jobs):
    """Run the jobs with at most `jobs` simulations at a time; return their records."""
    lock = threading.Condition()
    free = [jobs]
    records = {}
    waiting = list(listed)

    def work(job):
        code, seconds = run_logged(job.command, WORK / "logs" / f"{job.name}.log")
        with lock:
            free[0] += job.width
            records[job.name] = {"command": " ".join(job.command), "code": code, "seconds": round(seconds)}
            progress(f"{job.name} exited {code} after {seconds:.0f} s ({len(records)} of {len(listed)})")
            lock.notify_all()

    threads = []
    with lock:
        while waiting:
            job = next((job for job in waiting if job.width <= free[0]), None)
            if job is None:
                lock.wait()
                continue
            waiting.remove(job)
            free[0] -= job.width
            progress(f"start {job.name}: {' '.join(job.command)}")
            threads.append(threading.Thread(target=work, args=(job,)))
            threads[-1].start()
    for thread in threads:
        thread.join()
    return [records[job.name] | {"name": job.name} for job in listed]


def take_sims(arguments, config):
    """Run or reuse the schematic runs and the sweeps, and check what each simulated."""
    if arguments.sims == "new":
        records = run_jobs(sim_jobs(config, arguments.jobs), arguments.jobs)
        RUNS_RECORD.write_text(json.dumps(records, indent=1) + "\n")
    else:
        progress(f"reusing the runs listed in {relative(RUNS_RECORD)}")
        records = json.loads(need(RUNS_RECORD).read_text())
    records = {record["name"]: record for record in records}
    failed = [f"{name} exited {record['code']} (log build/datasheet/logs/{name}.log)"
              for name, record in records.items() if record["code"] not in (0, 1)]
    if failed:
        raise DatasheetError("; ".join(failed))
    check_netlists(records)
    return records


def check_netlists(records):
    """Check that each schematic run simulated the schematic, and each other run the extraction."""
    for name in records:
        netlists = WORK / name / "netlists"
        extracted = netlists / "out_core.spice"
        if name.startswith("sch_"):
            if extracted.exists() or not (netlists / "out_core.schematic.spice").is_file():
                raise DatasheetError(f"{relative(netlists)}: out_core is not the schematic")
        elif "extracted by Magic" not in need(extracted).read_text().splitlines()[0]:
            raise DatasheetError(f"{relative(extracted)}: out_core is not the extraction")


# checks of the results

def parse_limit(text, where):
    minimum = maximum = None
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most) (\S+)\s*", part)
        if not match:
            raise DatasheetError(f"{where}: limit {text!r} not understood")
        if match.group(1) == "least":
            minimum = float(match.group(2))
        else:
            maximum = float(match.group(2))
    return minimum, maximum


@functools.cache
def read_values(folder):
    path = need(folder / "spec" / "values.csv")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{relative(path)}: unexpected header {header}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DatasheetError(f"{relative(path)}:{number}: expected 5 fields, found {len(fields)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{relative(path)}:{number}: value {fields[2]!r} is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{relative(path)}:{number}: value {fields[2]!r} is not finite")
            values.setdefault(fields[0], []).append(Value(fields[1], value))
    return values


def read_table(folder, config):
    """Check spec/table.md against the configuration and return each row's status text."""
    path = need(folder / "spec" / "table.md")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{relative(path)}: no table header")
    body = [line for line in lines[2:] if line.strip()]
    if len(body) != len(config.rows):
        raise DatasheetError(f"{relative(path)}: {len(body)} rows against {len(config.rows)} in {CONFIG}")
    status = {}
    for number, (line, row) in enumerate(zip(body, config.rows), 3):
        where = f"{relative(path)}:{number}"
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{where}: expected 8 cells, found {len(cells)}")
        if cells[0] != row.about:
            raise DatasheetError(f"{where}: row {cells[0]!r} is not {row.name}")
        if parse_limit(cells[1], where) != (row.minimum, row.maximum):
            raise DatasheetError(f"{where}: limit {cells[1]!r} differs from {row.name}")
        status[row.name] = cells[7]
    return status


def check_status(config, status, cells):
    """Check the sign-off's met or missed of each row against its values."""
    for row in config.rows:
        text = status[row.name]
        judged_cells = [cells[row.name][corner] for corner in config.corners if judged(config, row, corner)]
        if text.startswith("not measured") or any(cell.value is None for cell in judged_cells):
            continue
        missed = any(not meets(row, cell.value) for cell in judged_cells)
        if text.split()[0] != ("missed" if missed else "met"):
            raise DatasheetError(f"row {row.name}: table.md says {text!r}, values.csv says "
                                 f"{'missed' if missed else 'met'}")


def missing_cells(config, views):
    return [f"{view.title.lower()} {row.name} at {corner} ({view.cells[row.name][corner].log})"
            for view in views for row in config.rows if row.bench in config.benches
            for corner in row.corners
            if judged(config, row, corner) and view.cells[row.name][corner].value is None]


def check_printed(log, figures, names):
    """Check figures measured again against those that a run printed."""
    printed = read_printed(log)
    for name in names:
        if name not in printed or abs(printed[name] - figures[name]) > 1e-4:
            raise DatasheetError(f"{relative(log)}: {name} is {printed.get(name)}, measured again {figures[name]}")


# provenance

def provenance(config, state, note, records):
    """Return the sentence and the commands that say where the specification's figures come from."""
    commands = []
    for name, record in records.items():
        command = record["command"]
        if not name.startswith("sch_"):
            continue
        if not name.endswith("_mismatch"):
            for corner in config.corners:
                command = command.replace(corner, "CORNER")
        if command not in commands:
            commands.append(command)
    return (f"The figures come from {state}. The extracted columns come from {note} The schematic columns "
            f"come from the commands below, with CORNER taken as each of {join_words(config.corners)}. The "
            "generator checks that each extracted run simulated Magic's extraction of out_core and each "
            "schematic run its schematic.\n\n" + "\n".join(f"    {command}" for command in commands))
