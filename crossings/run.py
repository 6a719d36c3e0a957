#!/usr/bin/env python3
"""Crossing runs of each block's shortest bench."""
import concurrent.futures
import hashlib
import json
import os
import re
import subprocess
import sys
import time
import tomllib

CONFIG = "crossings/crossings.toml"
OUT = "build/crossings"
RESULTS = "crossings/RESULTS.md"
WORKERS = int(os.environ.get("CROSSINGS_WORKERS", "3"))

CROSSINGS = ["slow_cold", "fast_hot_low", "ss_hot_passive_low", "ff_cold_passive_high"]
COMMON_MODE_CORNERS = ["tt", "slow_cold"]
CORNER_ORDER = ["tt"] + CROSSINGS
SOURCES = ["spice", "benches", "sutel", "signoff", CONFIG]

# figures that every run of a bench must print, longest bench first
BENCHES = {
    "bubble": ["lines", "code_error_lsb", "hold_mismatches"],
    "meta": ["code_error_lsb", "lines", "split_mv", "late_resolved", "late_lines", "late_error_lsb"],
    "offset": ["offset_mv"],
    "frontend_offset": ["offset_mv"],
    "power": ["total_uw", "supply_uw", "reference_uw", "clock_uw"],
    "stb": ["pm_deg", "gbw_mhz", "dc_loop_gain_db"],
    "startup": ["bias_ua", "supply_ua"],
}
COMMON_MODE = ["cm0_code_errors", "cm50_code_errors", "cm0_vout_error_lsb", "cm50_vout_error_lsb"]

BLOCKS = {
    "startup": "bias",
    "stb": "front end",
    "frontend_offset": "front end",
    "offset": "comparator",
    "power": "channel",
    "bubble": "quantizer and ROM",
    "meta": "quantizer and ROM",
    "common_mode": "channel",
}

ROW_LINE = re.compile(r"row (\S+), ([^:]+): (.*)")
ROW_RESULT = re.compile(r"(\S+) ?(\S*) \(([^)]*)\) at (.*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def load_config(path):
    """The configuration with its includes, as one dictionary of lists."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "cell": []}
    if "include" in config:
        merged = load_config(config["include"])
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def jobs():
    work = [(bench, corner) for bench in BENCHES for corner in CROSSINGS]
    work += [("common_mode", corner) for corner in COMMON_MODE_CORNERS]
    order = ["bubble", "common_mode", "meta", "offset", "frontend_offset", "power", "stb", "startup"]
    return sorted(work, key=lambda job: order.index(job[0]))


def simulate(bench, corner):
    folder = f"{OUT}/{corner}/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder, "-j", "1"]
    print(f"start {bench} at {corner}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    os.makedirs(folder, exist_ok=True)
    with open(f"{folder}/sim.log", "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    print(f"done {bench} at {corner} in {seconds:.0f} s, exit {done.returncode}", flush=True)
    return {"bench": bench, "corner": corner, "seconds": seconds, "code": done.returncode,
            "output": done.stdout, "log": f"{folder}/sim.log"}


def parse(run):
    """Figures and row results that signoff printed for one run, with any faults."""
    bench, corner = run["bench"], run["corner"]
    figures, rows, faults = {}, {}, []

    # read the summary line of the run
    prefix = f"{bench} {corner}"
    summaries = [line for line in run["output"].splitlines() if line.startswith(prefix)]
    if len(summaries) != 1:
        faults.append(f"expected one summary line, found {len(summaries)}")
    for line in summaries:
        words = line.split(": ", 1)[1] if ": " in line else ""
        for pair in words.split(", "):
            name, _, value = pair.partition("=")
            if not name or not value or not NUMBER.match(value):
                faults.append(f"unparsed figure {pair!r}")
                continue
            figures[name] = value

    # read the row lines
    for line in run["output"].splitlines():
        match = ROW_LINE.fullmatch(line)
        if not match:
            continue
        name, status, detail = match.groups()
        result = ROW_RESULT.match(detail)
        if not result:
            faults.append(f"row {name} {status}: {detail}")
            continue
        value, unit, limit, where = result.groups()
        rows[name] = {"status": status, "value": value, "unit": unit, "limit": limit, "where": where}

    # read which netlists the run used
    notes = [line for line in run["output"].splitlines() if line.startswith("Not a sign-off. ")]
    run["netlists"] = notes[0].removeprefix("Not a sign-off. ").split(";")[0] if notes else "not reported"

    # check that every expected figure came out
    expected = COMMON_MODE if bench == "common_mode" else BENCHES[bench]
    for name in expected:
        if name not in figures:
            faults.append(f"figure {name} missing")
    if run["code"] != 0 and not faults and all(row["status"].startswith("met") for row in rows.values()):
        faults.append(f"signoff sim exited {run['code']} with every row met")
    return figures, rows, faults


def drawn_as_schematic(run, config):
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    return [name for name in drawn if run["netlists"].startswith("Schematic of") and name in run["netlists"]]


def entries(run, figures, rows, spec):
    """Table lines for one run, one for each row and one for each named figure that no row judges."""
    bench = run["bench"]
    expected = COMMON_MODE if bench == "common_mode" else BENCHES[bench]
    lines = []
    for name, value in figures.items():
        judged = [row for row in spec if row.get("figure") == f"{bench}.{name}"]
        if not judged and name not in expected:
            continue
        for row in judged:
            result = rows.get(row["name"])
            if result is None:
                lines.append((bench, name, row["name"], run["corner"], value, "", "not reported"))
                continue
            status = result["status"] + " (stretch)" * bool(row.get("stretch"))
            value = f"{result['value']} {result['unit']}".strip()
            detail = result["where"].removeprefix(run["corner"]).lstrip(",; ")
            if detail:
                value += f" ({detail})"
            elif ".." in figures[name]:
                value += f" (printed {figures[name]})"
            lines.append((bench, name, row["name"], run["corner"], value, result["limit"], status))
        if not judged:
            lines.append((bench, name, "", run["corner"], value, "", "printed, no row"))
    return lines


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES],
                             capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in changed if line.strip())
    if changed:
        return f"commit {commit} with local changes in {', '.join(changed)}"
    return f"commit {commit}"


def fingerprint():
    """Digest of every file that the runs read, to catch an edit made while they ran."""
    digest = hashlib.sha256()
    for source in SOURCES:
        paths = [source] if os.path.isfile(source) else sorted(
            os.path.join(folder, name) for folder, _, names in os.walk(source) for name in names)
        for path in paths:
            if "__pycache__" in path:
                continue
            digest.update(path.encode())
            with open(path, "rb") as handle:
                digest.update(handle.read())
    return digest.hexdigest()


def sort_key(line):
    bench, figure, row, corner = line[:4]
    expected = COMMON_MODE if bench == "common_mode" else BENCHES[bench]
    place = expected.index(figure) if figure in expected else len(expected)
    return list(BLOCKS).index(bench), place, figure, row, CORNER_ORDER.index(corner)


def write_results(runs, table, config, failures, source):
    used = {run["corner"] for run in runs}
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    netlists = (f"The drawn cells ({', '.join(drawn)}) were simulated from their extracted layouts, "
                "and every other block as its schematic with estimated wire loads. The Runs table "
                "gives the netlists that signoff named for each run." if drawn else
                "Every block was simulated as its schematic, with estimated wire loads and no extracted layout.")
    text = ["# Crossing runs", ""]
    text.append(
        f"These figures were made by `make crossings` on {source}. It runs "
        f"`signoff sim {CONFIG} BENCH --corner CORNER` once for each bench and corner below. "
        f"{netlists} The limits and the verdicts are those that signoff printed for the rows of the "
        "sign-off configuration and of the crossing configuration. The power rows are stated by "
        "the specification at typical only, so at a crossing they are given for reference.")
    text.append("")
    text.append("The offset and frontend_offset benches ran their 30 fixed-seed mismatch samples at each crossing. The input "
                "common mode is the mean of INP and INN, and the common-mode bench converts the centre "
                "of every code once at 0 mV and once at 50 mV.")
    text += ["", "## Corners", "", "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in config["corner"]:
        if corner["name"] in used:
            passives = corner.get("res", "typical")
            text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")

    text += ["", "## Figures", "",
             "The table holds every figure that a row judges and the other figures that each bench is "
             "written to report. Intermediate measures that the decks also print (such as eval_start "
             "or probe_current) are left out, and each run's sim.log holds them.", "",
             "| Block | Bench | Figure | Row | Corner | Value | Limit | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, figure, row, corner, value, limit, status in sorted(table, key=sort_key):
        text.append(f"| {BLOCKS[bench]} | {bench} | {figure} | {row} | {corner} | {value} | {limit} | {status} |")

    text += ["", "## Runs", "", "| Bench | Corner | Wall time (s) | Netlists | Outcome |", "|---|---|---|---|---|"]
    for run in runs:
        outcome = "; ".join(run["faults"]) or ("rows met" if run["code"] == 0 else "a row missed")
        text.append(f"| {run['bench']} | {run['corner']} | {run['seconds']:.0f} | {run['netlists']} | {outcome} |")
    if failures:
        text += ["", "## Failures", ""] + [f"- {line}" for line in failures]
    with open(RESULTS, "w") as handle:
        handle.write("\n".join(text) + "\n")


def run_all():
    source, before = revision(), fingerprint()
    work = jobs()
    print(f"{len(work)} runs on {WORKERS} workers into {OUT}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: simulate(*job), work))
    record = {"source": source, "changed": fingerprint() != before, "runs": runs}
    with open(f"{OUT}/runs.json", "w") as handle:
        json.dump(record, handle, indent=1)
    return record


def main():
    if not os.path.isfile(CONFIG):
        raise SystemExit(f"run from the project root: {CONFIG} not found")
    config = load_config(CONFIG)

    # run the benches, or with --report read the last run's record again
    if sys.argv[1:] == ["--report"]:
        with open(f"{OUT}/runs.json") as handle:
            record = json.load(handle)
        print(f"reading {len(record['runs'])} runs from {OUT}/runs.json")
    else:
        record = run_all()
    runs, source = record["runs"], record["source"]

    # collect figures and verdicts
    table, failures = [], []
    ordered = sorted(runs, key=lambda run: (list(BLOCKS).index(run["bench"]), CORNER_ORDER.index(run["corner"])))
    for run in ordered:
        figures, rows, faults = parse(run)
        faults += [f"{name} has a layout but ran as its schematic" for name in drawn_as_schematic(run, config)]
        run["faults"] = faults
        failures += [f"{run['bench']} at {run['corner']}: {fault} (see {run['log']})" for fault in faults]
        for line in entries(run, figures, rows, config["spec"]):
            table.append(line)
            if line[6].startswith("missed") and "(stretch)" not in line[6]:
                failures.append(f"{run['bench']} at {run['corner']}: row {line[2]} missed at {line[4]} ({line[5]})")
            if line[6] == "not reported" or line[6].startswith("not measured"):
                failures.append(f"{run['bench']} at {run['corner']}: row {line[2]} not measured")

    if record["changed"]:
        failures.append(f"a file under {', '.join(SOURCES)} changed while the benches ran")
    write_results(ordered, table, config, failures, source)
    print(f"wrote {RESULTS}")
    for line in failures:
        print(f"FAIL {line}")
    if failures:
        raise SystemExit(f"{len(failures)} failures at the crossings")
    print("every run finished and every row was met")


if __name__ == "__main__":
    main()
