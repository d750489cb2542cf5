# Damaged and incomplete cache entries

import json
import os
import pathlib
import shutil
import sys
import threading
from pathlib import Path

import pytest

from goagelib import cache, ngspice
from goagelib.char import bench

# ideal buffer bench of tests/test_energy.py, one cheap point
from test_energy import CORNER, SWITCH, THRESHOLDS

CASES = Path(__file__).resolve().parent / "cases"
ENTRIES = CASES / "cache"
DIGEST = "cd" + "0" * 62
REQUIRED = ("delay", "transition")
GOOD = {"delay": 2.45e-10, "transition": 2.13e-11}

@pytest.fixture
def cache_root(tmp_path, monkeypatch):
    """An empty cache folder for one test."""
    root = tmp_path / "cache"
    monkeypatch.setenv("GOAGELIB_CACHE", str(root))
    monkeypatch.setattr(cache, "CACHE_ROOT", root)
    return root


def _place(case):
    """Copy a case entry to the place of DIGEST and return that path."""
    path = cache._path(DIGEST)
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ENTRIES / case, path)
    print(f"placed {case} at {path}")
    return path


def _warnings(capsys):
    """Standard error so far, with standard output passed on to the report."""
    captured = capsys.readouterr()
    sys.stdout.write(captured.out)
    return captured.err


def _leftovers(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*") if path.is_file())


def test_garbage_is_a_miss_with_a_warning_naming_the_file(cache_root, capsys):
    path = _place("garbage.json")
    found = cache.load(DIGEST, required=REQUIRED)
    warning = _warnings(capsys)
    print(f"load gave {found!r}, warning: {warning.strip()}")
    assert found is None
    assert len(warning.strip().splitlines()) == 1
    assert str(path) in warning
    assert "not JSON" in warning
    assert "simulated again" in warning


@pytest.mark.parametrize("case, problem", [
    ("empty.json", "lacks delay, transition"),
    ("no_delay.json", "lacks delay"),
    ("string_value.json", "'2.45e-10'"),
    ("nan_value.json", "nan"),
    ("infinite_value.json", "inf"),
    ("list.json", "list, not an object"),
])
def test_incomplete_or_wrong_entry_is_a_miss(case, problem, cache_root, capsys):
    path = _place(case)
    found = cache.load(DIGEST, required=REQUIRED)
    warning = _warnings(capsys)
    print(f"{case}: load gave {found!r}, warning: {warning.strip()}")
    assert found is None
    assert str(path) in warning
    assert problem in warning


def test_good_entry_is_a_hit_without_a_warning(cache_root, capsys):
    _place("good.json")
    found = cache.load(DIGEST, required=REQUIRED)
    warning = _warnings(capsys)
    print(f"load gave {found!r}")
    assert found == GOOD
    assert warning == ""


def test_missing_entry_is_a_miss_without_a_warning(cache_root, capsys):
    found = cache.load(DIGEST, required=REQUIRED)
    warning = _warnings(capsys)
    print(f"load gave {found!r}")
    assert found is None
    assert warning == ""


def test_store_after_a_miss_rewrites_the_entry(cache_root, capsys):
    path = _place("garbage.json")
    assert cache.load(DIGEST, required=REQUIRED) is None
    assert str(path) in _warnings(capsys)

    # store the point again as a caller does after the miss
    cache.store(DIGEST, GOOD)
    print(f"rewritten: {path.read_text()}")
    assert json.loads(path.read_text()) == GOOD
    assert cache.load(DIGEST, required=REQUIRED) == GOOD
    assert _warnings(capsys) == ""
    assert _leftovers(cache_root) == [str(path.relative_to(cache_root))]


def _write_half_then_fail(self, data, *arguments, **options):
    with open(self, "w") as stream:
        stream.write(data[:len(data) // 2])
    raise OSError(28, "No space left on device")


def _rename_fails(source, target):
    raise OSError(28, "No space left on device")


@pytest.mark.parametrize("failure", ["write", "rename"])
def test_failed_store_leaves_no_file(failure, cache_root, monkeypatch):
    # break the write halfway or the rename after it
    if failure == "write":
        monkeypatch.setattr(pathlib.Path, "write_text", _write_half_then_fail)
    else:
        monkeypatch.setattr(os, "replace", _rename_fails)
    with pytest.raises(OSError) as refusal:
        cache.store(DIGEST, GOOD)

    # look for the entry and any temporary file
    left = _leftovers(cache_root)
    print(f"{failure} failed with '{refusal.value}', files left: {left}")
    assert not cache._path(DIGEST).exists()
    assert left == []


def test_two_threads_write_under_different_temporary_names(cache_root, monkeypatch):
    # hold both threads inside their writes at once, so neither name is reused
    original = pathlib.Path.write_text
    barrier = threading.Barrier(2, timeout=10)
    names, errors = [], []

    def write_together(self, data, *arguments, **options):
        names.append(self.name)
        barrier.wait()
        return original(self, data, *arguments, **options)

    def store(values):
        try:
            cache.store(DIGEST, values)
        except Exception as error:
            errors.append(error)

    monkeypatch.setattr(pathlib.Path, "write_text", write_together)
    threads = [threading.Thread(target=store, args=(dict(GOOD, delay=delay),)) for delay in (2e-10, 3e-10)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # check the names, the stored entry and the folder
    stored = json.loads(cache._path(DIGEST).read_text())
    print(f"temporary names {names}, errors {errors}, stored {stored}")
    assert len(set(names)) == 2
    assert errors == []
    assert stored["delay"] in (2e-10, 3e-10)
    assert _leftovers(cache_root) == [str(cache._path(DIGEST).relative_to(cache_root))]


@pytest.fixture
def switch_ports(monkeypatch):
    monkeypatch.setattr(bench.kit, "subcircuit_ports", lambda cell: ["A", "Y", "VDD", "VSS"])


def test_damaged_bench_entry_is_simulated_again(cache_root, switch_ports, tmp_path, capsys):
    edge = bench.Edge(cell="ideal_switch", pin="Y", related_pin="A", bench="clock_to_q", output="rise",
                      input="rise", state=(("A", 0), ("IQ", 0)))
    deck = bench.render(SWITCH, edge, CASES / "energy" / "ideal_switch.sp", CORNER, 50e-12)
    session = ngspice.session(str(tmp_path / "runs"))

    def run(step):
        before = session.runs
        values = bench.run_point(deck, 50e-12, 100e-15, THRESHOLDS, step_cap=1e-12)
        warning = _warnings(capsys)
        print(f"{step}: {session.runs - before} simulated, delay {values['delay'] * 1e12:.3f} ps, "
              f"warning: {warning.strip() or 'none'}")
        return values, session.runs - before, warning

    # simulate the point once and find its entry
    first, simulated, _ = run("first run")
    assert simulated == 1
    entries = list(cache_root.rglob("*.json"))
    assert len(entries) == 1
    path = entries[0]

    # damage the entry and run the point again
    shutil.copy(ENTRIES / "garbage.json", path)
    again, simulated, warning = run("after garbage")
    assert simulated == 1
    assert str(path) in warning
    assert again["delay"] == pytest.approx(first["delay"], rel=1e-9)
    rewritten = json.loads(path.read_text())
    assert set(bench.stored_names(deck)) <= set(rewritten)

    # drop the delay from the entry and run the point again
    path.write_text(json.dumps({name: value for name, value in rewritten.items() if name != "delay"}))
    _, simulated, warning = run("without delay")
    assert simulated == 1
    assert str(path) in warning and "lacks delay" in warning

    # take the rewritten entry from the cache
    cached, simulated, warning = run("from the cache")
    assert simulated == 0
    assert warning == ""
    assert cached == again
