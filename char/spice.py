"""ngspice shared library"""

import ctypes
import os

import numpy

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so")

# The kit's compatibility mode, which its ngspice start-up file sets before any
# model is read: without it the combined models give devices of L = 0.18 um
# other parameters
KIT_MODE = "hsa"

# A batch run that sets the mode before it reads the deck
BATCH = ("ngspice", "-D", f"ngbehavior={KIT_MODE}", "-b")


class SpiceError(RuntimeError):
    pass


def logged_mode(log):
    """Refuse a batch log that does not print the kit's mode once, as the line MODE followed by ngbehavior."""
    modes = [" ".join(line.split()[1:]) for line in log.splitlines() if line.split()[:1] == ["MODE"]]
    if len(modes) != 1:
        raise SpiceError(f"ngspice printed its mode {len(modes)} times, not once")
    if modes[0] != KIT_MODE:
        raise SpiceError(f"ngspice ran with ngbehavior {modes[0] or 'unset'}, not the kit's {KIT_MODE}, "
                         "so it read the models with other parameters")


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One ngspice instance in this process; load a deck once and run commands on it."""

    def __init__(self):
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SpiceError(f"cannot load the ngspice shared library {LIBRARY}: {error}") from None
        self.lines = []
        self.exited = None
        self.callbacks = (PRINT(self._print), STATUS(lambda *_: 0), EXIT(self._exit),
                          DATA(lambda *_: 0), INIT(lambda *_: 0), RUNNING(lambda *_: 0))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                  self.callbacks[3], self.callbacks[4], self.callbacks[5], None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]

    def _print(self, text, identifier, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, identifier, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one ngspice command, refusing one that reports an error."""
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        errors = [line for line in printed if line.startswith("stderr Error") or "error:" in line.lower()]
        if self.exited is not None or errors:
            raise SpiceError(f"ngspice failed on {text!r}: {' | '.join(errors or printed[-5:])}")
        return printed

    def mode(self):
        """The instance's ngbehavior, or None where it is unset."""
        try:
            printed = self.command("echo $ngbehavior")
        except SpiceError:
            return None
        words = " ".join(line.removeprefix("stdout ") for line in printed).split()
        return words[0] if len(words) == 1 else None

    def set_kit_mode(self):
        """Set the kit's mode, as its start-up file does, before a deck is read."""
        self.command(f"set ngbehavior={KIT_MODE}")

    def source(self, deck):
        """Read a deck with its models, refusing an instance that runs without the kit's mode."""
        mode = self.mode()
        if mode != KIT_MODE:
            raise SpiceError(f"ngspice runs with ngbehavior {mode or 'unset'}, not the kit's {KIT_MODE}, "
                             f"so it would read the models of {deck} with other parameters")
        self.command(f"source {deck}")

    def vector(self, name):
        """A copy of one real vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"ngspice has no vector {name}")
        return numpy.ctypeslib.as_array(info.contents.real, (info.contents.length,)).copy()
