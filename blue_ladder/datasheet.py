"""blue-ladder datasheet generator."""

import argparse
import collections
import fnmatch
import io
import json
import math
import re
import sys

import numpy as np

from blue_ladder import disable, eye, model, readers
from blue_ladder import fit as model_fit
from blue_ladder.datasheet_runs import (CONFIG, CORE, CORE_CONFIG, EXTRACTED, ROOT, SWEEP_CODES, SWEEP_HOLD,
                                        WORK, DatasheetError, bench_rows, check_printed, check_status, git_state,
                                        join_words, load_config, meets, missing_cells, need, progress, provenance,
                                        read_printed, read_table, read_values, relative, signoff_note,
                                        take_signoffs, take_sims)

PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
TOP_NETLIST = ROOT / "spice" / "blue_ladder.spice"
HARNESS = ROOT / "bench" / "harness.spice"
DRAW_LOG = ROOT / "build" / "layout" / "draw.log"
DATASHEET = ROOT / "doc" / "datasheet.md"
LEVELS_PNG = ROOT / "doc" / "datasheet_levels.png"
EYES_PNG = ROOT / "doc" / "datasheet_eyes.png"
STEP_PNG = ROOT / "doc" / "datasheet_step.png"
STARTUP_PNG = ROOT / "doc" / "datasheet_startup.png"
DISABLE_PNG = ROOT / "doc" / "datasheet_disable.png"
LAYOUT_PNG = ROOT / "doc" / "out_core_layout.png"
GENERATOR = "blue_ladder/datasheet.py"
STEP_PAIRS = ((0, 1), (0, 2), (0, 3), (1, 0), (2, 0), (3, 0))
SUPPLY_ORDERS = ((0, "vdd first"), (1, "vanode first"))
EYE_CORNERS = ("tt", "ss")
PROCESSES = ("tt", "ss", "ff")
PNG_LIMIT = 60_000

# the symbols that the disable bench holds, as its rows sweep them
DISABLE_SYMBOLS = ((0, "lowest"), (3, "top"))

# what the disable bench prints, with the unit and heading of each column
DISABLE_COLUMNS = (("level_ma", "mA", "Settled level"), ("off_time_us", "us", "Disable time"),
                   ("disabled_vcsel_ua", "uA", "Disabled VCSEL current"),
                   ("disabled_vdd_ua", "uA", "Disabled vdd current"),
                   ("release_peak_ratio", "", "Peak after the releases over the level"),
                   ("on_time_us", "us", "Enable time"), ("vcasc_release_mv", "mV", "vcasc at the releases"),
                   ("hold_release_us", "us", "Hold release after the first fall"))

# nominal code laws, drawn beside the sweep
BIAS_MA = (6.0, 0.4)
STEP_MA = (1.0, 0.1)

# Add a port of the top-level subcircuit here, or the generator stops on the pin table.
PORTS = {
    "ina_p": ("input", "1.8 V", "data input A (MSB), true side, MCML from 50 ohm"),
    "ina_n": ("input", "1.8 V", "data input A (MSB), complement"),
    "inb_p": ("input", "1.8 V", "data input B (LSB), true side, MCML from 50 ohm"),
    "inb_n": ("input", "1.8 V", "data input B (LSB), complement"),
    "bias_0 to bias_3": ("input", "1.8 V", "static bias code, bias_3 the MSB"),
    "mod_0 to mod_3": ("input", "1.8 V", "static modulation code, mod_3 the MSB"),
    "iref": ("input", "1.8 V", "reference current into the macro"),
    "tx_disable": ("input", "1.8 V", "transmit disable, CMOS, high turns the VCSEL current off, "
                   "and a weak on-chip pull-up disables an open pin"),
    "out": ("output", "3.3 V", "VCSEL cathode through the pad and bond wire, sinks the VCSEL current"),
    "vanode": ("supply", "3.3 V", "VCSEL anode rail, which also feeds the cascode bias"),
    "vdd": ("supply", "1.8 V", "core supply"),
    "vss": ("ground", "0 V", "core ground"),
    "vssm": ("ground", "0 V", "modulation return of the output slices, taken to ground apart from vss"),
}

Cell = collections.namedtuple("Cell", "value count log")
View = collections.namedtuple("View", "title judged cells")


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] \
        + ["| " + " | ".join(cells) + " |" for cells in rows]


def labels(config):
    return [process for process in PROCESSES if process in config.processes]


# open items

def read_pending():
    entries = {}
    for number, line in enumerate(need(PENDING).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"signoff/pending:{number}: no reason after {parts[0]!r}")
        entries[parts[0]] = parts[1].strip()
    return entries


def pending_for(pending, config_name, row_name):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config_name, parts[0]) \
                and fnmatch.fnmatch(row_name, parts[2]):
            return reason
    return None


def short_reason(reason):
    text = reason.split(";", 1)[1] if ";" in reason else reason.split(":", 1)[0]
    return re.sub(r"\s*\(note [^)]*\)\s*$", "", text).strip()


# tables

def worst(row, values):
    def margin(item):
        low = item.value - row.minimum if row.minimum is not None else math.inf
        high = row.maximum - item.value if row.maximum is not None else math.inf
        return min(low, high)
    return min(values, key=margin)


def at_folder(corner, at):
    first = {name: value[0] if isinstance(value, list) else value for name, value in at.items()}
    return "_".join([corner] + [f"{name}_{value}" for name, value in sorted(first.items())])


def run_folder(bench, corner, at=None):
    """Return the extracted sign-off's run folder of a bench at a corner, as signoff names it."""
    return EXTRACTED / "spec" / bench / at_folder(corner, at or {})


def pick(row, corner, values, folder, job_log):
    """Return the row's figure at one corner of one view, worst of its samples."""
    found = [item for item in values.get(row.name, []) if item.where.split()[0] == corner
             and ("sample" in item.where) == bool(row.samples)]
    if found:
        return Cell(worst(row, found).value, len(found), "")
    log = folder / "spec" / row.bench / at_folder(corner, row.at) / "run.log"
    return Cell(None, 0, relative(log if log.is_file() else job_log))


def format_number(value):
    if value == 0:
        return "0"
    return f"{value:.1f}" if abs(value) >= 100 else f"{value:.4g}"


def format_limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{format_number(row.minimum)} to {format_number(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {format_number(row.minimum)}{unit}"
    return f"at most {format_number(row.maximum)}{unit}"


# views

def read_views(config, records):
    """Return the schematic and extracted views, checked against the sign-off's own status."""
    status = read_table(EXTRACTED, config)
    values = read_values(EXTRACTED)
    extracted = View("Extracted", True, {
        row.name: {corner: pick(row, corner, values, EXTRACTED, EXTRACTED / "report.json")
                   for corner in config.corners} for row in config.rows})
    check_status(config, status, extracted.cells)

    schematic = View("Schematic", False, {row.name: {} for row in config.rows})
    for row in config.rows:
        for corner in config.corners:
            name = f"sch_{row.bench}_{config.processes['tt']}_mismatch" if row.samples \
                else f"sch_{row.bench}_{corner}"
            if row.bench not in config.benches or name not in records:
                schematic.cells[row.name][corner] = Cell(None, 0, "no run")
            else:
                schematic.cells[row.name][corner] = pick(row, corner, read_values(WORK / name),
                                                         WORK / name, WORK / "logs" / f"{name}.log")
    return [schematic, extracted]


# inputs of the sections

def read_ports():
    """Return the pin table's entries for the ports of the top-level subcircuit."""
    text = need(TOP_NETLIST).read_text()
    match = re.search(r"^\.subckt\s+blue_ladder\s+(.*?)^(?!\+)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{relative(TOP_NETLIST)}: no .subckt blue_ladder")
    ports = match.group(1).replace("\n+", " ").split()
    entries, listed = {}, []
    for name, entry in PORTS.items():
        bus = re.fullmatch(r"(\w+)_0 to \1_3", name)
        pins = [f"{bus.group(1)}_{bit}" for bit in range(4)] if bus else [name]
        entries[name] = entry
        listed += pins
    if sorted(ports) != sorted(listed):
        raise DatasheetError(f"{relative(TOP_NETLIST)}: ports {' '.join(ports)} differ from the pin "
                             f"table ({' '.join(listed)}), which PORTS in {GENERATOR} holds")
    return entries


def read_conditions(config):
    corners = [config.corner_table[name] for name in config.corners]
    typical = config.corner_table[config.processes["tt"]]

    def spread(key, parameter=False):
        values = [corner["params"][key] if parameter else corner[key] for corner in corners]
        return min(values), typical["params"][key] if parameter else typical[key], max(values)

    conditions = [("vdd", spread("vdd"), "V"), ("vanode", spread("vanode", True), "V"),
                  ("Temperature", spread("temp"), "C")]
    match = re.search(r"^iref\s+vdd\s+iref\s+(\d+(?:\.\d+)?)u\s*$", need(HARNESS).read_text(), re.M)
    if not match:
        raise DatasheetError(f"{relative(HARNESS)}: no iref source")
    return conditions, float(match.group(1))


def read_diagram():
    match = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", need(README).read_text(), re.M | re.S)
    if not match:
        raise DatasheetError("README.md: no block diagram under '## Block diagram'")
    return match.group(1)


def read_sweep(folder, swept, held):
    levels = {}
    for where in sorted({item.where for item in read_values(folder).get("step_ratio", [])}):
        fields = dict(part.split("=") for part in where.split()[1:])
        if int(float(fields[held])) != SWEEP_HOLD:
            raise DatasheetError(f"{relative(folder)}: run {where!r} is not at {held}={SWEEP_HOLD}")
        log = folder / "spec" / "levels" / where.replace(" ", "_").replace("=", "_") / "run.log"
        printed = read_printed(log)
        missing = [name for name in model_fit.LEVEL_NAMES if name not in printed]
        if missing:
            raise DatasheetError(f"{relative(log)}: no value for {', '.join(missing)}")
        levels[int(float(fields[swept]))] = [printed[name] for name in model_fit.LEVEL_NAMES]
    absent = sorted(set(SWEEP_CODES) - set(levels))
    if absent:
        raise DatasheetError(f"{relative(folder)}: no run at {swept} {absent}")
    return levels


def read_eyes(config):
    """Measure the sign-off's PRBS waveforms again and check them against its printed eyes."""
    eyes = {}
    for process in EYE_CORNERS:
        corner = config.processes[process]
        run = run_folder("prbs", corner)
        figures = eye.measure(*eye.read_waveform(need(run / "prbs.txt")), config.corner_table[corner]["vdd"])
        check_printed(run / "post.log", figures, (*eye.EYE_NAMES, "symbol_errors"))
        eyes[corner] = figures
    return eyes


def read_power(config, missing):
    power = {"schematic": {}, "extracted": {}}
    for corner in config.corners:
        for view, run in (("schematic", WORK / f"sch_prbs_{corner}" / "spec" / "prbs" / corner),
                          ("extracted", run_folder("prbs", corner))):
            log = run / "post.log"
            figures = read_printed(log) if log.is_file() else {}
            missing += [f"{view} {name} at {corner} ({relative(log)})"
                        for name in ("p18_mw", "i33_ma") if name not in figures]
            power[view][corner] = (figures, relative(log))
    return power


def read_post(config, bench, at, names, missing):
    """Return the figures that a bench's post script printed in the extracted sign-off, by corner."""
    printed = {}
    for corner in config.corners:
        log = run_folder(bench, corner, at) / "post.log"
        figures = read_printed(log) if log.is_file() else {}
        missing += [f"extracted {name} at {corner} ({relative(log)})"
                    for name in names if name not in figures]
        printed[corner] = (figures, relative(log))
    return printed


def read_model(config):
    run = run_folder("model", config.processes["tt"])
    figures = read_printed(run / "command.log")
    for name in ("eye_error_ui", "fit_rms_error_pct", "jitter_sigma_ps"):
        if name not in figures:
            raise DatasheetError(f"{relative(run / 'command.log')}: no {name} printed")
    fitted = model.read_fit(run / "model_fit.json")
    return figures, fitted, model_fit.read_transitions(need(run / "runs" / "transitions" / "transitions.txt"))


def read_runs(config, bench, name, columns, settings):
    """Return the columns of a waveform file of a bench's runs, by corner and by key of settings."""
    return {corner: {key: readers.read_columns(need(run_folder(bench, corner, at) / name), columns)
                     for key, at in settings} for corner in config.corners}


def read_draw_log():
    text = need(DRAW_LOG).read_text()
    straps = re.findall(r"^out_core: vssm strap (\w) ([\d.]+) ohm", text, re.M)
    shared = re.search(r"^out_core: vssm shared ([\d.]+) ohm", text, re.M)
    cell = re.search(r"^out_core: cell ([\d.]+) um by ([\d.]+) um", text, re.M)
    if len(straps) != 3 or not shared or not cell:
        raise DatasheetError(f"{relative(DRAW_LOG)}: no strap resistances or cell size")
    return {"straps": [(name, f"{value} ohm") for name, value in straps],
            "shared": f"{shared.group(1)} ohm", "cell": f"{cell.group(1)} um by {cell.group(2)} um"}


def read_core(core_config):
    report = json.loads(need(CORE / "report.json").read_text())
    netlist = need(CORE / "netlists" / "out_core.spice").read_text().splitlines()
    if "extracted by Magic" not in netlist[0]:
        raise DatasheetError(f"{relative(CORE / 'netlists' / 'out_core.spice')}: not an extraction")
    parts = {}
    for fields in (line.split() for line in netlist if line.startswith("C")):
        if "out" in fields[1:3]:
            other = fields[2] if fields[1] == "out" else fields[1]
            parts[other] = parts.get(other, 0.0) + float(fields[3]) * 1e15
    if not parts:
        raise DatasheetError("the out_core extraction has no capacitor on out")
    row = core_config.rows[0]
    load = []
    for corner in core_config.corners:
        found = [item.value for item in read_values(CORE).get(row.name, [])
                 if item.where.split()[0] == corner]
        if not found:
            raise DatasheetError(f"{relative(CORE / 'spec' / 'values.csv')}: no {row.name} at {corner}")
        load.append((corner, found[0]))
    checks = report["checks"]
    drc = "; ".join(item["text"] for item in checks["drc"]["items"])
    lvs = "; ".join(item["text"] for item in checks["lvs"]["items"])
    if checks["drc"]["status"] != "pass" or checks["lvs"]["status"] != "pass":
        drc += f" (DRC {checks['drc']['status']}, LVS {checks['lvs']['status']})"
    return {"drc": drc, "lvs": lvs, "row": row, "load": load, "out_ff": sum(parts.values()),
            "out_parts": sorted(parts.items(), key=lambda item: -item[1]),
            "devices": sum(1 for line in netlist if line.startswith("X")),
            "capacitors": sum(1 for line in netlist if line.startswith("C"))}


# sections

def section_overview(ports, conditions, reference_ua, diagram):
    supply, anode = conditions[0][1], conditions[1][1]
    return "\n".join([
        "blue-ladder is a PAM-4 driver macro on SKY130 for an 850 nm VCSEL in the transmit lane of a "
        "short-reach multimode optical link. It sends 2.5 Gbaud (5 Gb/s) from two MCML data inputs, A "
        "as the most significant bit and B as the least. The two bits are Gray-coded onto three "
        "thermometer bits, and each bit switches one common-source output slice, so that the VCSEL "
        "current rises by one modulation step for each level above the lowest. Two static 4-bit codes "
        "set the bias current (6 mA plus 0.4 mA a code step) and the modulation step (1.0 mA plus "
        "0.1 mA a code step) from a reference current.",
        "", "## Pins", "",
        *table(("Port", "Direction", "Domain", "Function"),
               [(name, *entry) for name, entry in ports.items()]),
        "", "## Operating conditions", "",
        *table(("Quantity", "Minimum", "Typical", "Maximum"),
               [(label, *(f"{value:g} {unit}" for value in values)) for label, values, unit in conditions]),
        f"| Reference current into iref | | {reference_ua:g} uA | |",
        "",
        f"The anode rail is {anode[1]:g} V within {100 * (anode[2] / anode[1] - 1):.0f}% and follows the "
        f"supply corner, so that {supply[0]:g} V is taken with {anode[0]:g} V and {supply[2]:g} V with "
        f"{anode[2]:g} V.",
        "", "## Block diagram", "", "```", diagram, "```", "",
    ])


def row_cells(config, views, row):
    """Return a row's cells in both views, and whether the judged view measured and missed it."""
    cells, measured, missed = [], False, False
    for view in views:
        for label in labels(config):
            corner = config.processes[label]
            cell = view.cells[row.name][corner]
            if corner not in row.corners or (row.samples and label != "tt"):
                cells.append("—")
            elif row.bench not in config.benches:
                cells.append("not measured")
            elif cell.value is None:
                cells.append(f"no value ({cell.log})")
            else:
                mark = "met" if meets(row, cell.value) else "missed"
                samples = f", worst of {cell.count}" if row.samples else ""
                cells.append(f"{format_number(cell.value)} {mark}{samples}")
                measured |= view.judged
                missed |= view.judged and mark == "missed"
    return cells, measured, missed


def row_status(config, row, pending, measured, missed):
    reason = pending_for(pending, "blue_ladder", row.name)
    if row.bench not in config.benches:
        status = f"open: {short_reason(reason)}" if reason else "not measured, no bench yet"
    elif reason:
        status = f"{'missed, ' if missed else ''}open: {short_reason(reason)}"
    elif not measured:
        status = "no value"
    else:
        status = "missed" if missed else "met"
    return f"stretch, {status}" if row.stretch else status


def section_rows(config, views, pending, provenance):
    columns = [f"{view.title} {label}" for view in views for label in labels(config)]
    header = ["Row", "Limit", *columns, "Status"]
    rows = []
    for row in config.rows:
        text = row.about + (" (project row)" if row.project else "") + (" (stretch)" if row.stretch else "")
        cells, measured, missed = row_cells(config, views, row)
        rows.append([text, format_limit(row), *cells, row_status(config, row, pending, measured, missed)])
    return "\n".join([
        "Each row is held at all three corners unless it names fewer, with codes 1010 (10 mA bias, "
        "2.0 mA a step) unless its text gives others. The schematic columns simulate every cell from "
        "its schematic. The extracted columns simulate out_core from its layout (capacitance only) and "
        "every other cell from its schematic. Each figure is marked met or missed against the limit. A "
        "dash marks a corner at which the row is not specified, and the mismatch row gives the worst of "
        "its samples at typical.",
        "", *table(header, rows), "", provenance, "",
    ])


def section_levels(sweeps, picture, commands, corner):
    bias, modulation = sweeps["bias_code"], sweeps["mod_code"]
    low, high = bias[min(bias)], bias[max(bias)]
    steps_low, steps_high = np.diff(modulation[min(modulation)]), np.diff(modulation[max(modulation)])
    return "\n".join([
        f"![Level currents against the codes at typical]({picture.name})",
        "",
        f"The figure gives the settled VCSEL current of each level at {corner} on the extracted "
        f"core. On the left the bias code runs from 0000 to 1111 with the modulation code at 1010, and "
        f"on the right the modulation code runs over the same range with the bias code at 1010. The "
        f"dashed lines are the nominal laws, and `make datasheet` draws the plot from the sweeps "
        f"below. The lowest level runs from {low[0]:.2f} mA at bias 0000 to "
        f"{high[0]:.2f} mA at 1111. The level steps lie between {steps_low.min():.3f} and "
        f"{steps_low.max():.3f} mA at modulation 0000 and between {steps_high.min():.3f} and "
        f"{steps_high.max():.3f} mA at 1111.",
        "", "The sweeps come from these commands:", "", *(f"    {command}" for command in commands), "",
    ])


def section_eyes(eyes, picture, command):
    return "\n".join([
        f"![Eye diagrams at tt and ss on the extracted core]({picture.name})",
        "",
        "The eyes are the VCSEL current of the PRBS7 run at 2.5 Gbaud with codes 1010, folded over two "
        "UI from half a UI before each symbol slot, which is delayed by the latency that the eye "
        "measurement finds. The dashed lines are the decision thresholds midway between the settled "
        "levels, and `make datasheet` draws the plot.",
        "",
        *table(("Corner", "Latency", "Lower eye", "Middle eye", "Upper eye", "Symbol errors"),
               [(corner, f"{figures['latency_ps']:.0f} ps",
                 *(f"{figures[name]:.4g} UI" for name in eye.EYE_NAMES), f"{figures['symbol_errors']}")
                for corner, figures in eyes.items()]),
        "",
        f"The waveforms are the prbs.txt files of `{command}`, measured again with the functions of the "
        "sign-off's eye measurement, which agree with the figures it printed.",
        "",
    ])


def step_ratio(levels):
    steps = np.diff(levels)
    return steps.min() / steps.max()


def section_mid_levels(config, printed, settled, command):
    rows = []
    for corner in config.corners:
        figures, log = printed[corner]
        levels = [figures.get(name) for name in model_fit.LEVEL_NAMES]
        cell = settled[corner]
        rows.append([corner, *(f"no value ({log})" if level is None else f"{level:.3f} mA" for level in levels),
                     "no value" if None in levels else f"{step_ratio(levels):.3f}",
                     f"no value ({cell.log})" if cell.value is None else f"{cell.value:.3f}"])
    return "\n".join([
        "The prbs bench's eye measurement also prints a mid-symbol current for each level: the median "
        "VCSEL current over the half UI about the boundary of two consecutive symbols at that level in "
        "the PRBS7 run. The levels bench holds each level for 5 ns and averages its last 0.5 ns. The "
        "table gives the four PRBS levels and the smallest step over the largest of each bench, from the "
        f"extracted sign-off (`{command}`).",
        "",
        *table(("Corner", *(f"PRBS level {level}" for level in range(4)), "PRBS step ratio",
                "Settled step ratio"), rows),
        "",
        "The two ratios differ because a PRBS level has at most two symbols to settle, and at ss the "
        "top step has not settled within a symbol.",
        "",
    ])


def section_noise(config, views, rows):
    header = ["Level"] + [f"{view.title} {label}" for view in views for label in labels(config)]
    cells = [[str(level)] + [f"no value ({cell.log})" if cell.value is None
                             else f"{format_number(cell.value)} uA"
                             for view in views for label in labels(config)
                             for cell in [view.cells[row.name][config.processes[label]]]]
             for level, row in enumerate(rows)]
    return "\n".join([
        "The output current noise is integrated from 1 MHz to 2.5 GHz at each static level. These are "
        "estimates from `.noise` at the operating point of each level, since ngspice has no periodic "
        f"noise analysis. The stretch rows hold each level to {format_limit(rows[0])}. The figures "
        "come from the runs of the specification table.",
        "", *table(header, cells), "",
    ])


def section_power(config, power, limit_row):
    rows = []
    for corner in config.corners:
        cells = [corner]
        for view in ("schematic", "extracted"):
            figures, log = power[view][corner]
            cells += [f"{figures[name]:.2f} {unit}" if name in figures else f"no value ({log})"
                      for name, unit in (("p18_mw", "mW"), ("i33_ma", "mA"))]
        rows.append(cells)
    return "\n".join([
        "The prbs bench prints the mean 1.8 V power and the mean 3.3 V rail current over the measured "
        "PRBS7 symbols, with codes 1010. The rail current is the VCSEL current plus the cascode bias "
        f"that the macro draws from vanode. The 1.8 V power row holds {format_limit(limit_row)} at "
        f"{join_words(limit_row.corners)}. The figures come from the runs of the specification table.",
        "",
        *table(("Corner", "Schematic 1.8 V power", "Schematic 3.3 V current", "Extracted 1.8 V power",
                "Extracted 3.3 V current"), rows),
        "",
    ])


def section_model(figures, fit, command):
    rows = [(label, *(f"{figures[prefix + name]:.4g} UI" for name in eye.EYE_NAMES))
            for label, prefix in (("PRBS7 at 2.5 Gbaud, transistors", "transistor_"),
                                  ("PRBS7 at 2.5 Gbaud, model", "model_prbs7_"),
                                  ("PRBS15 at 2.5 Gbaud, model", "prbs15_2g5_"),
                                  ("PRBS15 at 3 Gbaud, model", "prbs15_3g_"))]
    noise = ", ".join(f"{value:.1f}" for value in fit["noise_ua"])
    return "\n".join([
        "The model gives the VCSEL current as the sum of each level's settled current, with its "
        "error from the levels bench, and the fitted response of each transition, timed from the "
        "input pins. A transition that ends a one-symbol run is shifted by its own fitted delay. "
        "The jitter is Gaussian, with the output noise from .noise over the edge's slope, and the "
        "levels move with the supplies by the sensitivities from levels runs with vdd and vanode "
        f"moved. The model bench fits all of it at tt on the extracted core (`{command}`), runs "
        "the transistor PRBS7 run beside it and measures both with the same eye measurement over "
        "the same symbols, the model's jitter off. The PRBS15 eyes have the jitter on.",
        "",
        *table(("Figure", "Lower eye", "Middle eye", "Upper eye"), rows),
        "",
        f"The largest difference of the PRBS7 eyes is {figures['eye_error_ui']:.4g} UI. The fitted "
        f"responses leave at most {figures['fit_rms_error_pct']:.2f}% of a step as rms error, the "
        f"largest jitter sigma is {figures['jitter_sigma_ps']:.2f} ps from {noise} uA rms at the "
        f"four levels, and the pins cross {fit['pin_delay_ps']:.1f} ps after the sources' symbol "
        "boundaries. `make model` fits the model at any corner and prints its PRBS15 eyes.",
        "",
    ])


def section_step(fit, picture, command):
    rows = []
    for start, end in STEP_PAIRS:
        shape = fit["transitions"][model.transition_key(start, end)]
        middle, _ = model.mid_crossing(shape)
        rows.append((f"{start} to {end}", f"{shape['start_ma']:.3f} mA", f"{shape['end_ma']:.3f} mA",
                     f"{middle * 1e12:.0f} ps", f"{shape['rms_error'] * 100:.2f}%"))
    return "\n".join([
        f"![Single-step responses on the extracted core at tt]({picture.name})",
        "",
        "The plot shows the VCSEL current of the model bench's transitions run at tt against the "
        "time from the input pins' crossing, each step from a settled level, with the model's "
        f"fitted response over it (`{command}`).",
        "",
        *table(("Transition", "Start", "End", "Mid-current after the pins", "rms fit error"), rows),
        "",
    ])


def section_startup(config, values, startups, picture, command):
    figures = ("startup_us", "v18_max_v", "startup_peak_ratio")
    time_row, stress_row, peak_row = (next(row for row in bench_rows(config, "powerup") if row.figure == figure)
                                      for figure in figures)
    rows = []
    for corner in config.corners:
        for order, label in SUPPLY_ORDERS:
            found = [[item.value for item in values.get(row.name, [])
                      if item.where == f"{corner} vanode_first={order}"] for row in (time_row, stress_row)]
            _, current = startups[corner][order]
            rows.append([corner, label] + [f"{format_number(items[0])} {row.unit}" if items else "no value"
                                           for items, row in zip(found, (time_row, stress_row))]
                        + [f"{current.max() * 1e3:.1f} mA", f"{current[-1] * 1e3:.2f} mA"])
    return "\n".join([
        f"![Start-up at tt in both supply orders]({picture.name})",
        "",
        "The powerup bench ramps vdd and vanode over 100 ns each, one 2 us after the other, with the "
        "inputs held at the top symbol. The start-up time runs from the later ramp until the VCSEL "
        f"current stays within 5% of its settled level ({format_limit(time_row)}). The stress "
        "figure is the highest voltage to ground on any terminal of a 1.8 V device during the run "
        f"({format_limit(stress_row)}). The figures are the extracted sign-off's (`{command}`).",
        "",
        *table(("Corner", "Order", "Start-up", "Highest 1.8 V terminal", "Highest VCSEL current", "Settled"),
               rows),
        "",
        "The power-on hold keeps the driver disabled until vdd is up and vcasc has settled. The "
        "project row startup_peak holds the highest VCSEL current of the run over the "
        f"settled level to {format_limit(peak_row)} in either order, with tx_disable low throughout.",
        "",
    ])


def pin_edges(run, path):
    """Return the times in us at which tx_disable falls twice and rises once in a disable run."""
    time, _, vtx = run[:3]
    falls, rises = ([round(edge * 1e6, 1) for edge in disable.crossings(time, vtx, vtx.max() / 2, rising)]
                    for rising in (False, True))
    if len(falls) != 2 or len(rises) != 1:
        raise DatasheetError(f"{relative(path)}: tx_disable falls {len(falls)} and rises {len(rises)} "
                             "times, expected 2 and 1")
    return falls, rises


def section_disable(config, printed, edges, picture, command):
    rows = []
    enable = []
    for corner in config.corners:
        for symbol, label in DISABLE_SYMBOLS:
            figures, log = printed[symbol][corner]
            if "on_time_us" in figures:
                enable.append((figures["on_time_us"], corner, label))
            rows.append([corner, label] + [f"no value ({log})" if name not in figures
                                           else f"{format_number(figures[name])} {unit}".rstrip()
                                           for name, unit, _ in DISABLE_COLUMNS])
    (first, second), (assertion,) = edges
    lowest, top = (printed[symbol] for symbol, _ in DISABLE_SYMBOLS)
    lags = [lowest[corner][0]["on_time_us"] - top[corner][0]["on_time_us"]
            for corner in config.corners
            if "on_time_us" in lowest[corner][0] and "on_time_us" in top[corner][0]]
    lag_text = (f", {format_number(min(lags))} to {format_number(max(lags))} us after the top one over "
                "the corners. " if lags else ". ")
    if enable:
        slowest = max(enable)
        enable_text = (f"The enable time of the macro is the larger of the two symbols' times: "
                       f"{format_number(slowest[0])} us, at {slowest[1]} with the {slowest[2]} symbol held. ")
    else:
        enable_text = "No enable time was printed, so the macro's enable time is not given here. "
    return "\n".join([
        f"![VCSEL current through the disable run at tt]({picture.name})",
        "",
        "The disable bench holds one symbol at the inputs with codes 1010, once the lowest and once the "
        f"top. tx_disable starts high and falls at {first:g} us, before the anode rail rises, so that "
        f"the first release is the power-on hold's own. It rises at {assertion:g} us and falls again at "
        f"{second:g} us. The plot gives the VCSEL current through both runs at tt, with tx_disable and "
        "the internal enable of the top-symbol run on the right-hand axis.",
        "",
        "After a release the mirror lines rise from vss. The master's gates come down first, then the "
        "reference diodes, and vg_bias, which carries most of the decoupling, arrives last. The top "
        "symbol is the sum of the bias and modulation lines, and the modulation reference makes up for "
        "a late vg_bias there, so it settles first. The lowest symbol is the bias-split current alone "
        "and settles as vg_bias does" + lag_text + enable_text,
        "",
        "The settled level is the mean VCSEL current over the last 1.5 us of the run, which the bench "
        "holds to within 0.25 % of the mean over the 1.5 us before the assertion. The disable time runs "
        "from tx_disable rising until the current is under 1 mA, and the enable time from its second fall "
        "until the current stays within 5 % of the level. The disabled currents are means over the "
        "last 0.5 us before the second release, the vdd current without the bench's 100 uA reference. "
        "The peak is the highest VCSEL current after either release over the level, the vcasc figure "
        "is the largest difference of vcasc from its settled value at a release of the hold, and the "
        "hold release is timed from the first fall of tx_disable. The figures are those that the "
        f"disable bench printed in the extracted sign-off (`{command}`).",
        "",
        *table(("Corner", "Symbol held", *(heading for _, _, heading in DISABLE_COLUMNS)), rows),
        "",
    ])


def section_layout(draw, core, picture, note):
    corners = " / ".join(corner for corner, _ in core["load"])
    loads = " / ".join(f"{format_number(value)}" for _, value in core["load"])
    missed = [corner for corner, value in core["load"] if value > core["row"].maximum]
    rows = [("Cell", draw["cell"]), *((f"vssm strap of slice {name}", text) for name, text in draw["straps"]),
            ("Shared part of vssm", draw["shared"]),
            ("Wiring capacitance on out (extraction)", f"{core['out_ff']:.0f} fF in all, "
             + ", ".join(f"{value:.0f} fF to {net}" for net, value in core["out_parts"])),
            ("Extraction", f"{core['devices']} devices, {core['capacitors']} capacitors"),
            (f"Capacitance on out at 1 GHz, core alone at the top symbol with the pad, {corners}",
             f"{loads} pF, " + (f"missed at {' and '.join(missed)}" if missed else "met"))]
    return "\n".join([
        f"![out_core layout]({picture.name})",
        "",
        "out_core holds the three slices with their cascodes, the bias-split devices, the followers "
        "and their sinks. It is drawn in Magic by `make draw`, and `make picture` renders the "
        "picture above.",
        "",
        *table(("Figure", "Value"), rows),
        "",
        f"The strap resistances are computed by the drawing script from the drawn widths, since the "
        f"extraction holds capacitance only. The rest comes from {note} Its DRC reports "
        f"\"{core['drc']}\" and its LVS reports \"{core['lvs']}\". The capacitance row holds "
        f"{format_limit(core['row'])}.",
        "",
    ])


def section_open(config, core_config, pending):
    rows = {f"blue_ladder:{row.name}": row for row in config.rows}
    rows.update({f"out_core:{row.name}": row for row in core_config.rows})
    open_rows, others = [], []
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec":
            others.append((key, reason))
            continue
        row = rows.get(f"{parts[0]}:{parts[2]}")
        if row is None:
            raise DatasheetError(f"signoff/pending: {key} names no row")
        figure, why = ("no figure", reason) if ";" not in reason \
            else (part.strip() for part in reason.split(";", 1))
        open_rows.append((f"{row.about} ({parts[0]})", figure, why))
    return "\n".join([
        "These rows are open. The figure is the one that the design reaches now, and the reason is "
        "the one recorded with the open item.",
        "", *table(("Row", "Figure", "Reason"), open_rows), "",
        "These items are open beside the rows: the misses at the crossings of the specified "
        "ranges, which `make crossings` runs outside CI, and what was found in the sign-off tool.",
        "", *table(("Item", "State"), others), "",
    ])


# plots

def save_plot(pyplot, figure, path, description):
    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=90, format="png")
    pyplot.close(figure)

    # reduce to a 64-colour palette, which keeps each plot near 30 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Title", path.name)
    info.add_text("Software", f"{GENERATOR} (make datasheet)")
    info.add_text("Description", description)
    image.save(path, format="PNG", optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size >= PNG_LIMIT:
        raise DatasheetError(f"{relative(path)}: {size} bytes, over the {PNG_LIMIT} byte budget")
    progress(f"wrote {relative(path)}, {size // 1000} kB")


def finish_axis(axis, xlabel, legend=True):
    axis.set_xlabel(xlabel)
    axis.grid(True, linewidth=0.3)
    if legend:
        axis.legend(fontsize=8)


def plot_levels(pyplot, sweeps, path, description):
    figure, axes = pyplot.subplots(1, 2, figsize=(10, 4), sharey=True)
    codes = np.array(list(SWEEP_CODES))
    held = np.full(codes.shape, float(SWEEP_HOLD))
    for axis, swept, title in ((axes[0], "bias_code", "bias code, modulation 1010"),
                               (axes[1], "mod_code", "modulation code, bias 1010")):
        levels = np.array([sweeps[swept][code] for code in codes])
        bias, modulation = (codes, held) if swept == "bias_code" else (held, codes)
        for level in range(4):
            axis.plot(codes, levels[:, level], marker="o", markersize=3, label=f"level {level}")
        for level in range(4):
            axis.plot(codes, BIAS_MA[0] + BIAS_MA[1] * bias + level * (STEP_MA[0] + STEP_MA[1] * modulation),
                      color="0.5", linestyle="--", linewidth=0.8, label="nominal" if level == 0 else None)
        finish_axis(axis, title, legend=False)
        axis.set_xticks(codes[::3])
    axes[0].set_ylabel("VCSEL current (mA)")
    axes[0].legend(fontsize=8, loc="upper left")
    figure.suptitle("Settled level currents, tt_1v80_27C, extracted out_core", fontsize=10)
    save_plot(pyplot, figure, path, description)


def plot_eyes(pyplot, eyes, path, description):
    figure, axes = pyplot.subplots(1, len(eyes), figsize=(10, 4), sharey=True)
    for axis, (corner, figures) in zip(axes, eyes.items()):
        folded = figures["folded"]
        phase = (np.arange(folded.shape[1]) - figures["margin"]) / eye.POINTS_PER_UI

        # draw the traces as a density in a few shades, which stays small as a PNG where
        # overlaid lines do not
        counts, phase_edges, current_edges = np.histogram2d(
            np.tile(phase, folded.shape[0]), folded.ravel() * 1e3, bins=(len(phase) // 2, 240))
        density = np.ma.masked_equal(np.ceil(np.log2(counts.T + 1)), 0)
        axis.imshow(density, origin="lower", aspect="auto", cmap=pyplot.get_cmap("Blues", 8),
                    vmin=0, vmax=8, interpolation="nearest",
                    extent=(phase_edges[0], phase_edges[-1], current_edges[0], current_edges[-1]))
        settled = [figures[f"l{level}_ma"] for level in range(4)]
        for low, high in zip(settled, settled[1:]):
            axis.axhline((low + high) / 2, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}: eyes {figures['eye_lower_ui']:.3f}, {figures['eye_middle_ui']:.3f}, "
                       f"{figures['eye_upper_ui']:.3f} UI", fontsize=9)
        finish_axis(axis, "time after the latency (UI)", legend=False)
        axis.set_xlim(phase[0], phase[-1])
    axes[0].set_ylabel("VCSEL current (mA)")
    figure.suptitle("PRBS7 at 2.5 Gbaud, codes 1010, extracted out_core", fontsize=10)
    save_plot(pyplot, figure, path, description)


def plot_steps(pyplot, waveform, fit, path, description):
    time, current, va, vb = waveform
    _, settled_steps, _ = model_fit.transition_plan()
    figure, axes = pyplot.subplots(1, 2, figsize=(10, 3.6))
    tau = np.arange(-0.2e-9, 1.5e-9, 2e-12)
    for axis, pairs, title in ((axes[0], STEP_PAIRS[:3], "turn-on"), (axes[1], STEP_PAIRS[3:], "turn-off")):
        for colour, (start, end) in zip(("tab:blue", "tab:orange", "tab:green"), pairs):
            symbol = next(symbol for symbol, first, last in settled_steps if (first, last) == (start, end))
            pins = model_fit.pin_crossing(time, va, vb, start, end, model_fit.T0 + symbol * model_fit.UI)
            shape = fit["transitions"][model.transition_key(start, end)]
            fitted = shape["start_ma"] + (shape["end_ma"] - shape["start_ma"]) * model.step_shape(tau, shape)
            axis.plot(tau * 1e12, np.interp(pins + tau, time, current) * 1e3, color=colour, linewidth=1.2,
                      label=f"{start} to {end}")
            axis.plot(tau * 1e12, fitted, color="black", linewidth=0.6, linestyle="--")
        axis.set_title(f"{title}, transistors (colour) and model (dashed)", fontsize=9)
        finish_axis(axis, "time after the pins cross (ps)")
    axes[0].set_ylabel("VCSEL current (mA)")
    save_plot(pyplot, figure, path, description)


def plot_startup(pyplot, runs, path, description):
    figure, axis = pyplot.subplots(figsize=(10, 3.4))
    for (order, label), colour in zip(SUPPLY_ORDERS, ("tab:blue", "tab:orange")):
        time, current = runs[order]
        axis.plot(time * 1e6, current * 1e3, color=colour, linewidth=1.0, label=label)
    axis.set_ylabel("VCSEL current (mA)")
    axis.set_title("tt, top symbol held, vdd and vanode ramped over 100 ns, 2 us apart", fontsize=9)
    finish_axis(axis, "time (us)")
    save_plot(pyplot, figure, path, description)


def plot_disable(pyplot, runs, edges, path, description):
    """Plot the VCSEL current of the disable runs at tt, one for each symbol held, and the pins."""
    (first, second), (assertion,) = edges
    figure, axis = pyplot.subplots(figsize=(10, 3.4))
    colours = {"lowest": "tab:green", "top": "tab:blue"}
    for label, run in runs.items():
        time, current = run[:2]
        axis.plot(time * 1e6, current * 1e3, color=colours[label], linewidth=1.0,
                  label=f"VCSEL current, {label} symbol")
    time, _, vtx, ven = runs["top"][:4]
    pins = axis.twinx()
    pins.plot(time * 1e6, vtx, color="0.5", linewidth=0.8, linestyle="--", label="tx_disable")
    pins.plot(time * 1e6, ven, color="tab:orange", linewidth=0.8, linestyle=":", label="internal enable")
    pins.set_ylabel("tx_disable and enable (V)")
    axis.set_ylabel("VCSEL current (mA)")
    axis.set_title(f"tt, lowest and top symbol held, tx_disable low at {first:g} us, high at "
                   f"{assertion:g} us and low again at {second:g} us", fontsize=9)
    finish_axis(axis, "time (us)", legend=False)
    axis.legend(handles=axis.lines + pins.lines, fontsize=8, loc="center right")
    save_plot(pyplot, figure, path, description)


# main

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blue_ladder.datasheet")
    parser.add_argument("--run", choices=("new", "reuse"), default="new",
                        help="run the sign-offs, or read build/signoff as it stands")
    parser.add_argument("--sims", choices=("new", "reuse"), default="new",
                        help="run the schematic runs and the sweeps, or read build/datasheet")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        return build(arguments)
    except (DatasheetError, eye.EyeError, model.ModelError, readers.ReadError) as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr)
        return 1


def startup_section(pyplot, config, description, run, missing):
    """Plot the start-up, and the disable once its bench is configured; return the section."""
    tt = config.processes["tt"]
    startups = read_runs(config, "powerup", "startup.txt", ("time", "ivcsel"),
                         [(order, {"vanode_first": order}) for order, _ in SUPPLY_ORDERS])
    plot_startup(pyplot, startups[tt], STARTUP_PNG,
                 description + f" Run: {run}, spec/powerup/{tt}_vanode_first_*")
    startup = section_startup(config, read_values(EXTRACTED), startups, STARTUP_PNG, run)
    if "disable" not in config.benches:
        return "Start-up", startup

    # the disable bench's runs, one folder for each symbol held
    runs = {}
    edges = None
    for symbol, label in DISABLE_SYMBOLS:
        waveform = need(run_folder("disable", tt, {"symbol": symbol}) / disable.WAVEFORM)
        runs[label] = readers.read_columns(waveform, disable.COLUMNS)
        edges = pin_edges(runs[label], waveform)
    plot_disable(pyplot, runs, edges, DISABLE_PNG,
                 description + f" Run: {run}, spec/disable/{tt}_symbol_*")
    printed = {symbol: read_post(config, "disable", {"symbol": symbol},
                                 [name for name, _, _ in DISABLE_COLUMNS], missing)
               for symbol, _ in DISABLE_SYMBOLS}
    return "Disable and start-up", section_disable(config, printed, edges, DISABLE_PNG, run) + "\n" + startup


def write_datasheet(state, sections):
    text = [f"<!-- Generated by make datasheet ({GENERATOR}) from {state}. Edit the generator, "
            "not this file. -->", "", "# blue-ladder datasheet", ""]
    for title, body in sections:
        text += [f"## {title}", "", body] if title else [body]
    DATASHEET.write_text("\n".join(text).rstrip() + "\n")
    progress(f"wrote {relative(DATASHEET)}")


def build(arguments):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    config, core_config = load_config(CONFIG), load_config(CORE_CONFIG)
    pending = read_pending()
    commit, changed = git_state()
    WORK.mkdir(parents=True, exist_ok=True)
    signoffs = take_signoffs(arguments.run)
    records = take_sims(arguments, config)

    # figures of both views, the sweeps, the eyes and the power
    views = read_views(config, records)
    missing = missing_cells(config, views)
    sweeps = {"bias_code": read_sweep(WORK / "sweep_bias_code", "bias_code", "mod_code"),
              "mod_code": read_sweep(WORK / "sweep_mod_code", "mod_code", "bias_code")}
    eyes = read_eyes(config)
    power = read_power(config, missing)
    state = f"commit {commit}" + (" with uncommitted changes to " + join_words(changed) if changed else "")
    notes = {name: signoff_note(folder, commit, record)
             for (name, record), folder in zip(signoffs.items(), (EXTRACTED, CORE))}

    # plots
    tt = config.processes["tt"]
    run = signoffs[CONFIG]["command"]
    description = f"Generated by make datasheet ({GENERATOR}) from {state}."
    sweep_commands = [records[f"sweep_{swept}"]["command"] for swept in ("bias_code", "mod_code")]
    plot_levels(pyplot, sweeps, LEVELS_PNG, description + " Runs: " + "; ".join(sweep_commands))
    plot_eyes(pyplot, eyes, EYES_PNG, description + f" Run: {run}, spec/prbs/*/prbs.txt")
    model_figures, fitted, transitions = read_model(config)
    plot_steps(pyplot, transitions, fitted, STEP_PNG,
               description + f" Run: {run}, spec/model/{tt}/runs/transitions")
    startup = startup_section(pyplot, config, description, run, missing)

    # sections
    noise_rows = sorted(bench_rows(config, "noise"), key=lambda row: row.figure)
    power_row = next(row for row in config.rows if row.figure == "p18_mw")
    conditions, reference = read_conditions(config)
    extracted = views[-1]
    mid_levels = section_mid_levels(config, read_post(config, "prbs", {}, model_fit.LEVEL_NAMES, missing),
                                    extracted.cells["step_ratio"], run)
    sections = [
        ("", section_overview(read_ports(), conditions, reference, read_diagram())),
        ("Specification", section_rows(config, views, pending,
                                       provenance(config, state, notes[CONFIG], records))),
        ("Level currents against the codes", section_levels(sweeps, LEVELS_PNG, sweep_commands, tt)),
        ("Eye diagrams", section_eyes(eyes, EYES_PNG, run) + "\n" + mid_levels),
        ("Model", section_model(model_figures, fitted, run)),
        ("Step response", section_step(fitted, STEP_PNG, run)),
        ("Output noise", section_noise(config, views, noise_rows)),
        ("Power", section_power(config, power, power_row)),
        startup,
        ("Layout", section_layout(read_draw_log(), read_core(core_config), LAYOUT_PNG, notes[CORE_CONFIG])),
        ("Open items", section_open(config, core_config, pending)),
    ]
    need(LAYOUT_PNG)
    write_datasheet(state, sections)
    if missing:
        raise DatasheetError("no value for " + "; ".join(missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
