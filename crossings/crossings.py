"""Block benches at the crossed corners: runs them through signoff and writes doc/crossings.md."""

import argparse
import concurrent.futures
import csv
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/lestrel_crossings.toml"
RUNS = "build/signoff/crossings"
DOCUMENT = "doc/crossings.md"

CORNERS = ["sf_typ", "fs_typ", "ff_hot_low", "ss_cold_lowrc", "fs_cold", "sf_hot",
           "tt_cold", "tt_hot", "tt_low", "tt_high"]
# the ramp goes first because it is by far the longest, so the two slots finish together
BENCHES = ["ramp", "fe_op", "settling", "slice_unit", "track_ac", "buffer_ac", "trim_tree",
           "ladder"]
# Runs at once, each on one core; two unless --parallel says otherwise, as the machine is shared.
PARALLEL_RUNS = 2

# Table columns: heading and the printed figure (BENCH.NAME)
COLUMNS = [
    ("G", "fe_op.buffer_gain"),
    ("G x H", "fe_op.source_gain"),
    ("Gain ratio", "fe_op.gain_ratio"),
    ("Output CM (mV)", "fe_op.output_cm_mv"),
    ("Tail margin (mV)", "fe_op.tail_margin_mv"),
    ("Preamp gain c1", "fe_op.preamp_gain_c1"),
    ("Preamp gain c4", "fe_op.preamp_gain_c4"),
    ("Preamp gain c7", "fe_op.preamp_gain_c7"),
    ("f3db (MHz)", "track_ac.f3db_mhz"),
    ("Buffer pole (GHz)", "buffer_ac.buffer_pole_ghz"),
    ("Settling error (mV)", "settling.error_mv"),
    ("Tree tau (ps)", "trim_tree.tree_tau_ps"),
    ("Ladder error (%)", "ladder.segment_error_pct"),
    ("Code errors", "ramp.code_errors"),
    ("Inner code errors", "ramp.code_errors_inner"),
    ("Codes seen", "ramp.codes_seen"),
]
# No bench prints the gain ratio yet, so its column appears only once one does.
OPTIONAL_FIGURES = {"fe_op.gain_ratio"}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


class CrossingError(Exception):
    """A run folder or configuration that cannot be read."""


# ---- Configuration ---------------------------------------------------------------------------

def load_configuration(path, root=ROOT):
    """Rows and corners of a signoff configuration, following its includes."""
    rows, corners = [], []
    pending = [path]
    while pending:
        name = pending.pop()
        try:
            with open(os.path.join(root, name), "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{name}: {error}") from error
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        rows.extend(data.get("spec", []))
        corners.extend(data.get("corner", []))
    return rows, {corner["name"]: corner for corner in corners}


def row_labels(rows):
    """Map each label that table.md prints (the row's about, else its name) to the row."""
    labels = {}
    for row in rows:
        label = row.get("about", row["name"])
        if label in labels:
            raise CrossingError(f"two rows print the same label: {label}")
        labels[label] = row
    return labels


# ---- One run folder --------------------------------------------------------------------------

def read_values(path):
    """Row figures from spec/values.csv, by row name."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise CrossingError(f"{path}: unexpected header {reader.fieldnames}")
            values = {}
            for line in reader:
                if None in line or None in line.values():
                    raise CrossingError(f"{path}: line {reader.line_num} has the wrong number of fields")
                try:
                    line["value"] = float(line["value"])
                except ValueError as error:
                    raise CrossingError(f"{path}: line {reader.line_num}: {error}") from error
                values[line["row"]] = line
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from error
    return values


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by its heading."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from error
    if len(lines) < 2 or not lines[0].startswith("|") or not set(lines[1]) <= set("|-: "):
        raise CrossingError(f"{path}: not a markdown table")
    heading = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if heading[0] != "Row" or "Status" not in heading or "Limit" not in heading:
        raise CrossingError(f"{path}: unexpected heading {heading}")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(heading):
            raise CrossingError(f"{path}: garbled line: {line}")
        table.append(dict(zip(heading, cells)))
    return table


def read_summary(path, bench, corner):
    """The figures that signoff printed for the run, or the reason it gave none."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from error
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"{path}: expected one line starting '{prefix}', found {len(lines)}")
    netlist = re.search(r"Not a sign-off\. (.*?); runs in", text)
    netlist = netlist.group(1) if netlist else None

    # A run that gave no figures prints its reason on the same line, starting with the tool's
    # name. signoff prints a vector as its least and greatest value (a..b), which we leave
    # out, and cuts a long line short with "and N more".
    items = [item.strip() for item in lines[0].split(",")]
    if not FIGURE.match(items[0]):
        return {}, lines[0].strip(), netlist, 0
    cut = re.search(r" and (\d+) more$", items[-1])
    if cut:
        items[-1] = items[-1][:cut.start()]
    figures = {}
    for item in items:
        pair = FIGURE.match(item)
        if pair is None:
            raise CrossingError(f"{path}: garbled figure '{item}'")
        if ".." in pair.group(2):
            continue
        try:
            figures[f"{bench}.{pair.group(1)}"] = float(pair.group(2))
        except ValueError as error:
            raise CrossingError(f"{path}: garbled figure '{item}'") from error
    return figures, None, netlist, int(cut.group(1)) if cut else 0


def read_run(folder, bench, corner, labels):
    """One run: its record, the figures printed and the rows judged, as signoff gave them."""
    try:
        with open(os.path.join(folder, "crossing.json")) as handle:
            record = json.load(handle)
        cpu_s, exit_code = float(record["cpu_s"]), int(record["exit"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossingError(f"{folder}/crossing.json: {error}") from error

    run = {"bench": bench, "corner": corner, "cpu_s": cpu_s, "exit": exit_code,
           "tool_error": record.get("tool_error"), "figures": {}, "failure": None,
           "netlist": None, "cut": 0, "rows": []}
    if run["tool_error"]:
        return run

    run["figures"], run["failure"], run["netlist"], run["cut"] = read_summary(
        os.path.join(folder, "signoff.out"), bench, corner)

    values = read_values(os.path.join(folder, "spec", "values.csv"))
    for line in read_table(os.path.join(folder, "spec", "table.md")):
        row = labels.get(line["Row"])
        if row is None:
            raise CrossingError(f"{folder}: table.md has a row no configuration names: {line['Row']}")
        value = values.get(row["name"])
        if line["Worst"] and value is None:
            raise CrossingError(f"{folder}: row {row['name']} is in table.md but not in values.csv")
        run["rows"].append({
            "name": row["name"], "figure": row["figure"], "limit": line["Limit"],
            "unit": line["Unit"], "status": line["Status"],
            "value": value["value"] if value else None,
            "netlist": value["netlist"] if value else None,
        })
    return run


def read_runs(runs_folder, labels, benches=BENCHES, corners=CORNERS):
    return {(bench, corner): read_run(os.path.join(runs_folder, bench, corner), bench, corner, labels)
            for bench in benches for corner in corners}


# ---- Document --------------------------------------------------------------------------------

def number(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def cell(runs, corner, figure):
    """Table cell: the figure as signoff printed it, marked where its row missed."""
    bench = figure.split(".")[0]
    run = runs.get((bench, corner))
    if run is None:
        return "not run"
    if run["tool_error"]:
        return "tool error"
    if run["failure"] is not None:
        return "run failed"
    if figure not in run["figures"]:
        return "cut from signoff's line" if run.get("cut") else "not printed"
    text = number(run["figures"][figure])
    if any(row["figure"] == figure and row["status"].startswith("missed") for row in run["rows"]):
        text = f"**{text}** (missed)"
    return text


def misses(runs):
    """Every row that signoff printed as missed or not measured, corner by corner."""
    found = []
    for (bench, corner), run in runs.items():
        for row in run["rows"]:
            if row["status"].startswith("missed") or row["status"] == "not measured":
                found.append((corner, bench, row))
    order = {name: index for index, name in enumerate(CORNERS)}
    return sorted(found, key=lambda item: (order.get(item[0], len(order)), item[0], item[1]))


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def render(runs, meta, corner_settings, benches=BENCHES, corners=CORNERS):
    printed = {figure for run in runs.values() for figure in run["figures"]}
    columns = [(heading, figure) for heading, figure in COLUMNS
               if figure not in OPTIONAL_FIGURES or figure in printed]
    netlists = {}
    for run in runs.values():
        if run["netlist"]:
            netlists.setdefault(run["netlist"], []).append(run["bench"])

    out = ["# Crossed corners", ""]
    out.append("This file is generated by `make crossings` (crossings/crossings.py), which runs the "
               "benches and then writes it. `crossings.py report` writes it again from the last "
               "run's folders. It is not edited by hand.")
    out.append("")
    out.append(
        "The locked corners move process, supply, temperature and the passives together. Here "
        "each block's shortest bench runs once at corners that cross them, through "
        "`signoff sim crossings/lestrel_crossings.toml BENCH --corner NAME`. Every figure below "
        "is the one signoff printed for that bench and corner, and a row's verdict is signoff's "
        "own. Because a single corner is given on the command line, every row that reads a "
        "bench is judged at that corner, including rows that CI holds to fewer corners "
        "(tail_margin at ss_cold, for example).")
    out.append("")
    out.append(f"Run started {meta['started']} and took {minutes(meta['wall_s'])} minutes of wall "
               f"time, {meta.get('parallel', PARALLEL_RUNS)} runs at a time, at commit {meta['commit']}"
               f"{' with uncommitted changes' if meta.get('dirty') else ''}.")
    out.append("")
    if netlists:
        out += ["| Benches | Netlists, as signoff reported them |", "|---|---|"]
        for netlist, names in sorted(netlists.items()):
            out.append(f"| {', '.join(sorted(set(names), key=benches.index))} | {netlist} |")
        out.append("")

    out += ["## Corners", "", "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
            "|---|---|---|---|---|"]
    for corner in corners:
        settings = corner_settings.get(corner, {})
        passives = settings.get("res", "typical")
        out.append(f"| {corner} | {settings.get('process', '?')} | {settings.get('vdd', '?')} | "
                   f"{settings.get('temp', '?')} | {passives} |")
    out.append("")

    out += ["## Figures", ""]
    out.append(
        "G is fe_op's buffer gain and G x H its gain from the source to the buffer output in "
        "hold. The preamp gains are fe_op's, at the trips of comparators 1, 4 and 7. Tree tau is "
        "the trim tree's time constant at comparator 7, code 7. The ladder error is the worst "
        "segment's deviation from an eighth of the span. The ramp columns count samples with a "
        "wrong code at least 50 mV (code errors) and 25 mV (inner) from every ideal threshold.")
    if "fe_op.gain_ratio" not in printed:
        out.append("No bench prints the gain ratio G x H / gain_ref yet, so it has no column.")
    out.append("")
    out.append("| Corner | " + " | ".join(heading for heading, _ in columns) + " |")
    out.append("|---" * (len(columns) + 1) + "|")
    for corner in corners:
        out.append(f"| {corner} | " + " | ".join(cell(runs, corner, figure) for _, figure in columns) + " |")
    out.append("")

    out += ["## Rows missed or not measured", ""]
    missed = misses(runs)
    if missed:
        out += ["| Corner | Row | Figure | Value | Limit | Status |", "|---|---|---|---|---|---|"]
        for corner, bench, row in missed:
            value = f"{number(row['value'])} {row['unit']}" if row["value"] is not None else "none"
            out.append(f"| {corner} | {row['name']} | {row['figure']} | {value} | {row['limit']} | "
                       f"{row['status']} |")
    else:
        out.append("Every row that these benches feed was met at every crossed corner.")
    out.append("")

    failed = [(run["corner"], run["bench"], run["tool_error"] or run["failure"])
              for run in runs.values() if run["tool_error"] or run["failure"] is not None]
    if failed:
        out += ["## Failed runs", "", "| Corner | Bench | Reason |", "|---|---|---|"]
        for corner, bench, reason in sorted(failed):
            out.append(f"| {corner} | {bench} | {reason.replace('|', '/')} |")
        out.append("")

    out += ["## CPU time", "",
            "CPU seconds of each run, signoff and its simulators together, on one core.", ""]
    out.append("| Corner | " + " | ".join(benches) + " |")
    out.append("|---" * (len(benches) + 1) + "|")
    for corner in corners:
        out.append(f"| {corner} | " + " | ".join(f"{runs[(bench, corner)]['cpu_s']:.0f}"
                                             for bench in benches) + " |")
    total = sum(run["cpu_s"] for run in runs.values())
    out += ["", f"All runs took {minutes(total)} CPU minutes.", ""]
    return "\n".join(out)


# ---- Runs ------------------------------------------------------------------------------------

def run_one(bench, corner, runs_folder, environment):
    """Run one bench at one corner in its own folder and record its exit, CPU and wall time."""
    folder = os.path.join(runs_folder, bench, corner)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    # signoff empties its folder first, so its output waits beside the folder until the end
    output = f"{folder}.out"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder]
    record = {"command": " ".join(command), "tool_error": None}
    start = time.monotonic()
    with open(output, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=handle,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            process = None
            record["tool_error"] = f"signoff did not start: {error}"
        if process is not None:
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    record["wall_s"] = time.monotonic() - start
    record["cpu_s"] = usage.ru_utime + usage.ru_stime if process else 0.0
    record["exit"] = process.returncode if process else -1

    # exit 1 is a miss or a failed bench, which the folder records; anything else is signoff's
    if process is not None and process.returncode not in (0, 1):
        record["tool_error"] = f"signoff exited with {process.returncode}"
    elif process is not None and not os.path.isfile(os.path.join(folder, "spec", "table.md")):
        record["tool_error"] = "signoff left no spec/table.md"
    os.makedirs(folder, exist_ok=True)
    shutil.move(output, os.path.join(folder, "signoff.out"))
    with open(os.path.join(folder, "crossing.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return record


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def run_all(runs_folder, benches, corners, parallel=PARALLEL_RUNS):
    environment = dict(os.environ)
    venv = os.path.join(ROOT, "build", "venv", "bin")
    environment["PATH"] = venv + os.pathsep + environment.get("PATH", "")
    changes = git("status", "--porcelain", "--", ".", f":(exclude){DOCUMENT}")
    meta = {"started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": git("rev-parse", "--short=12", "HEAD"), "dirty": bool(changes), "parallel": parallel}

    start = time.monotonic()
    jobs = [(bench, corner) for bench in benches for corner in corners]
    tool_errors = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {pool.submit(run_one, bench, corner, runs_folder, environment): (bench, corner)
                   for bench, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, corner = futures[future]
            record = future.result()
            tool_errors += bool(record["tool_error"])
            print(f"crossings: {bench} at {corner}, exit {record['exit']}, "
                  f"{record['cpu_s']:.0f} s CPU{', ' + record['tool_error'] if record['tool_error'] else ''}",
                  flush=True)
    meta["wall_s"] = time.monotonic() - start
    with open(os.path.join(runs_folder, "run.json"), "w") as handle:
        json.dump(meta, handle, indent=1)
    return tool_errors


def write_document(runs_folder, benches, corners, document):
    rows, corner_settings = load_configuration(CONFIG)
    with open(os.path.join(runs_folder, "run.json")) as handle:
        meta = json.load(handle)
    runs = read_runs(runs_folder, row_labels(rows), benches, corners)
    with open(os.path.join(ROOT, document), "w") as handle:
        handle.write(render(runs, meta, corner_settings, benches, corners))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "report"],
                        help="run every bench at every crossing, then report; or report only")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", default=RUNS, help="folder of the run folders")
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--parallel", type=int, default=PARALLEL_RUNS, help="runs at once, one core each")
    arguments = parser.parse_args()
    benches, corners = arguments.benches.split(","), arguments.corners.split(",")
    runs_folder = os.path.join(ROOT, arguments.runs)

    tool_errors = 0
    if arguments.action == "run":
        shutil.rmtree(runs_folder, ignore_errors=True)
        os.makedirs(runs_folder)
        if arguments.parallel < 1:
            print("crossings: --parallel needs at least one run", file=sys.stderr)
            return 1
        tool_errors = run_all(runs_folder, benches, corners, arguments.parallel)
    try:
        write_document(runs_folder, benches, corners, arguments.document)
    except (CrossingError, OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if tool_errors:
        print(f"crossings: {tool_errors} runs met a tool error", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
