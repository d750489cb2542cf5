"""Kit power gate against a copy of the checkout that writes every energy twice."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import built_netlist
from goagelib import kit, project
from goagelib.report import kit_power_reason

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "doubled_energy.patch"
CORNER = kit_power_reason.CORNER

# Characterize both cells on the kit grid without constraints, as the report
# does, and print every kit power item. It runs in a subprocess so that the
# copy's own package is the one imported.
DRIVER = '''
import sys
from goagelib.report import kit_power_reason
from goagelib.verify import kit_power

if __name__ == "__main__":
    out, folder, jobs = sys.argv[1], sys.argv[2], int(sys.argv[3])
    netlists = {cell: f"{folder}/{cell}.sp" for cell in kit_power_reason.CELLS}
    paths = kit_power_reason.write_libraries(kit_power_reason.CELLS, netlists, out, "plain", jobs, print)
    for item in kit_power.check([str(path) for path in paths], kit_power_reason.CORNER):
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}", flush=True)
'''


def write_and_check(root, out, netlists, driver):
    """Lines that the driver prints when run on the package under root."""
    print(f"writing both cells on the kit grid with the package under {root}")
    environment = dict(os.environ, PDK=kit.KIT, PYTHONPATH=str(root), PYTHONUNBUFFERED="1",
                       GOAGELIB_CACHE=str(project.cache_root()))
    run = subprocess.run([sys.executable, str(driver), str(out), str(netlists), str(os.cpu_count() or 1)],
                         cwd=root, env=environment, capture_output=True, text=True)
    print(run.stdout)
    print(run.stderr[-2000:])
    assert run.returncode == 0
    return run.stdout.splitlines()


def gate_line(lines):
    found = [line for line in lines if line.split(" ", 1)[1].startswith("kit power median:")]
    assert len(found) == 1, lines
    return found[0]


def test_doubled_energies_fail_the_gate(tmp_path):
    netlists = {cell: built_netlist(cell, CORNER) for cell in kit_power_reason.CELLS}
    folder = netlists[kit_power_reason.CELLS[0]].parent
    driver = tmp_path / "driver.py"
    driver.write_text(DRIVER)

    # check the checkout as it is
    lines = write_and_check(ROOT, tmp_path / "plain", folder, driver)
    print(f"as written: {gate_line(lines)}")
    assert gate_line(lines).startswith("PASS")

    # copy the checkout and apply the deliberate test bug
    checkout = tmp_path / "checkout"
    for name in ("goagelib", "cells", "profiles", "decks", "templates", "signoff", "sta"):
        shutil.copytree(ROOT / name, checkout / name)
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=checkout, capture_output=True, text=True)
    print(applied.stdout, applied.stderr)
    assert applied.returncode == 0

    # write both cells again and expect the gate to fail
    lines = write_and_check(checkout, tmp_path / "doubled", folder, driver)
    print(f"doubled: {gate_line(lines)}")
    assert gate_line(lines).startswith("FAIL")
