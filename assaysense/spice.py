"""libngspice session"""

import ctypes
import ctypes.util
import os
import re

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"

# Lines that void a run, whatever the command returned
ERROR_LINE = re.compile(
    r"^(error|fatal)|\berror\b.*:|timestep too small|singular matrix|could not find a valid "
    r"modelname|unknown (subckt|model|parameter)|simulation\(s\) aborted|no such vector",
    re.IGNORECASE)


class SpiceError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    """libngspice to load: $NGSPICE_LIBRARY, the linker's choice, or the usual install path."""
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    return path or DEFAULT_LIBRARY


class Session:
    """One libngspice instance in this process.

    libngspice keeps global state, so a process holds one session. A circuit
    stays loaded between commands, so its mismatch sample is drawn once and
    kept across alter and tran.
    """

    _loaded = False

    def __init__(self, path=None, log=None, settings=()):
        if Session._loaded:
            raise SpiceError("libngspice is already loaded in this process")
        path = path or library_path()
        try:
            self.library = ctypes.CDLL(path)
        except OSError as error:
            raise SpiceError(f"cannot load libngspice from {path}: {error}") from error
        Session._loaded = True

        self.lines = []
        self.log = log
        self.exited = None

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        self._send_char = SEND_CHAR(self._on_char)
        self._send_stat = SEND_STAT(lambda text, ident, user: 0)
        self._exit = CONTROLLED_EXIT(self._on_exit)
        self._running = BG_RUNNING(lambda running, ident, user: 0)

        self.library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
                                              ctypes.c_void_p, ctypes.c_void_p, BG_RUNNING,
                                              ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

        self.library.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None,
                                  self._running, None)
        self.command("set num_threads=1")
        for setting in settings:
            self.command(f"set {setting}")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one ngspice command and return its output. Any error line raises."""
        first = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        output = self.lines[first:]
        errors = [line for line in output if ERROR_LINE.search(line)]
        if status != 0 or errors or self.exited is not None:
            detail = "; ".join(errors[:5]) or f"status {status}"
            if self.exited is not None:
                detail += f"; ngspice exited with status {self.exited}"
            raise SpiceError(f"'{text}' failed: {detail}")
        return output

    def load(self, deck):
        """Load a deck file, which must hold no .control section that runs an analysis."""
        if not os.path.isfile(deck):
            raise SpiceError(f"deck {deck} does not exist")
        self.command(f"source {deck}")
        plot = self.library.ngSpice_CurPlot()
        if plot is None:
            raise SpiceError(f"ngspice loaded no circuit from {deck}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name} in plot {self.current_plot()}")
        vector = info.contents
        if not vector.real or vector.length < 1:
            raise SpiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def current_plot(self):
        plot = self.library.ngSpice_CurPlot()
        return plot.decode() if plot else None
