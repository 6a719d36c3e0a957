# Reduced extraction copies

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from reduce_extraction import ground_couplings  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell VDD VSS A B
X0 dp IN tail VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2.5 l=0.5
X1 tail IN dp VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=2.5 l=0.5
X2 dp IN tail VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=2.5 l=0.3
C0 A B 5e-16
C1 A B 2e-15
C2 A VSS 3e-16
.ends
"""


def total(lines, net):
    farads = 0.0
    for line in lines:
        words = line.split()
        if words and words[0].startswith("C") and net in words[1:3]:
            farads += float(words[3])
    return farads


def test_small_couplings_go_to_ground():
    lines = NETLIST.splitlines(keepends=True)
    reduced, _ = ground_couplings(lines)
    assert not any(line.startswith("C0 ") for line in reduced)
    assert any(line.startswith("C1 ") for line in reduced)
    for net in ("A", "B"):
        assert total(reduced, net) == pytest.approx(total(lines, net))


def test_no_reduction_named_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce_extraction.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
