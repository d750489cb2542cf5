# ngspice shared-library session

import ctypes
import ctypes.util
import multiprocessing.util
import os
import re
import shutil
from pathlib import Path

import numpy as np

from goagelib import kit, project


class SimulationError(RuntimeError):
    """A run that failed, with its deck and the simulator's message."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

# Lines that void a run. Model-card warnings are not among them.
_ERROR_PATTERN = re.compile(
    r"^stderr .*(error|singular matrix|timestep too small|no convergence|aborted|"
    r"unknown (subckt|model|parameter)|could not find|cannot open)",
    re.IGNORECASE,
)

_session = None

# folder that holds each worker's run folder
RUN_ROOT = project.BUILD / "runs"

# the one file that a session puts in its run folder
SPICEINIT = ".spiceinit"


def library_path():
    """Locate libngspice."""
    for candidate in (os.environ.get("GOAGELIB_NGSPICE_LIB"), "/usr/local/lib/libngspice.so",
                      ctypes.util.find_library("ngspice")):
        if candidate and Path(candidate).exists():
            return str(candidate)
    raise SimulationError("libngspice not found: set GOAGELIB_NGSPICE_LIB or install ngspice")


def run_folder(run_root, pid):
    """Run folder of the session in process `pid`."""
    return Path(run_root) / f"worker-{pid}"


def session(run_root=RUN_ROOT):
    """Return this process's session, starting it on first use."""
    global _session
    if _session is None:
        _session = Session(run_folder(run_root, os.getpid()))
    return _session


def remove_idle_folders(run_root, pids):
    """Remove the run folders of ended processes that hold nothing but their .spiceinit; return those kept.

    A stopped worker can't remove its own folder, so its parent does. A
    folder with anything else in it stays for inspection.
    """
    kept = []
    for pid in pids:
        folder = run_folder(run_root, pid)
        if not folder.is_dir():
            continue
        if {path.name for path in folder.iterdir()} <= {SPICEINIT}:
            shutil.rmtree(folder, ignore_errors=True)
        else:
            kept.append(folder)
    return kept


class Session:
    """One libngspice instance in its own run folder.

    ngspice keeps global state, so a process holds one session. A circuit stays
    loaded while its template's points run, and is dropped for the next one.
    A run folder that the session made is removed when its process ends
    cleanly, and kept when the process is killed.
    """

    def __init__(self, run_folder):
        self.run_folder = Path(run_folder).resolve()
        made = not self.run_folder.exists()
        self.run_folder.mkdir(parents=True, exist_ok=True)

        # Remove the folder at a clean exit through multiprocessing's
        # finalizers, which run in pool workers and, through atexit, in the
        # main process. A pool worker runs no atexit handlers.
        if made:
            multiprocessing.util.Finalize(self, shutil.rmtree, args=(str(self.run_folder),),
                                          kwargs={"ignore_errors": True}, exitpriority=1)
        self.output = []
        self.circuit = None
        self.model_loads = 0
        self.runs = 0

        # prepare the run folder
        shutil.copy(kit.spiceinit_path(), self.run_folder / SPICEINIT)
        os.environ["PDK"] = kit.KIT
        os.environ["PDK_ROOT"] = str(kit.pdk_root())
        os.environ["OMP_NUM_THREADS"] = "1"

        # start the library from the run folder so that it reads .spiceinit there
        self.library = ctypes.CDLL(library_path())
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._callbacks = (
            _SEND_CHAR(self._on_text),
            _SEND_STATUS(lambda text, ident, user: 0),
            _CONTROLLED_EXIT(self._on_exit),
        )
        previous = os.getcwd()
        os.chdir(self.run_folder)
        try:
            self.library.ngSpice_Init(*self._callbacks, None, None, None, None)
        finally:
            os.chdir(previous)

        # keep model evaluation on one thread; ngspice's own default is two,
        # which it sets over OMP_NUM_THREADS
        self.command("set num_threads=1")
        self.version = self._read_version()

    def _on_text(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.output.append(f"stderr ngspice exit {status}")
        return 0

    def _read_version(self):
        self.output.clear()
        self.command("version -f")
        text = " ".join(self.output)
        found = re.search(r"ngspice-(\d+)", text)
        return found.group(0) if found else text.strip()[:80]

    def command(self, line):
        """Send one control line and return the text it printed."""
        start = len(self.output)
        status = self.library.ngSpice_Command(line.encode())
        printed = self.output[start:]
        if status != 0:
            raise SimulationError(f"ngspice refused '{line}': {' '.join(printed)[-400:]}")
        return printed

    def load(self, deck_text):
        """Load a circuit and make it current, dropping any other one first.

        A session holds one circuit at a time. With two loaded, an alterparam
        and reset on the older one replaced it by a copy of the newer, so
        switching back ran the wrong circuit without an error.
        """
        if self.circuit is not None and self.circuit.text == deck_text:
            return self.circuit
        self.release_all()

        lines = deck_text.splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        start = len(self.output)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.ngSpice_Circ(array)
        printed = self.output[start:]
        errors = [line for line in printed if _ERROR_PATTERN.search(line)]
        if status != 0 or errors:
            self.command("remcirc")
            raise SimulationError(
                f"circuit '{lines[0]}' did not load: {' | '.join(errors or printed)[-600:]}"
            )
        self.model_loads += 1
        self.circuit = Circuit(self, deck_text)
        return self.circuit

    def release_all(self):
        """Drop the loaded circuit and every plot."""
        if self.circuit is not None:
            self.command("remcirc")
            self.circuit = None
        self.command("destroy all")

    def vector(self, name):
        """Copy one vector of the current plot."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"no vector '{name}' in the current plot")
        info = pointer.contents
        if not info.realdata or info.length <= 0:
            raise SimulationError(f"vector '{name}' holds no real data")
        return np.ctypeslib.as_array(info.realdata, (info.length,)).copy()


class Circuit:
    """A loaded circuit whose parameters change between runs."""

    def __init__(self, owner, text):
        self.owner = owner
        self.text = text
        self.title = text.splitlines()[0]

    def _prepare(self, parameters, alters=()):
        """Set a point's values: parameters need a reset, device alters don't."""
        if self.owner.circuit is not self:
            raise SimulationError(f"circuit {self.title} is no longer loaded")
        for name, value in parameters.items():
            self.owner.command(f"alterparam {name}={value:.9g}")
        if parameters:
            self.owner.command("reset")
        for line in alters:
            self.owner.command(f"alter {line}")

    def _run(self, line):
        owner = self.owner
        start = len(owner.output)
        owner.library.ngSpice_Command(line.encode())
        printed = owner.output[start:]
        errors = [text for text in printed if _ERROR_PATTERN.search(text)]
        if errors:
            owner.command("destroy all")
            raise SimulationError(f"{self.title}: '{line}' failed: {' | '.join(errors)[-600:]}")
        owner.runs += 1
        return printed

    def transient(self, parameters, step, stop, max_step, vectors, stop_when=(), alters=()):
        """Run one transient point and return the named vectors.

        Each stop_when condition ends the run early once it holds, which is
        how a run ends after its outputs settle. Each alter line changes a
        device without reparsing the circuit. The plot is destroyed at once.
        """
        owner = self.owner
        self._prepare(parameters, alters)
        for condition in stop_when:
            owner.command(f"stop when {condition}")
        try:
            printed = self._run(f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g}")
            plot = owner.library.ngSpice_CurPlot().decode()
            if not plot.startswith("tran"):
                raise SimulationError(f"{self.title}: no transient plot ({' '.join(printed)[-300:]})")
            stopped = any("condition met" in text for text in printed)
            result = {name: owner.vector(name) for name in ["time", *vectors]}
            result["stopped"] = stopped
            owner.command(f"destroy {plot}")
            return result
        finally:
            owner.command("delete all")

    def operating_point(self, parameters, vectors):
        """Run .op and return the named node voltages and branch currents."""
        owner = self.owner
        self._prepare(parameters)
        self._run("op")
        plot = owner.library.ngSpice_CurPlot().decode()
        result = {name: float(owner.vector(name)[0]) for name in vectors}
        owner.command(f"destroy {plot}")
        return result
