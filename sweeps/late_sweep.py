#!/usr/bin/env python3
"""Late-decision sweep results as a Markdown page."""
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.patterns import change_class, changed_pattern, late_changes, pattern_text  # noqa: E402

BENCH = "late_sweep"
PUSHES = ("early", "delayed")
CASE = re.compile(r"^late case (\d+) (early|delayed): T(\d+) at (\S+) ps, WL(\d+) at (\S+) ps "
                  r"after EVAL start, code (\d+), (\d+) lines, order (\d+)")
FIGURE = re.compile(r"^(\w+) = (\S+)")


def read_runs(path):
    """Each late run of one log with its figures, and the review runs."""
    runs, review, totals = [], [], {}
    current = None
    with open(path) as handle:
        for line in handle:
            match = CASE.match(line)
            if match:
                current = {"case": int(match[1]), "push": match[2], "rise_ps": float(match[4]),
                           "word_ps": float(match[6]), "code": int(match[7]),
                           "lines": int(match[8]), "order": int(match[9])}
                runs.append(current)
                continue
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match[1], float(match[2])
            if name == "late_error_lsb" and current is not None:
                current["error"] = value
            elif name in ("review_lines", "review_error_lsb"):
                if name == "review_lines":
                    review.append({"lines": value})
                else:
                    review[-1]["error"] = value
            elif name in ("late_order", "late_t_falls"):
                totals[name] = value
    return runs, review, totals


def passed(run):
    return run["lines"] == 1 and run["error"] <= 1 and run["order"] == 1


def netlists(path):
    """signoff's own line on what ran from the schematic."""
    with open(path) as handle:
        for line in handle:
            if line.startswith("Not a sign-off."):
                return line.split(";")[0].replace("Not a sign-off. ", "").strip()
    raise SystemExit(f"{path} does not say which netlists ran")


def corner_section(corner, path, changes, summary):
    print(f"reading {path}")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: run the sweep at {corner} first")
    runs, review, totals = read_runs(path)
    expected = {(index, push) for index in range(len(changes)) for push in PUSHES}
    found = {(run["case"], run["push"]) for run in runs}
    if found != expected or len(runs) != len(expected) or any("error" not in run for run in runs):
        raise SystemExit(f"{path} holds {len(runs)} complete late runs, {len(expected)} expected")
    if set(totals) != {"late_order", "late_t_falls"} or len(review) != 5:
        raise SystemExit(f"{path} is cut short: totals or review runs are missing")

    # tally by class and push time
    tally = defaultdict(lambda: [0, 0, 0.0, 0])
    for run in runs:
        key = (change_class(changes[run["case"]]), run["push"])
        tally[key][0] += 1
        tally[key][1] += passed(run)
        tally[key][2] = max(tally[key][2], run["error"])
        tally[key][3] = max(tally[key][3], run["lines"])
    failures = [run for run in runs if not passed(run)]
    print(f"{corner}: {len(runs) - len(failures)} of {len(runs)} late runs pass")

    ran = netlists(summary)
    drawn = [cell for cell in ("sutel_rom", "sutel_latch") if cell not in ran]
    source = f"Netlists as signoff reports them: {ran}." + (
        f" The cells {' and '.join(drawn)} ran from their extracted layout." if drawn else "")
    lines = [f"## {corner}", "", source, ""]
    lines.append("| Class (new line, comparator above old line) | Push | Runs | Passed | Most lines | Worst error (LSB) |")
    lines.append("|---|---|---|---|---|---|")
    for key in sorted(tally):
        (step, offset), push = key
        runs_count, passes, worst, most = tally[key]
        lines.append(f"| ({step}, {offset}) | {push} | {runs_count} | {passes} | {most} | {worst:g} |")
    lines.append("")
    lines.append(f"T fell through mid-rail inside EVAL {totals['late_t_falls']:g} times over all runs. "
                 f"The order figure is {totals['late_order']:g} (1 when every push raised T inside "
                 "EVAL, and every delayed push did so after the old word line rose).")
    lines.append("")
    lines.append("The bubble 1111110x0000000 with tap 8 at IN, IN ± 10 uV and IN ± 100 uV gave "
                 + ", ".join(f"{int(item['lines'])} line{'s' if item['lines'] != 1 else ''} "
                             f"and {item['error']:g} LSB" for item in review) + ".")
    lines.append("")
    if failures:
        lines.append("| Case | Pattern | Comparator | Lines old to new | Push | Lines | Code | Error (LSB) | Order |")
        lines.append("|---|---|---|---|---|---|---|---|---|")
        for run in failures:
            change = changes[run["case"]]
            lines.append(f"| {run['case']} | {pattern_text(change.pattern)} | {change.comparator} | "
                         f"{change.old_line} to {change.new_line} | {run['push']} | {run['lines']} | "
                         f"{run['code']} | {run['error']:g} | {run['order']} |")
    else:
        lines.append("Every run selected one line within 1 LSB of either reading.")
    lines.append("")
    return lines, len(failures)


def main(build, output, corners):
    changes = late_changes()
    page = ["# Late-decision sweep", "",
            "Generated by sweeps/late_sweep.py from `make late-sweep`; do not edit.",
            "",
            f"The quantizer bench benches/late.sp ran every one of the {len(changes)} late changes "
            "(a single comparator turning from 0 to 1 between two allowed patterns, which moves "
            "the selected line) at two push times. The early push releases the changing "
            "comparator with 10 uA into OUTA at the time EVAL started in the bench's first run. "
            "The delayed push holds it at its mid level until the old "
            "line's word line rises, then releases it with 10 uA into OUTA. A run passes with one "
            "line at EVAL end, a code within 1 LSB of the nearer count of ones, and T rising inside "
            "EVAL (after the old word line for a delayed push).", ""]
    failed = 0
    for corner in corners:
        path = os.path.join(build, corner, "spec", BENCH, corner, "run.log")
        summary = os.path.join(build, f"{corner}.log")
        section, count = corner_section(corner, path, changes, summary)
        page += section
        failed += count
    with open(output, "w") as handle:
        handle.write("\n".join(page))
    print(f"wrote {output}: {failed} failing runs")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: late_sweep.py BUILD_DIR OUTPUT.md CORNER...")
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
