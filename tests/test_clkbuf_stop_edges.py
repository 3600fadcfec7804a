"""Tests of the DR-12 bench's edge count after the clock stops (benches/clkbuf_rx_mm.sp).

The count's own lines are taken from the bench and run in ngspice on made-up phases with known
edges. Run: python3 tests/test_clkbuf_stop_edges.py (exits non-zero on a failure).
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_tests

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clkbuf_rx_mm.sp"
VDD = 1.2


def count_lines():
    """The bench's lines from its edge-count label to its last echo."""
    lines = BENCH.read_text().split("\n")
    start = lines.index("* Count edges after the stop")
    stop = max(i for i, line in enumerate(lines) if line.startswith('echo "stop_edges'))
    return lines[start:stop + 1]


def pwl(edges):
    """A full-swing PWL that starts low and flips at each time in edges (ns), 20 ps transitions."""
    points, level = ["0 0"], 0.0
    for t in edges:
        points.append(f"{t}n {level}")
        level = VDD - level
        points.append(f"{t + 0.02}n {level}")
    return "PWL(" + " ".join(points) + ")"


def run(ck0=(), ck180=(), ck250=(), nets=("ck0", "ck180", "ck250")):
    """Counts printed by the bench's lines for phases with the given edges; None if ngspice failed."""
    sources = "\n".join(f"V{net} {net} 0 {pwl(edges)}" for net, edges in zip(nets, (ck0, ck180, ck250)))
    deck = "\n".join(["edge count test", f"Vdd vdd 0 {VDD}", sources, "Rl vdd 0 1k", ".control",
                      "save v(ck0) v(ck180) v(ck250) v(vdd)", "tran 1n 231n", "let vh = v(vdd)[0]/2",
                      *count_lines(), ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "count.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^(stray_edges|stop_edges) = (\S+)", text))
    if done.returncode or re.search(r"(?m)^Error", text) or len(found) != 2:
        return None
    return float(found["stray_edges"]), float(found["stop_edges"])


def test_still_phases_count_nothing():
    assert run() == (0, 0)


def test_edges_after_the_grace_are_stray():
    assert run(ck0=(100, 110, 120)) == (3, 0)


def test_edges_in_the_grace_are_counted_apart():
    assert run(ck180=(35, 40)) == (0, 2)


def test_every_net_counts():
    assert run(ck0=(60,), ck180=(70, 80), ck250=(200,)) == (4, 0)


def test_edges_before_the_stop_are_not_counted():
    assert run(ck0=(5, 10, 20, 30), ck180=(6, 11)) == (0, 0)


def test_a_missing_phase_fails():
    assert run(ck0=(100,), nets=("ck0", "ck180", "other")) is None


if __name__ == "__main__":
    sys.exit(run_tests(globals()))
