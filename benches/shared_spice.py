"""One ngspice run driven step by step from Python through the shared library.

A search bench loads its deck once and runs the transient in stretches. Between stretches it
reads the saved vectors and decides what the inputs do next. The inputs are ngspice sources
marked `external`, whose value the library asks us for at every time point, so a later pass
continues the same transient (same mismatch draw, no reset, no restart at t = 0).
"""

import ctypes
import ctypes.util
import os

import numpy as np

from model.measure import MeasurementError

LIBRARY_NAMES = ("ngspice", "libngspice.so.0")

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
GET_VSRC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                            ctypes.c_int, ctypes.c_void_p)
GET_ISRC = GET_VSRC
GET_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                            ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


def _library_path():
    for name in LIBRARY_NAMES:
        found = ctypes.util.find_library(name)
        if found:
            return found
    for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
        path = os.path.join(folder, "libngspice.so")
        if os.path.exists(path):
            return path
    raise MeasurementError("the ngspice shared library is not installed")


class SharedSpice:
    """A deck in the ngspice shared library, with external sources fed by `sources(name, time)`.

    The library keeps global state, so a process holds one instance at a time.
    """

    def __init__(self, log_path, sources):
        self.sources = sources
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = None
        self.library = ctypes.CDLL(_library_path())
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        # the callbacks must outlive every call into the library
        self._callbacks = [
            SEND_CHAR(self._on_text), SEND_STAT(self._on_status), CONTROLLED_EXIT(self._on_exit),
            SEND_DATA(0), SEND_INIT_DATA(0), BG_RUNNING(0),
        ]
        self._sync = [GET_VSRC(self._on_source), GET_ISRC(0), GET_SYNC(0)]
        status = self.library.ngSpice_Init(*self._callbacks, None)
        if status != 0:
            raise MeasurementError(f"ngSpice_Init returned {status}")
        ident = ctypes.c_int(0)
        status = self.library.ngSpice_Init_Sync(self._sync[0], self._sync[1], self._sync[2],
                                                ctypes.byref(ident), None)
        if status != 0:
            raise MeasurementError(f"ngSpice_Init_Sync returned {status}")
        self._user_init()
        self.command("set num_threads=1")

    def _user_init(self):
        # The shared library does not read the .spiceinit that signoff points SPICE_USERINIT_DIR
        # at, so its lines are given as commands before the deck is read.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            return
        path = os.path.join(folder, ".spiceinit")
        if not os.path.isfile(path):
            raise MeasurementError(f"SPICE_USERINIT_DIR names {folder}, which has no .spiceinit")
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if line and not line.startswith(("*", "#")):
                    self.command(line)

    # library callbacks
    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        if line.startswith("stderr") and ("Error" in line or "error:" in line):
            self.errors.append(line)
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def _on_source(self, value, time, name, ident, user):
        try:
            value[0] = float(self.sources(name.decode().lower(), time))
        except Exception as error:  # an exception must not cross into the library
            self.errors.append(f"source {name.decode()}: {error}")
            value[0] = 0.0
        return 0

    # commands
    def command(self, text):
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.exited is not None:
            raise MeasurementError(f"ngspice failed on '{text}' (status {status}); see {self.log.name}")
        if self.errors:
            raise MeasurementError(f"ngspice: {self.errors[0]}; see {self.log.name}")

    def load(self, deck):
        self.command(f"source {deck}")

    def run_until(self, stop_time, first=False):
        """Run or resume the transient and stop once it passes stop_time."""
        self.command("delete all")
        self.command(f"stop when time > {stop_time:.6e}")
        self.command("run" if first else "resume")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise MeasurementError(f"no vector {name} in the running plot")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self.log.close()
