# Progress of simulator runs

import threading

# lines printed every so many runs, simulated and cached together
EVERY = 100

# queue of this worker process, set by the pool's initializer
_queue = None


def attach(queue):
    """Send this process's run notes to a queue."""
    global _queue
    _queue = queue


def note(cached, job, points=0.0, steps=0):
    """Note one run, simulated or taken from the cache, of a job named by its deck title.

    `points` gives a simulated run's time points, its simulated time over
    its step cap, and `steps` the time points that ngspice took.
    """
    if _queue is not None:
        _queue.put((bool(cached), job, float(points), int(steps)))


class Counter:
    """Counts run notes and prints a line every EVERY of them."""

    def __init__(self, report=print, every=EVERY):
        self.report = report
        self.every = every
        self.simulated = 0
        self.cached = 0
        self.points = 0.0
        self.steps = 0

    def add(self, cached, job, points=0.0, steps=0):
        if cached:
            self.cached += 1
        else:
            self.simulated += 1
            self.points += points
            self.steps += steps
        if (self.simulated + self.cached) % self.every == 0:
            self.report(f"  progress: {self.simulated} runs simulated, {self.cached} taken from the cache, "
                        f"now {job.lstrip('* ').strip()}")


class Listener:
    """A thread that feeds a queue's notes to a counter until it gets None."""

    def __init__(self, queue, counter):
        self.queue = queue
        self.counter = counter
        self.thread = threading.Thread(target=self._listen, daemon=True)
        self.thread.start()

    def _listen(self):
        while True:
            item = self.queue.get()
            if item is None:
                return
            self.counter.add(*item)

    def stop(self):
        self.queue.put(None)
        self.thread.join()
