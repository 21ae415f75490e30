import ctypes
import ctypes.util
import os
import subprocess
import sys
import threading

import numpy as np

from zirc import kit

VARIABLE = "ZIRC_LIBNGSPICE"


class SpiceError(RuntimeError):
    pass


class LibraryError(SpiceError, kit.KitError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

ERROR_MARKERS = ("error", "fatal", "doAnalyses", "simulation(s) aborted", "Timestep too small", "singular matrix", "parameters for subcircuit")


def library_path():
    named = os.environ.get(VARIABLE)
    if named:
        if not os.path.exists(named):
            raise LibraryError(f"{VARIABLE} names {named}, which does not exist")
        return named
    for folder in ("/usr/local/lib", "/usr/lib/x86_64-linux-gnu", "/usr/lib"):
        for name in ("libngspice.so", "libngspice.so.0"):
            if os.path.exists(os.path.join(folder, name)):
                return os.path.join(folder, name)
    if ctypes.util.find_library("ngspice"):
        return ctypes.util.find_library("ngspice")
    raise LibraryError(f"libngspice not found: install ngspice with its shared library or set {VARIABLE}")


def check_library(path):
    """Loads the library once in a child process, so that a bad one fails here and not in every pool worker."""
    probe = "import ctypes, sys; ctypes.CDLL(sys.argv[1], mode=ctypes.RTLD_GLOBAL).ngSpice_Init"
    done = subprocess.run([sys.executable, "-I", "-c", probe, path], capture_output=True, text=True)
    if done.returncode:
        lines = done.stderr.strip().splitlines() or [f"exit status {done.returncode}"]
        named = f"{VARIABLE} names {path}" if os.environ.get(VARIABLE) else path
        raise LibraryError(f"{named}, which is no ngspice shared library ({lines[-1].replace(f'{path}: ', '')})")
    return path


class NgSpice:
    """One libngspice instance. Keep exactly one per process."""

    _taken = False

    def __init__(self, osdi=()):
        if NgSpice._taken:
            raise SpiceError("libngspice is already loaded in this process")
        NgSpice._taken = True
        self.lib = ctypes.CDLL(library_path(), mode=ctypes.RTLD_GLOBAL)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lines = []
        self.exited = False
        self._lock = threading.Lock()

        # callbacks must outlive the library
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self._exit = _CONTROLLED_EXIT(self._on_exit)
        self._bg = _BG_RUNNING(lambda running, ident, user: 0)
        self.lib.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, self._bg, None)

        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        self.command("set norefvalue")
        for path in osdi:
            self.command(f"osdi {path}")
            self.check(f"osdi {path}")
        self.version = self._version()

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        with self._lock:
            self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        with self._lock:
            self.lines.append(f"ngspice exit request, status {status}")
        return 0

    def _version(self):
        start = len(self.lines)
        self.command("version -s")
        text = " ".join(self.lines[start:])
        for word in text.split():
            if word.startswith("ngspice-"):
                return word
        return text.strip()[:80]

    def take_output(self):
        with self._lock:
            out, self.lines = self.lines, []
        return out

    def command(self, text):
        if self.exited:
            raise SpiceError("ngspice has exited; the worker must restart")
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"ngspice command failed: {text}: " + " | ".join(self.take_output()[-5:]))

    def check(self, what):
        out = self.take_output()
        # a malformed element line is only warned about and then dropped
        bad = [line for line in out if (any(m.lower() in line.lower() for m in ERROR_MARKERS)
                                        and "warning" not in line.lower()) or "ignored" in line.lower()]
        if bad or self.exited:
            raise SpiceError(f"{what}: " + " | ".join(bad or out[-5:]))
        return out

    def circuit(self, text):
        self.take_output()
        lines = [line for line in text.splitlines()]
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        status = self.lib.ngSpice_Circ(array)
        if status != 0:
            raise SpiceError("ngspice did not accept the circuit")
        self.check("circuit")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        length = info.contents.v_length
        if length <= 0 or not info.contents.v_realdata:
            raise SpiceError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def complex_vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        length = info.contents.v_length
        if length <= 0 or not info.contents.v_compdata:
            raise SpiceError(f"vector {name} is empty or real")
        pairs = np.ctypeslib.as_array(ctypes.cast(info.contents.v_compdata, ctypes.POINTER(ctypes.c_double)),
                                      shape=(length, 2))
        return pairs[:, 0] + 1j * pairs[:, 1]

    def plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def destroy_plots(self):
        self.command("destroy all")
