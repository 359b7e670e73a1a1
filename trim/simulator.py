"""ngspice shared-library session"""

import ctypes
import ctypes.util
import os


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p),
                ("type", ctypes.c_int),
                ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library_path():
    for name in (os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"),
                 "/usr/local/lib/libngspice.so", "libngspice.so.0"):
        if name:
            return name
    raise SimulationError("libngspice not found")


class Session:
    """One ngspice instance, so one mismatch draw, for a whole search."""

    def __init__(self, log_path=None):
        self.lines = []
        self.log = open(log_path, "w") if log_path else None
        self.exited = False
        self._lib = ctypes.CDLL(_library_path())
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # keep the callbacks referenced for the library's lifetime
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(lambda *args: 0), _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"):
            self.command(line)

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self._lib.ngSpice_Command(text.encode())
        new = self.lines[start:]
        errors = [line for line in new if line.lower().lstrip().startswith("error")
                  or "aborted" in line.lower() or "timestep too small" in line.lower()]
        if status != 0 or errors or self.exited:
            raise SimulationError(f"ngspice failed on '{text}': " + " | ".join(errors or new[-3:]))
        return new

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name, start=0):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= start:
            raise SimulationError(f"no vector {name}" + (f" beyond point {start}" if start else ""))
        return info.contents.real[start:info.contents.length]
