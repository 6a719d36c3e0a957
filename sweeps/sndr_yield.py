#!/usr/bin/env python3
"""SNDR yield over mismatch samples as a Markdown page."""
import csv
import math
import os
import re
import statistics
import sys

BENCH = "sndr"
LIMIT_DB = 23.0
COUNTED_DB = (LIMIT_DB, 24.0, 25.0)
WORST_SHOWN = 3
WHERE = re.compile(r"^(\w+) sample (\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}(-dirty)?$")


class YieldError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise YieldError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise YieldError(f"{what}: {text} is not finite")
    return value


def read_values(path, corner):
    """sndr_db of each sample from signoff's values.csv, keyed by sample number."""
    if not os.path.exists(path):
        raise YieldError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise YieldError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] != BENCH:
                continue
            match = WHERE.match(line["where"] or "")
            if not match or match[1] != corner:
                raise YieldError(f"{path}: sndr row at '{line['where']}', not a sample of {corner}")
            sample = int(match[2])
            if sample in values:
                raise YieldError(f"{path}: sample {sample} is listed twice")
            values[sample] = number(line["value"], f"{path} sample {sample}")
    return values


def read_log(path):
    """Figures printed as NAME = VALUE in one sample's log."""
    if not os.path.exists(path):
        raise YieldError(f"{path} is missing")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = match[2]
    return figures


def read_corner(build, corner, samples):
    """Each sample's sndr_db and output_at_zero_mv at one corner."""
    spec = os.path.join(build, corner, "spec")
    values = read_values(os.path.join(spec, "values.csv"), corner)
    expected = set(range(1, samples + 1))
    if set(values) != expected:
        missing = sorted(expected - set(values))
        extra = sorted(set(values) - expected)
        raise YieldError(f"{corner}: sndr_db for samples {sorted(values)}, "
                         f"missing {missing}, unexpected {extra}")

    results = []
    for sample in sorted(values):
        path = os.path.join(spec, BENCH, f"{corner}_sample_{sample}", "command.log")
        figures = read_log(path)
        for name in ("sndr_db", "output_at_zero_mv"):
            if name not in figures:
                raise YieldError(f"{path} does not print {name}")
        logged = number(figures["sndr_db"], f"{path} sndr_db")
        if abs(logged - values[sample]) > 1e-3:
            raise YieldError(f"{path}: sndr_db {logged} against {values[sample]} in values.csv")
        results.append({"sample": sample, "sndr_db": values[sample],
                        "output_at_zero_mv": number(figures["output_at_zero_mv"],
                                                    f"{path} output_at_zero_mv")})
    return results


def summarize(results):
    """Counts at or above each level, range, median and the worst samples, lowest first."""
    if not results:
        raise YieldError("no samples to summarize")
    ranked = sorted(results, key=lambda result: (result["sndr_db"], result["sample"]))
    zero = statistics.median(result["output_at_zero_mv"] for result in results)
    at_least = {level: sum(result["sndr_db"] >= level for result in results)
                for level in COUNTED_DB}
    return {"samples": len(results),
            "met": at_least[LIMIT_DB],
            "at_least": at_least,
            "lowest_db": ranked[0]["sndr_db"],
            "highest_db": ranked[-1]["sndr_db"],
            "median_db": statistics.median(result["sndr_db"] for result in results),
            "worst": ranked[0],
            "worst_samples": ranked[:WORST_SHOWN],
            "median_zero_mv": zero}


def read_commit(path):
    """Commit that a corner ran on, as the Makefile recorded it before the run."""
    if not os.path.exists(path):
        raise YieldError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        text = handle.read().strip()
    if not COMMIT.match(text):
        raise YieldError(f"{path} holds '{text}', not a commit")
    return text


def netlists(path):
    """signoff's own line on what ran from the schematic."""
    if not os.path.exists(path):
        raise YieldError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.startswith("Not a sign-off."):
                return line.split(";")[0].replace("Not a sign-off. ", "").strip()
    raise YieldError(f"{path} does not say which netlists ran")


def sample_folder(build, corner, sample):
    return os.path.join(build, corner, "spec", BENCH, f"{corner}_sample_{sample}")


def page(summaries, sources, commits, samples, build):
    lines = ["<!-- Generated by sweeps/sndr_yield.py from `make sndr-yield`; do not edit. -->",
             "# SNDR yield", "",
             f"The sndr bench ran {samples} fixed-seed mismatch samples at each corner below "
             "(`signoff sim signoff/sutel.toml sndr --samples N`). Each figure is from the "
             "channel model, built from block runs of the same corner and sample, with the "
             "comparator noise an estimate from .noise. The specification's limit is "
             f"{LIMIT_DB:g} dB. A commit marked dirty ran with changes not yet committed.", ""]
    for corner, source in sources.items():
        drawn = [cell for cell in ("sutel_rom", "sutel_latch") if cell not in source]
        lines.append(f"Netlists at {corner} as signoff reports them: {source}."
                     + (f" The cells {' and '.join(drawn)} ran from their extracted layout."
                        if drawn else ""))
    counted = " | ".join(f"At least {level:g} dB" for level in COUNTED_DB)
    lines += ["", f"| Corner | Commit | Samples | Range (dB) | Median (dB) | {counted} | "
              "Worst sample |",
              "|---|---|---|---|---|" + "---|" * len(COUNTED_DB) + "---|"]
    for corner, summary in summaries.items():
        counts = " | ".join(str(summary["at_least"][level]) for level in COUNTED_DB)
        lines.append(f"| {corner} | {commits[corner]} | {summary['samples']} | "
                     f"{summary['lowest_db']:.3f} to {summary['highest_db']:.3f} | "
                     f"{summary['median_db']:.3f} | {counts} | {summary['worst']['sample']} |")
    lines += ["", "The front end's output at zero input (output_at_zero_mv) of the lowest samples, "
              "against the median of all samples at the same corner:", "",
              "| Corner | Sample | SNDR (dB) | Output at zero input (mV) | From the median (mV) |",
              "|---|---|---|---|---|"]
    for corner, summary in summaries.items():
        for result in summary["worst_samples"]:
            shift = result["output_at_zero_mv"] - summary["median_zero_mv"]
            lines.append(f"| {corner} | {result['sample']} | {result['sndr_db']:.3f} | "
                         f"{result['output_at_zero_mv']:.3f} | {shift:+.3f} |")

    # point at the lowest sample of all for the loss breakdown
    corner = min(summaries, key=lambda name: (summaries[name]["worst"]["sndr_db"], name))
    worst = summaries[corner]["worst"]
    folder = sample_folder(build, corner, worst["sample"])
    lines += ["", f"The lowest sample of all is {corner} sample {worst['sample']} at "
              f"{worst['sndr_db']:.3f} dB. `make sndr-loss SNDR_RUN={folder}` gives the SNDR "
              "that each of its errors costs."]
    return "\n".join(lines) + "\n"


def main(build, output, samples, corners):
    if not corners:
        raise YieldError("no corners given")
    if len(set(corners)) != len(corners):
        raise YieldError(f"a corner is listed twice in {' '.join(corners)}")
    summaries, sources, commits = {}, {}, {}
    for corner in corners:
        print(f"reading {corner} from {os.path.join(build, corner)}")
        results = read_corner(build, corner, samples)
        summaries[corner] = summarize(results)
        sources[corner] = netlists(os.path.join(build, f"{corner}.log"))
        commits[corner] = read_commit(os.path.join(build, f"{corner}.commit"))
        summary = summaries[corner]
        print(f"{corner}: {summary['met']} of {summary['samples']} samples at least "
              f"{LIMIT_DB:g} dB, {summary['lowest_db']:.3f} to {summary['highest_db']:.3f} dB, "
              f"worst sample {summary['worst']['sample']}")
    with open(output, "w") as handle:
        handle.write(page(summaries, sources, commits, samples, build))
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: sndr_yield.py BUILD_DIR OUTPUT.md SAMPLES CORNER...")
    try:
        count = int(sys.argv[3])
        if count < 2:
            raise ValueError
    except ValueError:
        raise SystemExit(f"SAMPLES must be a count of 2 or more, not '{sys.argv[3]}'") from None
    try:
        main(sys.argv[1], sys.argv[2], count, sys.argv[4:])
    except YieldError as error:
        raise SystemExit(f"error: {error}") from None
