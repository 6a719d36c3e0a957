"""Comparator drawing: ports, the input pair's common centroid and the mirror image."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "sutel_comparator_layout.py"
spec = importlib.util.spec_from_file_location("sutel_comparator_layout", SCRIPT)
comparator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator)

PORTS = {"VDD", "VSS", "CLK", "IN", "REF", "T", "TB"}
PROBED = {"OUTA", "OUTB", "DP", "DN", "S", "SD"}
METAL_LABELS = {(68, 5), (69, 5), (70, 5)}
LAYER = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "mcon": (67, 44)}


@pytest.fixture(scope="module")
def drawn():
    cell, size = comparator.draw_comparator()
    return cell, size


def boxes(cell, layer):
    number, datatype = LAYER[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def strip_axis(cell):
    """Centre line between the input pair's two strips, the only diffusion at their height."""
    strips = [box for box in boxes(cell, "diff")
              if box[1] == pytest.approx(comparator.STRIP_Y)]
    assert len(strips) == 2
    return (min(box[0] for box in strips) + max(box[2] for box in strips)) / 2


def test_ports_and_probed_nets_labelled(drawn):
    cell, size = drawn
    labels = {label.text for label in cell.labels
              if (label.layer, label.texttype) in METAL_LABELS}
    print(f"labels on metal: {sorted(labels)}")
    assert PORTS | PROBED <= labels


def test_input_pair_common_centroid(drawn):
    cell, size = drawn
    axis = strip_axis(cell)
    top = comparator.STRIP_Y + comparator.FINGER_W

    # gates across the strip, in order
    gates = sorted((x0 + x1) / 2 for x0, y0, x1, y1 in boxes(cell, "poly")
                   if y0 <= comparator.STRIP_Y and y1 >= top
                   and x1 - x0 == pytest.approx(comparator.FINGER_L))
    assert len(gates) == 2 * comparator.FINGERS + 4

    # each finger takes its input from the pad under it or under the drain beside it
    # Left of the centre line IN runs on the upper input track and REF on the lower, and the
    # crossing on the centre line exchanges them on the right.
    pads = {}
    for x0, y0, x1, y1 in boxes(cell, "mcon"):
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        for track, upper in ((comparator.INPUT_HIGH, True), (comparator.INPUT_LOW, False)):
            if y == pytest.approx(track) and abs(x - axis) < comparator.STRIP_END:
                pads[round(x, 3)] = "IN" if upper == (x < axis) else "REF"
    nets = []
    for x in gates:
        owner = [net for pad, net in pads.items()
                 if abs(pad - x) < comparator.FINGER_PITCH / 2 + 1e-3]
        nets.append(owner[0] if owner else "dummy")
    print("fingers: " + " ".join(net[0] for net in nets))

    # a dummy at each end of both strips, four fingers each, one centroid on the centre line
    half = len(nets) // 2
    assert nets[0] == nets[half - 1] == nets[half] == nets[-1] == "dummy"
    assert nets.count("IN") == nets.count("REF") == comparator.FINGERS
    for net in ("IN", "REF"):
        centroid = sum(x for x, owner in zip(gates, nets) if owner == net) / comparator.FINGERS
        print(f"{net} centroid {centroid - axis:+.4f} um from the centre line")
        assert centroid == pytest.approx(axis, abs=1e-6)


@pytest.mark.parametrize("layer", ["diff", "poly", "licon"])
def test_devices_mirrored(drawn, layer):
    cell, size = drawn
    axis = strip_axis(cell)

    # the dummy side's columns and their copies on the other side, without the T driver
    reach = comparator.SIDE_X + 5 * comparator.COLUMN - comparator.GAP
    inside = {box for box in boxes(cell, layer)
              if box[0] >= axis - reach - 1e-6 and box[2] <= axis + reach + 1e-6}
    mirrored = {(round(2 * axis - x1, 3), y0, round(2 * axis - x0, 3), y1)
                for x0, y0, x1, y1 in inside}
    print(f"{layer}: {len(inside)} shapes within {reach:.2f} um of the centre line")
    assert mirrored == inside


def test_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "um" in result.stdout
    library = gdstk.read_gds(tmp_path / "sutel_comparator.gds")
    assert [cell.name for cell in library.top_level()] == ["sutel_comparator"]
