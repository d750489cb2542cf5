# Shared test set-up

import os
import subprocess
import sys
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"

# Deck of the direct latch benches that the tests write, with the kit's
# models, the cell's netlist, the sources of one run and a load on Q
LATCH_DECK = """\
* {title}
.lib cornerMOSlv.lib {models}
.include {netlist}
.temp {temp}
.options {tolerances}

Vvdd VDD 0 {vdd}
Vvss VSS 0 0
{sources}

Xdut {ports} {cell}
Cq Q 0 {load:g}
.end
"""


def pytest_collection_modifyitems(config, items):
    """Refuse a listed miss whose row is not in signoff/pending."""
    keys = {line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    for item in items:
        for marker in item.iter_markers("miss"):
            if not marker.args or marker.args[0] not in keys:
                raise pytest.UsageError(
                    f"{item.nodeid} is marked as a listed miss, but signoff/pending has no row "
                    f"{marker.args[0] if marker.args else '(none given)'}")


def built_netlist(cell, corner, seconds=120):
    """Netlist of a cell at a corner in the checkout's build folder, written by the netlists command when missing.

    A clean clone has no build folder when the tests run, so a test that
    simulates the checkout's own netlist writes it first.
    """
    from goagelib import kit, project

    path = project.BUILD / "netlist" / corner / f"{cell}.sp"
    if not path.exists():
        print(f"writing the netlist {path}")
        environment = dict(os.environ, PDK=kit.KIT, PYTHONUNBUFFERED="1", PYTHONPATH=str(project.ROOT))
        done = subprocess.run([sys.executable, "-m", "goagelib", "netlists", "--cells", cell, "--corners", corner],
                              cwd=project.ROOT, env=environment, capture_output=True, text=True, timeout=seconds)
        assert done.returncode == 0, done.stderr
    assert path.exists(), f"netlists wrote no {path}"
    return path


def pwl(start_level, edges, vdd):
    """PWL text of a test bench's source from its level at t = 0 and its edges (start, ramp, new level).

    The direct benches that the tests write keep this apart from the
    characterizer's own sources.
    """
    points = [(0.0, start_level * vdd)]
    level = start_level
    for start, ramp, new_level in sorted(edges):
        assert start > points[-1][0], f"edge at {start:.4g} s overlaps the one before"
        points += [(start, level * vdd), (start + ramp, new_level * vdd)]
        level = new_level
    return " ".join(f"{moment:.12g} {volts:.6g}" for moment, volts in points)
