"""One ngspice session through its shared library: load a deck, run to a time, read, change, resume."""
import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np

from tools.measure import MeasureError


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
    try:
        return ctypes.CDLL(name)
    except OSError as err:
        raise MeasureError(f"ngspice's shared library is not installed ({err})") from None


class Session:
    """An ngspice session whose printed output goes to a log file.

    The library keeps one circuit per process, so a process holds one Session. Its start-up file
    is read from the working folder, which must hold the deck's .spiceinit.
    """

    def __init__(self, folder, log):
        self.folder = Path(folder)
        self.log = open(log, "w")
        self.exited = None
        self.errors = []
        os.chdir(self.folder)
        self.lib = _library()
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        # the callbacks must outlive the session
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text):
        code = self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        if code != 0 or self.exited is not None:
            raise MeasureError(f"ngspice refused '{text}' (exit {self.exited}, code {code}); see {self.log.name}")

    def source(self, deck):
        self.command(f"source {deck}")

    def run_until(self, stop):
        """Run or resume the transient until the first time point past stop."""
        self.command(f"stop when time > {stop:.12g}")
        self.command("resume" if self.started else "run")
        self.command("delete all")
        self.started = True

    started = False

    def finish(self):
        self.command("resume" if self.started else "run")
        self.started = True

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 2 or not info.contents.v_realdata:
            raise MeasureError(f"ngspice has no real vector {name}")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def close(self):
        self.log.flush()
        self.log.close()
