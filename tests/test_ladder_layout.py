"""Reference ladder drawing: devices, ports and track assignment."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "sutel_ladder_layout.py"
spec = importlib.util.spec_from_file_location("sutel_ladder_layout", SCRIPT)
ladder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder)


def shapes(cell, layer):
    number, datatype = ladder.LADDER_LAYERS[layer]
    return [polygon for polygon in cell.polygons
            if polygon.layer == number and polygon.datatype == datatype]


def extent(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x1 - x0, 3), round(y1 - y0, 3)


@pytest.mark.parametrize("units", [16, 36])
def test_devices_and_ports(units):
    cell, size = ladder.draw_ladder(units)
    bodies = shapes(cell, "polyres")
    caps = shapes(cell, "capm")
    labels = sorted(label.text for label in cell.labels)
    print(f"{units} units: {len(bodies)} bodies, {len(caps)} caps, "
          f"{size[0]:.2f} x {size[1]:.2f} um")

    # one body per unit and one for each dummy
    assert len(bodies) == units + 2
    assert {extent(body) for body in bodies} == {(ladder.UNIT_W, ladder.UNIT_L)}

    # one capacitor per tap
    assert len(caps) == units - 1
    assert {extent(cap) for cap in caps} == {(ladder.CAP, ladder.CAP)}

    # every port labelled once
    ports = ["VREF", "VREFH", "VSS"] + [f"TAP{k}" for k in range(1, units)]
    assert labels == sorted(ports)


def test_sixteen_unit_cell():
    cell, size = ladder.draw_ladder()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"sutel_ladder {size[0]:.2f} x {size[1]:.2f} um")
    assert cell.name == "sutel_ladder"
    assert size == pytest.approx((x1 - x0, y1 - y0))
    assert ladder.cap_grid(15) == (3, 5)


def test_tracks_share_only_when_apart():
    level, count = ladder.assign_tracks({"a": (0, 10), "b": (5, 20), "c": (11, 30)})
    print(f"tracks {level}, {count} in all")
    assert count == 2
    assert level["a"] != level["b"]
    assert level["a"] == level["c"]


def test_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "um" in result.stdout
    library = gdstk.read_gds(tmp_path / "sutel_ladder.gds")
    assert [cell.name for cell in library.top_level()] == ["sutel_ladder"]
