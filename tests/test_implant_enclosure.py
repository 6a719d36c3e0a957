"""Implant enclosure of the drawn cells (SKY130 rules nsd.5a and psd.5a).

Every diffusion and tap lies at least 0.125 um inside its nsdm or psdm, except along an edge
where nsdm butts psdm. The kit's KLayout deck on this machine has no implant enclosure rule,
and Magic's full rules derive the implants from their own layers, so the sign-off's DRC does
not hold this one. This case draws the four cells with the layout scripts and checks it in
KLayout's engine, in the cells' own um.
"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ["sutel_layout.py", "sutel_comparator_layout.py", "sutel_ladder_layout.py"]
CELLS = ["sutel_rom", "sutel_latch", "sutel_comparator", "sutel_ladder"]
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
ENCLOSURE = 0.125


def region(boxes):
    """Merged region of (x0, y0, x1, y1) boxes in um, at the layout's 1 nm grid."""
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(*[round(value * 1000) for value in box]))
    shapes.merge()
    return shapes


def violations(layers, dbu=0.001):
    """Edge pairs under 0.125 um between a diffusion or tap and the edge of its implant.

    An implant's edges that lie on the other implant's edges are butting edges, which the
    rule leaves out, so they are taken away before the check.
    """
    difftap = layers["diff"] + layers["tap"]
    difftap.merge()
    found = []
    for rule, own, other in (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm")):
        inside = difftap & layers[own]
        free = layers[own].edges() - layers[other].edges()
        pairs = free.enclosing_check(inside.edges(), round(ENCLOSURE / dbu), False,
                                     db.Metrics.Euclidian)
        for pair in pairs.each():
            centre = pair.bbox().center()
            found.append(f"{rule} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um, "
                         f"{pair.distance() * dbu:.3f} um")
    return found


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes.merge()
        layers[name] = shapes
    return layers, layout.dbu


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    for script in SCRIPTS:
        subprocess.run([sys.executable, str(ROOT / "layout" / script), str(out)], check=True,
                       capture_output=True, text=True)
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell(gds, cell):
    path = gds / f"{cell}.gds"
    assert path.exists(), f"{path} was not drawn"
    layers, dbu = read(path)
    assert not (layers["diff"] + layers["tap"]).is_empty(), f"{cell} has no diffusion or tap"
    found = violations(layers, dbu)
    for line in found:
        print(f"{cell}: {line}")
    assert found == []


# the check itself, on shapes written here

def shapes(diff=(), tap=(), nsdm=(), psdm=()):
    return {"diff": region(diff), "tap": region(tap), "nsdm": region(nsdm),
            "psdm": region(psdm)}


def test_rail_tap_short_of_its_implant_ends():
    # a VSS rail's tap 0.05 um inside its psdm at both ends, as the rails were once drawn
    found = violations(shapes(tap=[(0.05, -0.13, 3.0, 0.13)], psdm=[(0, -0.255, 3.05, 0.255)]))
    assert len(found) == 2
    assert all(line.startswith("psd.5a") and line.endswith("0.050 um") for line in found)


def test_enclosed_rail_passes():
    assert violations(shapes(tap=[(0.05, -0.13, 3.0, 0.13)],
                             psdm=[(-0.075, -0.255, 3.125, 0.255)])) == []


def test_butted_diffusion_and_tap_pass():
    # n diffusion butted to a p tap, each implant ending on the butting edge
    assert violations(shapes(diff=[(0, 0, 2, 1)], tap=[(0, -0.5, 2, 0)],
                             nsdm=[(-0.125, 0, 2.125, 1.125)],
                             psdm=[(-0.125, -0.625, 2.125, 0)])) == []


def test_butting_edge_that_stops_short():
    # psdm butts only part of the nsdm edge, so the diffusion beyond it is 0.05 um from a free edge
    found = violations(shapes(diff=[(0, 0.05, 2, 1)], nsdm=[(-0.125, 0, 2.125, 1.125)],
                              psdm=[(-0.125, -0.625, 1.0, 0)]))
    assert len(found) == 1 and found[0].startswith("nsd.5a")
