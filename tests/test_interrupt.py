# Interrupts of characterization and its worker pools

import ctypes
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest
from conftest import built_netlist

from goagelib import kit, ngspice, project, workers
from goagelib.char import characterize

CELL = "sg13g2_dlhrq_1"
CORNER = "typ_1p20V_25C"

# seconds that a stopped run and its workers may take to end
STOP_SECONDS = 10

# seconds that a command or a pool may take to reach its first runs
START_SECONDS = 120

# cache entries that show a run under way
FEW_ENTRIES = 20

# prctl option that reads the signal a process gets when its parent ends
PR_GET_PDEATHSIG = 2

PROGRESS = re.compile(r"progress: (\d+) runs simulated, (\d+) taken from the cache")

# Helper that installs the SIGTERM handler before the command line runs. Its
# guard keeps spawned workers, which import it again, from running it.
STOPPING_MAIN = """\
import sys
from goagelib import workers
from goagelib.__main__ import main
if __name__ == "__main__":
    workers.stop_on_terminate()
    sys.exit(main())
"""

# Helper that holds a pool of two sleeping workers until it is killed
SLEEPING_POOL = """\
import time
from goagelib import workers
def nap(_):
    time.sleep(120)
if __name__ == "__main__":
    pool = workers.Pool(2)
    for _ in range(2):
        pool.submit(nap, None)
    time.sleep(120)
"""


@pytest.fixture(scope="module")
def netlist():
    """Fresh netlist of the cell, written by the netlists command when missing."""
    return built_netlist(CELL, CORNER, START_SECONDS)


def environment(cache_folder=None):
    """Environment of a command in this checkout.

    PDK names the kit, as the command refuses another kit's name there.
    PYTHONPATH leads to this checkout, as a helper script's own folder
    would otherwise come first and an installed copy could be imported.
    """
    values = dict(os.environ, PDK=kit.KIT, PYTHONUNBUFFERED="1", PYTHONPATH=str(project.ROOT))
    if cache_folder is not None:
        values["GOAGELIB_CACHE"] = str(cache_folder)
    return values


def default_sigint():
    """Give SIGINT its default action in a command about to start."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def signal_action(pid, number):
    """How a process takes a signal, read from /proc: caught, ignored or default."""
    fields = dict(line.split(":", 1) for line in Path(f"/proc/{pid}/status").read_text().splitlines())
    bit = 1 << (number - 1)
    if int(fields["SigCgt"], 16) & bit:
        return "caught"
    if int(fields["SigIgn"], 16) & bit:
        return "ignored"
    return "default"


class Command:
    """A characterize command in its own process group, its output in files."""

    def __init__(self, folder, cache_folder, name, script=None):
        self.out = folder / f"{name}-lib"
        self.stdout = folder / f"{name}.out"
        self.stderr = folder / f"{name}.err"
        self.cache_folder = cache_folder
        start = [sys.executable, str(script)] if script else [sys.executable, "-m", "goagelib"]
        arguments = [*start, "characterize", "--cells", CELL, "--corners", CORNER, "-j", "2",
                     "--out", str(self.out)]

        # Start the command with SIGINT at its default action, as a shell starts
        # a foreground command. A test run started in the background by a
        # non-interactive shell ignores SIGINT, and Python keeps an inherited
        # SIGINT ignored, so the command would never see the test's SIGINT.
        with self.stdout.open("w") as stdout, self.stderr.open("w") as stderr:
            self.process = subprocess.Popen(arguments, cwd=project.ROOT, env=environment(cache_folder),
                                            stdout=stdout, stderr=stderr, process_group=0,
                                            preexec_fn=default_sigint)
        self.workers = []

    def entries(self):
        return len(list(self.cache_folder.glob("*/*.json")))

    def progress(self):
        return PROGRESS.findall(self.stdout.read_text())

    def wait_for_runs(self, entries=FEW_ENTRIES):
        """Wait for the first progress line or for a few cache entries, then find the workers."""
        deadline = time.monotonic() + START_SECONDS
        while not self.progress() and self.entries() < entries:
            assert self.process.poll() is None, f"the command ended early:\n{self.stderr.read_text()}"
            assert time.monotonic() < deadline, f"no runs within {START_SECONDS} s"
            time.sleep(0.1)
        self.workers = workers_of(self.process.pid)
        print(f"  {self.entries()} cache entries, progress {self.progress()}, "
              f"workers {[pid for pid, _ in self.workers]}")
        assert len(self.workers) == 2

    def stop(self, number):
        """Send a signal to the parent alone and return its status and seconds to exit."""
        name = signal.Signals(number).name

        # check that the command catches the signal, which it can't act on otherwise
        action = signal_action(self.process.pid, number)
        assert action == "caught", f"the command has {name} {action}, so the signal can't stop it"
        print(f"  {name} to {self.process.pid}, which catches it")

        start = time.monotonic()
        os.kill(self.process.pid, number)
        try:
            status = self.process.wait(STOP_SECONDS)
        except subprocess.TimeoutExpired:
            pytest.fail(f"the command still ran {STOP_SECONDS} s after {name}")
        seconds = time.monotonic() - start
        print(f"  exit status {status} after {seconds:.2f} s")
        return status, seconds

    def end(self):
        """End whatever is left of the process group, and remove its workers' run folders.

        A worker that was terminated keeps its folder in the checkout's build
        folder, so the test removes the folders of the workers it found.
        """
        try:
            os.killpg(self.process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        self.process.wait()
        left = wait_for_end(self.workers)
        assert not left, f"workers {left} outlived their process group"
        for pid, _ in self.workers:
            shutil.rmtree(project.BUILD / "runs" / f"worker-{pid}", ignore_errors=True)


def workers_of(parent):
    """Pool workers of a process, each as (pid, start time), read from /proc."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = stat_fields(entry / "stat")
            command = (entry / "cmdline").read_bytes()
        except OSError:
            continue
        if int(fields[1]) == parent and b"multiprocessing.spawn" in command:
            found.append((int(entry.name), int(fields[19])))
    return found


def stat_fields(path):
    """Fields of /proc/PID/stat from the state on."""
    text = path.read_text()
    return text[text.rindex(")") + 2:].split()


def alive(process):
    """Whether a process of (pid, start time) still runs, as a zombie doesn't."""
    pid, start = process
    try:
        fields = stat_fields(Path(f"/proc/{pid}/stat"))
    except OSError:
        return False
    return int(fields[19]) == start and fields[0] not in ("Z", "X")


def wait_for_end(processes, seconds=STOP_SECONDS):
    """Processes of a list still alive after a number of seconds."""
    deadline = time.monotonic() + seconds
    while any(alive(process) for process in processes) and time.monotonic() < deadline:
        time.sleep(0.1)
    return [pid for pid, start in processes if alive((pid, start))]


def check_stopped(command, name):
    """Check a stopped command's workers, their run folders, library and last line; return the runs it kept."""
    left = [pid for pid, start in command.workers if alive((pid, start))]
    print(f"  workers alive at exit: {left}")
    assert not left

    # find no run folder of an ended worker, as each held only its .spiceinit
    folders = [str(ngspice.run_folder(ngspice.RUN_ROOT, pid)) for pid, _ in command.workers
               if ngspice.run_folder(ngspice.RUN_ROOT, pid).exists()]
    print(f"  run folders of its workers left: {folders}")
    assert not folders

    written = [str(path) for path in command.out.rglob("*")] if command.out.exists() else []
    print(f"  files under {command.out}: {written}")
    assert not written

    text = command.stderr.read_text()
    lines = text.strip().splitlines()
    print(f"  last line of standard error: {lines[-1] if lines else '(none)'}")
    assert "Traceback" not in text, text
    assert lines, "standard error is empty"
    last = lines[-1]
    assert last.startswith(f"goagelib: stopped by {name}"), last
    assert str(command.cache_folder.resolve()) in last, last
    kept = re.search(r"(\d+) runs", last)
    assert kept, last
    entries = command.entries()
    print(f"  {kept.group(1)} runs kept by the line, {entries} entries in the cache")
    assert entries >= 1
    assert 0 <= int(kept.group(1)) <= entries
    return int(kept.group(1))


def test_sigint_stops_the_run_and_keeps_its_runs(netlist, tmp_path):
    cache_folder = tmp_path / "cache"
    cache_folder.mkdir()

    # stop a run that must simulate
    print(f"start {CELL} at {CORNER} on an empty cache {cache_folder}")
    first = Command(tmp_path, cache_folder, "first")
    try:
        first.wait_for_runs()
        status, seconds = first.stop(signal.SIGINT)
        print(f"SIGINT case: exit after {seconds:.2f} s")
        assert status == 130
        kept = check_stopped(first, "SIGINT")
        assert kept >= 1
    finally:
        first.end()

    # start again on the same cache and stop it the same way
    print("start again on the same cache")
    second = Command(tmp_path, cache_folder, "second")
    try:
        deadline = time.monotonic() + START_SECONDS
        while not second.progress():
            assert second.process.poll() is None, f"the command ended early:\n{second.stderr.read_text()}"
            assert time.monotonic() < deadline, f"no progress line within {START_SECONDS} s"
            time.sleep(0.1)
        second.workers = workers_of(second.process.pid)
        simulated, cached = map(int, second.progress()[0])
        print(f"  first progress line: {simulated} runs simulated, {cached} taken from the cache")
        assert cached > 0
        status, _ = second.stop(signal.SIGINT)
        assert status == 130
        check_stopped(second, "SIGINT")
    finally:
        second.end()


def test_sigterm_ends_the_workers(netlist, tmp_path):
    cache_folder = tmp_path / "cache"
    cache_folder.mkdir()
    print(f"start {CELL} at {CORNER} on an empty cache {cache_folder}")
    command = Command(tmp_path, cache_folder, "term")
    try:
        command.wait_for_runs(entries=5)
        command.stop(signal.SIGTERM)
        left = wait_for_end(command.workers)
        print(f"  workers alive {STOP_SECONDS} s after SIGTERM: {left}")
        assert not left
    finally:
        command.end()


def test_sigterm_stops_the_run_as_sigint_does(netlist, tmp_path):
    cache_folder = tmp_path / "cache"
    cache_folder.mkdir()
    script = tmp_path / "stopping_main.py"
    script.write_text(STOPPING_MAIN)
    print(f"start {CELL} at {CORNER} with the SIGTERM handler on an empty cache {cache_folder}")
    command = Command(tmp_path, cache_folder, "stopped", script)
    try:
        command.wait_for_runs(entries=5)
        status, _ = command.stop(signal.SIGTERM)
        assert status == 143
        check_stopped(command, "SIGTERM")
    finally:
        command.end()


def _run_folder(_):
    """Run folder of this worker's session, with no run made."""
    return str(ngspice.session().run_folder), 0


def test_a_clean_close_removes_the_run_folders(tmp_path):
    run_root = tmp_path / "runs"
    runner = characterize.Runner(2, run_root)
    try:
        folder = Path(runner.map(_run_folder, [None])[0])
        print(f"job ran in {folder.name}, run root holds {sorted(path.name for path in run_root.iterdir())}")
        assert folder.parent == run_root.resolve() and folder.name.startswith("worker-")
        assert folder.exists()
    finally:
        runner.close()
    left = sorted(path.name for path in run_root.iterdir())
    print(f"after a clean close the run root holds {left}")
    assert left == []


def _leave_a_file(_):
    """Put a file of this worker's own in its run folder, and return the folder."""
    folder = ngspice.session().run_folder
    (folder / "deck.sp").write_text("* left for inspection\n")
    return str(folder), 0


def test_an_abort_removes_idle_run_folders_and_keeps_the_others(tmp_path):
    run_root = tmp_path / "runs"
    runner = characterize.Runner(2, run_root)
    marked = Path(runner.map(_leave_a_file, [None])[0])

    # wait for the other worker's session, which starts as the worker does
    deadline = time.monotonic() + START_SECONDS
    while len(list(run_root.iterdir())) < 2:
        assert time.monotonic() < deadline, f"the second worker made no run folder within {START_SECONDS} s"
        time.sleep(0.1)
    seen = sorted(path.name for path in run_root.iterdir())
    runner.abort()
    runner.close()
    left = sorted(path.name for path in run_root.iterdir())
    print(f"workers' folders {seen}, {marked.name} with a file of its own; after an abort {left}")
    assert len(seen) == 2
    assert left == [marked.name]


def test_removing_idle_folders_keeps_a_folder_with_a_file(tmp_path):
    idle, busy = ngspice.run_folder(tmp_path, 11), ngspice.run_folder(tmp_path, 12)
    for folder in (idle, busy):
        folder.mkdir()
        (folder / ngspice.SPICEINIT).write_text("* copy\n")
    (busy / "output.raw").write_text("")
    empty = ngspice.run_folder(tmp_path, 13)
    empty.mkdir()
    kept = ngspice.remove_idle_folders(tmp_path, [11, 12, 13, 14])
    print(f"kept {kept}, left {sorted(path.name for path in tmp_path.iterdir())}")
    assert kept == [busy]
    assert sorted(path.name for path in tmp_path.iterdir()) == [busy.name]


def _sleep(folder):
    """Mark this worker's pid in a folder, then sleep past every wait of these tests."""
    Path(folder, str(os.getpid())).touch()
    time.sleep(START_SECONDS)


def _wait_for_marks(folder, count):
    """Wait for a number of workers to mark their pids, and return them with their start times."""
    deadline = time.monotonic() + START_SECONDS
    while len(list(folder.iterdir())) < count:
        assert time.monotonic() < deadline, f"fewer than {count} workers started within {START_SECONDS} s"
        time.sleep(0.05)
    return [(int(path.name), int(stat_fields(Path(f"/proc/{path.name}/stat"))[19]))
            for path in folder.iterdir()]


def test_abort_ends_a_pool_of_sleeping_workers(tmp_path):
    pool = workers.Pool(2)
    futures = [pool.submit(_sleep, str(tmp_path)) for _ in range(5)]
    sleepers = _wait_for_marks(tmp_path, 2)
    print(f"workers {[pid for pid, _ in sleepers]} sleep in their jobs")

    start = time.monotonic()
    pool.abort()
    seconds = time.monotonic() - start
    left = [pid for pid, begun in sleepers if alive((pid, begun))]
    print(f"abort took {seconds:.2f} s, workers alive after it: {left}")
    assert not left
    assert seconds < STOP_SECONDS

    # check that every job failed or was cancelled, and that the pool takes no more
    outcomes = []
    for future in futures:
        if future.cancelled():
            outcomes.append("cancelled")
        else:
            outcomes.append(type(future.exception(timeout=STOP_SECONDS)).__name__)
    print(f"jobs: {outcomes}")
    assert "cancelled" in outcomes
    assert set(outcomes) <= {"cancelled", BrokenProcessPool.__name__}
    with pytest.raises((RuntimeError, BrokenProcessPool)):
        pool.submit(_sleep, str(tmp_path))


def test_an_interrupt_in_a_pool_block_aborts_the_pool(tmp_path):
    start = None
    with pytest.raises(KeyboardInterrupt):
        with workers.Pool(1) as pool:
            pool.submit(_sleep, str(tmp_path))
            sleepers = _wait_for_marks(tmp_path, 1)
            print(f"worker {sleepers[0][0]} sleeps, so raise KeyboardInterrupt in the block")
            start = time.monotonic()
            raise KeyboardInterrupt
    seconds = time.monotonic() - start
    print(f"left the block after {seconds:.2f} s, worker alive: {alive(sleepers[0])}")
    assert not alive(sleepers[0])
    assert seconds < STOP_SECONDS


def _sleep_in_job(folder):
    """Job of a Runner that sleeps in the pool, as a long run does."""
    _sleep(folder)
    return None, 0


def test_an_interrupt_in_a_runner_block_ends_its_workers(tmp_path):
    """Refinement and the verify checks leave their Runner at once on Ctrl-C."""
    start = None
    (tmp_path / "marks").mkdir()
    with pytest.raises(KeyboardInterrupt):
        with characterize.Runner(2, tmp_path / "runs") as runner:
            runner.pool.submit(_sleep_in_job, str(tmp_path / "marks"))
            sleepers = _wait_for_marks(tmp_path / "marks", 1)
            print(f"worker {sleepers[0][0]} sleeps in its job, so raise KeyboardInterrupt in the block")
            start = time.monotonic()
            raise KeyboardInterrupt
    seconds = time.monotonic() - start
    print(f"left the block after {seconds:.2f} s, worker alive: {alive(sleepers[0])}")
    assert not alive(sleepers[0])
    assert seconds < STOP_SECONDS


def _mark(name, value):
    os.environ[name] = value


def _signal_state(name):
    """This worker's pid, its SIGINT handling, its parent-death signal and a variable."""
    death = ctypes.c_int()
    assert ctypes.CDLL(None).prctl(PR_GET_PDEATHSIG, ctypes.byref(death), 0, 0, 0) == 0
    return os.getpid(), signal.getsignal(signal.SIGINT) == signal.SIG_IGN, death.value, os.environ.get(name)


def test_a_worker_ignores_sigint_and_ends_with_its_parent():
    with workers.Pool(1, _mark, ("GOAGELIB_POOL_MARK", "initialized")) as pool:
        pid, ignored, death, mark = pool.submit(_signal_state, "GOAGELIB_POOL_MARK").result(START_SECONDS)
        print(f"worker {pid}: SIGINT ignored {ignored}, death signal {death}, initializer {mark}")
        assert ignored
        assert death == signal.SIGTERM
        assert mark == "initialized"

        # send SIGINT to the worker, which must go on taking jobs
        os.kill(pid, signal.SIGINT)
        again = pool.submit(_signal_state, "GOAGELIB_POOL_MARK").result(START_SECONDS)[0]
        print(f"after SIGINT the next job ran in {again}")
        assert again == pid


def test_workers_end_when_their_parent_is_killed(tmp_path):
    script = tmp_path / "sleeping_pool.py"
    script.write_text(SLEEPING_POOL)
    errors = tmp_path / "sleeping_pool.err"
    with errors.open("w") as stderr:
        parent = subprocess.Popen([sys.executable, str(script)], cwd=project.ROOT, env=environment(),
                                  stderr=stderr, process_group=0)
    try:
        # find both workers, then kill the parent alone
        deadline = time.monotonic() + START_SECONDS
        while len(workers_of(parent.pid)) < 2:
            assert parent.poll() is None, f"the pool's parent ended early:\n{errors.read_text()}"
            assert time.monotonic() < deadline, f"no two workers within {START_SECONDS} s"
            time.sleep(0.05)
        sleepers = workers_of(parent.pid)
        print(f"SIGKILL to {parent.pid}, whose workers are {[pid for pid, _ in sleepers]}")
        parent.kill()
        parent.wait()
        left = wait_for_end(sleepers)
        print(f"workers alive {STOP_SECONDS} s later: {left}")
        assert not left
    finally:
        try:
            os.killpg(parent.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        parent.wait()


def test_workers_outlive_the_thread_that_submits_first():
    with workers.Pool(2) as pool:
        first = []
        thread = threading.Thread(target=lambda: first.append(pool.submit(os.getpid).result(START_SECONDS)))
        thread.start()
        thread.join()
        print(f"a thread that has ended ran its job in {first}")

        # run jobs from this thread once the first thread has ended
        later = {pool.submit(os.getpid).result(START_SECONDS) for _ in range(4)}
        print(f"later jobs ran in {sorted(later)}")
        assert first and later
