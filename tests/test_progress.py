# Progress lines of long runs

import queue

from goagelib.char import characterize, progress


def test_counter_prints_every_hundred_runs():
    lines = []
    counter = progress.Counter(lines.append)
    for number in range(250):
        counter.add(number % 5 == 0, f"* cell CLK rise to Q rise ({number})")
    print(lines)
    assert len(lines) == 2
    assert lines[0] == "  progress: 80 runs simulated, 20 taken from the cache, now cell CLK rise to Q rise (99)"
    assert lines[1].startswith("  progress: 160 runs simulated, 40 taken from the cache")


def test_listener_feeds_the_counter_until_stopped():
    lines = []
    notes = queue.Queue()
    listener = progress.Listener(notes, progress.Counter(lines.append, every=3))
    for number in range(7):
        notes.put((False, f"* job {number}"))
    listener.stop()
    print(lines)
    assert lines == ["  progress: 3 runs simulated, 0 taken from the cache, now job 2",
                     "  progress: 6 runs simulated, 0 taken from the cache, now job 5"]


def test_note_without_a_queue_does_nothing():
    progress.attach(None)
    progress.note(True, "* job")


def _noting_job(count):
    """Note a number of runs from a worker, as a bench does."""
    for number in range(count):
        progress.note(number % 2 == 0, f"* worker job {number}")
    return count, count


def test_runner_reports_the_runs_of_its_workers():
    lines = []
    runner = characterize.Runner(2, report=lines.append)
    try:
        results = runner.map(_noting_job, [60, 90, 50])
    finally:
        runner.close()
    print(lines)
    assert results == [60, 90, 50]
    assert len(lines) == 2
    assert "100 taken from the cache" in lines[1] and "100 runs simulated" in lines[1]
