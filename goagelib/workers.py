# Worker pools that end with their parent

import concurrent.futures
import ctypes
import multiprocessing
import os
import signal

from goagelib import ngspice

# prctl option that names the signal a process gets when its parent ends
PR_SET_PDEATHSIG = 1


class Stopped(KeyboardInterrupt):
    """A run stopped by a signal, with one line for the user.

    `signal_name` names the signal that stopped the run.
    """

    def __init__(self, message, signal_name="SIGINT"):
        super().__init__(message)
        self.signal_name = signal_name


def _raise_stopped(number, frame):
    raise Stopped("stopped by SIGTERM", "SIGTERM")


def stop_on_terminate():
    """Make SIGTERM raise Stopped in the main thread, as SIGINT raises KeyboardInterrupt."""
    signal.signal(signal.SIGTERM, _raise_stopped)


def start_worker(parent, initializer=None, initargs=()):
    """Set up a pool worker, then run the pool's own initializer.

    The worker ignores SIGINT, so that a Ctrl-C to the process group reaches
    only the parent, which decides whether to end its workers. Linux sends
    the worker SIGTERM when the thread that started it ends.
    """
    # ignore SIGINT
    signal.signal(signal.SIGINT, signal.SIG_IGN)

    # ask for SIGTERM when the parent ends
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, int(signal.SIGTERM), 0, 0, 0) != 0:
        error = ctypes.get_errno()
        raise OSError(error, f"prctl(PR_SET_PDEATHSIG) failed: {os.strerror(error)}")

    # end now if the parent ended before the request
    if os.getppid() != parent:
        os.kill(os.getpid(), signal.SIGTERM)

    if initializer is not None:
        initializer(*initargs)


class Pool(concurrent.futures.ProcessPoolExecutor):
    """A spawn-context process pool whose workers end with their parent.

    `initializer` runs in each worker after `start_worker`. Every worker
    starts at once from the calling thread, which must outlive the pool.
    Leaving a `with` block on a KeyboardInterrupt, Stopped among them,
    aborts the pool rather than waiting for its jobs. With `run_root`, an
    abort removes the workers' run folders there that hold nothing of theirs.
    """

    def __init__(self, workers, initializer=None, initargs=(), run_root=None):
        super().__init__(max_workers=max(1, workers), mp_context=multiprocessing.get_context("spawn"),
                         initializer=start_worker, initargs=(os.getpid(), initializer, initargs))
        self.run_root = run_root

        # Start every worker now from this thread, through the executor's
        # private _launch_processes. Linux sends the death signal when the
        # thread that started a worker ends, and the executor would otherwise
        # start workers from whichever thread submits first, such as an arc
        # thread that ends before the pool does.
        self._launch_processes()

    def abort(self):
        """Cancel queued jobs, end every worker without waiting for its job, and remove its idle run folder."""
        pids = abort(self)
        if self.run_root is not None:
            ngspice.remove_idle_folders(self.run_root, pids)

    def __exit__(self, kind, error, trace):
        if kind is not None and issubclass(kind, KeyboardInterrupt):
            self.abort()
            return False
        return super().__exit__(kind, error, trace)


def abort(pool):
    """Cancel a process pool's queued jobs, then terminate and join its workers.

    The futures of jobs in hand fail with BrokenProcessPool, and further
    submits raise, so threads that wait on the pool end soon. Returns the
    ended workers' process ids.
    """
    # Take the workers from the private _processes, the executor's only
    # record of them, before shutdown drops it.
    processes = list((pool._processes or {}).values())
    pool.shutdown(wait=False, cancel_futures=True)

    # terminate, then reap
    for process in processes:
        process.terminate()
    for process in processes:
        process.join()
    return [process.pid for process in processes]
