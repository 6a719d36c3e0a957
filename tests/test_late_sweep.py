"""Late-sweep page from written run logs."""

import importlib.util
from pathlib import Path

import pytest

from sutel.patterns import late_changes

SCRIPT = Path(__file__).resolve().parent.parent / "sweeps" / "late_sweep.py"
spec = importlib.util.spec_from_file_location("late_sweep", SCRIPT)
late_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(late_sweep)

SUMMARY = "Not a sign-off. Schematic of sutel_comparator; runs in build\n"


def run_lines(case, push, lines=1, error=0, order=1, code=5):
    return [f"late case {case} {push}: T4 at 800.5 ps, WL3 at 1E+12 ps after EVAL start, "
            f"code {code}, {lines} lines, order {order}",
            f"late_lines = {lines}",
            f"late_error_lsb = {error}"]


def write_log(folder, corner, bad=None, reverse=False, drop=None):
    """A whole sweep log, with one run made bad, the runs reversed or one left out."""
    text = []
    for offset in (0, 1e-5, -1e-5, 1e-4, -1e-4):
        text += [f"review: tap 8 at IN + {offset} V, code 6, 1 lines", "review_lines = 1",
                 "review_error_lsb = 0"]
    runs = [(case, push) for case in range(len(late_changes())) for push in ("early", "delayed")]
    if reverse:
        runs.reverse()
    for case, push in runs:
        if (case, push) == drop:
            continue
        if (case, push) == bad:
            text += run_lines(case, push, lines=2, error=3, order=0)
        else:
            text += run_lines(case, push, error=case % 2)
    text += ["late_order = 1", "late_t_falls = 0"]
    log = folder / corner / "spec" / "late_sweep" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(text) + "\n")
    (folder / f"{corner}.log").write_text(SUMMARY)
    return log


def test_run_fields_read(tmp_path):
    log = write_log(tmp_path, "tt")
    runs, review, totals = late_sweep.read_runs(log)
    print(f"read {len(runs)} runs")
    assert len(runs) == 136
    assert runs[0] == {"case": 0, "push": "early", "rise_ps": 800.5, "word_ps": 1e12,
                       "code": 5, "lines": 1, "order": 1, "error": 0.0}
    assert runs[3]["error"] == 1.0
    assert review == [{"lines": 1.0, "error": 0.0}] * 5
    assert totals == {"late_order": 1.0, "late_t_falls": 0.0}


def test_clean_sweep_passes(tmp_path):
    write_log(tmp_path, "tt")
    output = tmp_path / "page.md"
    assert late_sweep.main(str(tmp_path), str(output), ["tt"]) == 0
    page = output.read_text()
    assert "| (1, 1) | delayed | 28 | 28 | 1 | 1 |" in page
    assert "Every run selected one line" in page


@pytest.mark.parametrize("reverse", [False, True])
def test_bad_run_is_listed_in_either_order(tmp_path, reverse):
    changes = late_changes()
    write_log(tmp_path, "ss_hot", bad=(7, "delayed"), reverse=reverse)
    output = tmp_path / "page.md"
    assert late_sweep.main(str(tmp_path), str(output), ["ss_hot"]) == 1
    page = output.read_text()
    step, offset = late_sweep.change_class(changes[7])
    assert f"| ({step}, {offset}) | delayed |" in page
    row = [line for line in page.splitlines() if line.startswith(f"| ({step}, {offset}) | delayed |")][0]
    assert row.endswith("| 2 | 3 |")
    assert "| 7 |" in page


def test_missing_run_fails(tmp_path):
    write_log(tmp_path, "tt", drop=(12, "early"))
    with pytest.raises(SystemExit):
        late_sweep.main(str(tmp_path), str(tmp_path / "page.md"), ["tt"])


def test_garbled_log_fails(tmp_path):
    log = write_log(tmp_path, "tt")
    log.write_text(log.read_text().replace("late_t_falls = 0", "late_t_falls = ?"))
    with pytest.raises((SystemExit, ValueError)):
        late_sweep.main(str(tmp_path), str(tmp_path / "page.md"), ["tt"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        late_sweep.main(str(tmp_path), str(tmp_path / "page.md"), ["tt"])
