# ============================================================================
# runner.py                   ngspice in batch and as a shared library
# ============================================================================
import ctypes
import ctypes.util
import os
import re
import subprocess
import threading
from pathlib import Path

TIMEOUT = 3600


class SpiceError(Exception):
    pass


def failed(log):
    return any(line.lstrip().lower().startswith(("error", "stderr error"))
               for line in log.splitlines()) or "simulation(s) aborted" in log


# ----------------------------------------------------------------------------
# Batch run of one deck
# ----------------------------------------------------------------------------
def batch(text, folder, name):
    """Run a deck in its own ngspice process and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log or "Unable to open" in log:
        raise SpiceError(f"ngspice failed on {folder / name}.sp")
    return log


def with_includes(path, includes):
    """A plain deck of the project with lines included after its title, and $ROOT
    resolved as sign-off resolves it."""
    root = Path(__file__).resolve().parent.parent
    lines = Path(path).read_text().replace("$ROOT", str(root)).splitlines()
    return "\n".join(lines[:1] + [f".include {name}" for name in includes] + lines[1:]) + "\n"


def figure(log, name):
    """The number printed as `name = value` at the start of a line of a log."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise SpiceError(f"no {name} in the log")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Shared library
# ----------------------------------------------------------------------------
class _Value(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double),
                ("cimag", ctypes.c_double), ("is_scale", ctypes.c_bool),
                ("is_complex", ctypes.c_bool)]


class _Values(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int),
                ("values", ctypes.POINTER(ctypes.POINTER(_Value)))]


_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_Values), ctypes.c_int, ctypes.c_int,
                         ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                           ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


def library():
    path = ctypes.util.find_library("ngspice")
    for candidate in [path, "libngspice.so", "/usr/local/lib/libngspice.so"]:
        if not candidate:
            continue
        try:
            return ctypes.CDLL(candidate)
        except OSError:
            continue
    raise SpiceError("the ngspice shared library is not installed")


class Transient:
    """One transient in ngspice's shared library, driven point by point.

    source(name, time) gives the value of every EXTERNAL voltage source, and
    point(time, values) sees every accepted time point with the saved vectors
    by name; it returns False once the run may end. Only one Transient can
    live in a process, because the library keeps global state.
    """

    def __init__(self, text, folder, name, source, point):
        self.folder = Path(folder)
        self.name = name
        self.source_function = source
        self.point_function = point
        self.log = []
        self.error = None
        self.finished = threading.Event()
        self.columns = None
        self.text = text

    # callbacks run in ngspice's thread; an exception there ends the run
    def _char(self, text, ident, user):
        self.log.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.log.append(f"ngspice exit {status}")
        if status != 0 and self.error is None:
            self.error = SpiceError(f"ngspice exited with status {status}")
        self.finished.set()
        return 0

    def _running(self, idle, ident, user):
        if idle:
            self.finished.set()
        return 0

    def _source(self, value, time, node, ident, user):
        try:
            value[0] = self.source_function(node.decode().lower(), time)
        except Exception as error:  # noqa: BLE001
            self._fail(error)
            value[0] = 0.0
        return 0

    def _data(self, values, count, ident, user):
        if self.finished.is_set() and self.error is not None:
            return 0
        try:
            row = values.contents
            if self.columns is None:
                self.columns = [row.values[i].contents.name.decode().lower()
                                for i in range(row.count)]
            sample = {name: row.values[i].contents.creal for i, name in enumerate(self.columns)}
            if not self.point_function(sample.get("time", 0.0), sample):
                self.finished.set()
        except Exception as error:  # noqa: BLE001
            self._fail(error)
        return 0

    def _fail(self, error):
        if self.error is None:
            self.error = error
        self.finished.set()

    def run(self):
        """Run the deck's own .tran in the background until point() or the deck ends it."""
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{self.name}.sp").write_text(self.text)
        spice = library()
        callbacks = [_CHAR(self._char), _CHAR(lambda *args: 0), _EXIT(self._exit),
                     _DATA(self._data), _INIT(lambda *args: 0), _RUNNING(self._running)]
        source = _SOURCE(self._source)
        ident = ctypes.c_int(0)
        start_up = self.folder / ".spiceinit"
        user = Path(os.environ.get("SPICE_USERINIT_DIR", "."), ".spiceinit")
        if not start_up.exists() and user.is_file():
            # The shared library reads its start-up file from the working folder only.
            start_up.write_text(user.read_text())
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            if spice.ngSpice_Init(*callbacks, None) != 0:
                raise SpiceError("the ngspice shared library did not start")
            spice.ngSpice_Init_Sync(source, None, None, ctypes.byref(ident), None)
            spice.ngSpice_Command(f"source {self.name}.sp".encode())
            if failed("\n".join(self.log)):
                raise SpiceError(f"ngspice could not load {self.folder / self.name}.sp")
            self.finished.clear()
            spice.ngSpice_Command(b"bg_run")
            if not self.finished.wait(TIMEOUT):
                self.error = self.error or SpiceError("transient timed out")
            spice.ngSpice_Command(b"bg_halt")
            for _ in range(600):
                if not spice.ngSpice_running():
                    break
                threading.Event().wait(0.1)
        finally:
            os.chdir(here)
            (self.folder / f"{self.name}.log").write_text("\n".join(self.log) + "\n")
            self._keep = callbacks + [source]
        if self.error is not None:
            raise SpiceError(str(self.error))
        if failed("\n".join(self.log)):
            raise SpiceError(f"ngspice reported an error on {self.folder / self.name}.sp")
