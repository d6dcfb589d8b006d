"""ngspice as a shared library (libngspice, through ctypes), for a run that a bench steers while it
runs: it halts at the instants the bench asks for (`stop when time > T`), lets the bench read the
waveforms so far and alter a source, and resumes. The closed loop uses it to put the reference
step 200 ns after the lock that it sees (benches/lib/closed_driver.py).

One circuit a process: the closed run is made in a subprocess of its own (closed_driver.py's
main), whose output is the log that spice.check_log reads, as for `ngspice -b`. ngspice finds its
start-up file (.spiceinit: one thread, the BSIM-CMG osdi) in SPICE_USERINIT_DIR, as in batch; the
shared library does not read that one itself, so start_up() sends its lines.
"""
from __future__ import annotations

import ctypes
import os

import numpy as np

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

_SENDCHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SENDSTAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class NgError(RuntimeError):
    """The library could not be loaded, refused a command or exited."""


class NgShared:
    """One ngspice instance in this process. Every line that ngspice prints goes to `echo` (a
    callable taking a str) and to self.lines."""

    def __init__(self, echo=None, library=None):
        path = library or LIBRARY
        if not os.path.isfile(path):
            raise NgError(f"no ngspice shared library at {path}")
        self.lib = ctypes.CDLL(path)
        self.lines = []
        self.exited = None
        self._echo = echo

        def sendchar(s, _i, _p):
            text = s.decode(errors="replace")
            for prefix in ("stdout ", "stderr "):
                if text.startswith(prefix):
                    text = text[len(prefix):]
                    break
            self.lines.append(text)
            if self._echo:
                self._echo(text)
            return 0

        def sendstat(_s, _i, _p):
            return 0

        def ngexit(status, _unload, _quit, _i, _p):
            self.exited = status
            return 0

        # the callbacks must outlive the library's use of them
        self._cb = (_SENDCHAR(sendchar), _SENDSTAT(sendstat), _EXIT(ngexit))
        # the library reads no .spiceinit from SPICE_USERINIT_DIR (seen with ngspice 45): the
        # start-up file is sent by start_up()
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]

    def cmd(self, command):
        """Send one command; raise NgError when ngspice refuses it or has exited."""
        if self.exited is not None:
            raise NgError(f"ngspice exited ({self.exited}) before '{command}'")
        rc = self.lib.ngSpice_Command(command.encode())
        if rc != 0:
            raise NgError(f"ngspice refused '{command}' ({rc})")
        if self.exited is not None:
            raise NgError(f"ngspice exited ({self.exited}) at '{command}'")

    def start_up(self, folder=None):
        """Send the lines of the start-up file that batch ngspice reads (.spiceinit in
        SPICE_USERINIT_DIR, which signoff sets: one thread, the BSIM-CMG osdi) as commands.
        A missing folder or file raises NgError."""
        folder = folder or os.environ.get("SPICE_USERINIT_DIR")
        path = os.path.join(folder, ".spiceinit") if folder else None
        if not path or not os.path.isfile(path):
            raise NgError(f"no .spiceinit in SPICE_USERINIT_DIR ({folder!r})")
        for ln in open(path):
            ln = ln.strip()
            if ln and not ln.startswith(("*", "#")):
                self.cmd(ln)

    def vec(self, name):
        """A copy of the real vector `name` of the current plot; NgError when there is none."""
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise NgError(f"no vector {name}")
        v = p.contents
        if v.v_length <= 0 or not v.v_realdata:
            raise NgError(f"vector {name} is empty or not real")
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()


def driver_main(argv, drive, result, name):
    """The command line of a steering driver (closed_driver.py, free_driver.py): `NAME PLAN.json
    DECK` in the deck's folder; drive(plan, deck) runs it and returns its record, written as
    JSON to `result`. Exit 0 on success, 1 when ngspice failed (NgError: the log says how), 2 on
    a wrong command line or any other error (its traceback in the log)."""
    import json
    import sys
    import traceback
    if len(argv) != 3:
        print(f"usage: {name} PLAN.json DECK")
        return 2
    try:
        plan = json.load(open(argv[1]))
        res = drive(plan, argv[2])
    except NgError as e:
        print(f"{name}: {e}")
        return 1
    except Exception:
        traceback.print_exc(file=sys.stdout)
        return 2
    with open(result, "w") as f:
        json.dump(res, f, indent=1)
    return 0
