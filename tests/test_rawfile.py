"""Raw file reader tests."""

import atexit
import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from sutel.rawfile import RawFileError, read_raw

DECK = Path(__file__).parent / "cases" / "rc.sp"
TAU = 1e-6
CORNER_HZ = 1 / (2 * math.pi * TAU)
FORMATS = ["binary", "ascii"]


def write_cases():
    """Run the RC deck once and return the folder that holds its six raw files."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is needed to write the RC raw files")
    folder = Path(tempfile.mkdtemp(prefix="sutel_rc_"))
    atexit.register(shutil.rmtree, folder, True)
    shutil.copy(DECK, folder)
    print(f"writing RC raw files in {folder}")
    subprocess.run([ngspice, "-b", DECK.name], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


CASES = write_cases()


def copy_with(tmp_path, name, edit):
    content = (CASES / name).read_bytes()
    target = tmp_path / name
    target.write_bytes(edit(content))
    return target


def data_start(content):
    for marker in (b"Binary:\n", b"Values:\n"):
        index = content.find(marker)
        if index >= 0:
            return index + len(marker)
    raise AssertionError("no data marker in the case file")


# Good files

@pytest.mark.parametrize("form", FORMATS)
def test_transient_step_at_one_time_constant(form):
    raw = read_raw(CASES / f"rc_tran_{form}.raw")
    assert raw.plotname == "Transient Analysis"
    assert raw.variables == ["time", "v(in)", "v(out)"]
    assert len(raw) == 71
    assert not np.iscomplexobj(raw["v(out)"])

    value = np.interp(TAU, raw["time"], raw["v(out)"])
    assert value == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert np.allclose(raw["v(in)"], 1.0)


@pytest.mark.parametrize("form", FORMATS)
def test_ac_magnitude_at_corner(form):
    raw = read_raw(CASES / f"rc_ac_{form}.raw")
    assert raw.plotname == "AC Analysis"
    assert raw.variables == ["frequency", "v(out)"]
    assert np.iscomplexobj(raw["v(out)"])

    frequency = raw["frequency"].real
    magnitude = np.interp(np.log(CORNER_HZ), np.log(frequency), np.abs(raw["v(out)"]))
    assert magnitude == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert np.angle(raw["v(out)"][0], deg=True) < 0


def test_binary_and_ascii_agree():
    binary = read_raw(CASES / "rc_tran_binary.raw")
    ascii_ = read_raw(CASES / "rc_tran_ascii.raw")
    assert binary.variables == ascii_.variables
    for name in binary.variables:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=0)


def test_lookup_ignores_case():
    raw = read_raw(CASES / "rc_tran_binary.raw")
    assert raw["V(OUT)"] is raw["v(out)"]
    assert raw["Time"] is raw.data["time"]
    assert raw["out"] is raw["v(out)"]
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        raw["v(nowhere)"]


@pytest.mark.parametrize("form", FORMATS)
def test_first_of_two_plots(form):
    both = read_raw(CASES / f"rc_two_plots_{form}.raw")
    alone = read_raw(CASES / f"rc_tran_{form}.raw")
    assert both.plotname == "Transient Analysis"
    assert both.variables == alone.variables
    for name in alone.variables:
        assert np.array_equal(both[name], alone[name])


def test_deck_writes_every_case():
    for kind in ("tran", "ac", "two_plots"):
        for form in FORMATS:
            assert (CASES / f"rc_{kind}_{form}.raw").stat().st_size > 0


# Truncated files

@pytest.mark.parametrize("form", FORMATS)
def test_half_the_points_raises(tmp_path, form):
    def cut(content):
        start = data_start(content)
        return content[:start + (len(content) - start) // 2]

    path = copy_with(tmp_path, f"rc_tran_{form}.raw", cut)
    with pytest.raises(RawFileError, match="truncated.*71 points"):
        read_raw(path)


def test_binary_cut_inside_last_value_raises(tmp_path):
    path = copy_with(tmp_path, "rc_tran_binary.raw", lambda content: content[:-3])
    with pytest.raises(RawFileError, match="truncated binary data.*70 complete points"):
        read_raw(path)


def test_ascii_cut_inside_last_value_raises(tmp_path):
    path = copy_with(tmp_path, "rc_tran_ascii.raw", lambda content: content.rstrip()[:-4])
    with pytest.raises(RawFileError, match="truncated ASCII data"):
        read_raw(path)


@pytest.mark.parametrize("form", FORMATS)
def test_aborted_run_point_count_raises(tmp_path, form):
    # An aborted run leaves the header point count above the points written
    def inflate(content):
        return content.replace(b"No. Points: 71", b"No. Points: 90", 1)

    path = copy_with(tmp_path, f"rc_tran_{form}.raw", inflate)
    with pytest.raises(RawFileError, match="truncated.*90 points"):
        read_raw(path)


@pytest.mark.parametrize("form", FORMATS)
def test_short_first_plot_of_two_raises(tmp_path, form):
    def inflate(content):
        return content.replace(b"No. Points: 71", b"No. Points: 72", 1)

    path = copy_with(tmp_path, f"rc_two_plots_{form}.raw", inflate)
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("form", FORMATS)
def test_header_only_raises(tmp_path, form):
    path = copy_with(tmp_path, f"rc_tran_{form}.raw", lambda content: content[:data_start(content)])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


# Garbled files

GARBLES = [
    ("no Variables line", b"Variables:\n\t0", b"\t0", "garbled header at line 8"),
    ("no variable count", b"No. Variables: 3\n", b"", "no 'No. Variables:' line"),
    ("wordy variable count", b"No. Variables: 3", b"No. Variables: three", "not a whole number"),
    ("wordy point count", b"No. Points: 71", b"No. Points: 7l", "not a whole number"),
    ("bad variable entry", b"\t1\tv(in)", b"\t7\tv(in)", "garbled 'Variables:' entry 1"),
    ("stray header line", b"Flags: real\n", b"Flags: real\ngarbage\n", "garbled header at line"),
]


@pytest.mark.parametrize("form", FORMATS)
@pytest.mark.parametrize("label, old, new, message", GARBLES, ids=[garble[0] for garble in GARBLES])
def test_garbled_header_raises(tmp_path, form, label, old, new, message):
    def garble(content):
        assert old in content
        return content.replace(old, new, 1)

    path = copy_with(tmp_path, f"rc_tran_{form}.raw", garble)
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_missing_binary_marker_raises(tmp_path):
    path = copy_with(tmp_path, "rc_tran_binary.raw", lambda content: content.replace(b"Binary:\n", b"", 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_values_marker_raises(tmp_path):
    path = copy_with(tmp_path, "rc_tran_ascii.raw", lambda content: content.replace(b"Values:\n", b"", 1))
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(path)


def test_unparseable_ascii_value_raises(tmp_path):
    def garble(content):
        start = data_start(content)
        return content[:start] + content[start:].replace(b"e-01", b"q-01", 1)

    path = copy_with(tmp_path, "rc_tran_ascii.raw", garble)
    with pytest.raises(RawFileError, match="q-01"):
        read_raw(path)


def test_unparseable_complex_value_raises(tmp_path):
    def garble(content):
        start = data_start(content)
        return content[:start] + content[start:].replace(b",-", b";-", 1)

    path = copy_with(tmp_path, "rc_ac_ascii.raw", garble)
    with pytest.raises(RawFileError, match="not a complex value"):
        read_raw(path)


def test_misnumbered_ascii_point_raises(tmp_path):
    def garble(content):
        start = data_start(content)
        return content[:start] + content[start:].replace(b"\n 5\t", b"\n 6\t", 1)

    path = copy_with(tmp_path, "rc_tran_ascii.raw", garble)
    with pytest.raises(RawFileError, match="not in sequence \\(5 != 6\\)"):
        read_raw(path)


def test_extra_binary_bytes_raise(tmp_path):
    path = copy_with(tmp_path, "rc_tran_binary.raw", lambda content: content + bytes(24))
    with pytest.raises(RawFileError, match="unexpected bytes"):
        read_raw(path)
