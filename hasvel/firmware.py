"""Build of the C bring-up library and its ctypes binding."""

import ctypes
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "firmware" / "hasvel.c"
FLAGS = ["-O2", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC"]

OK = 0
ERROR_ARGUMENT = -1
ERROR_BAND = -2
ERROR_TIMEOUT = -3
RESULTS = {OK: "ok", ERROR_ARGUMENT: "argument", ERROR_BAND: "band", ERROR_TIMEOUT: "timeout"}

# REGISTERS
CTRL = 0x0
STATUS = 0x1
BAND = 0x2
TRIM = 0x3

ReadFunction = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint8)
WriteFunction = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)
DelayFunction = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", ReadFunction), ("write", WriteFunction), ("delay", DelayFunction),
                ("context", ctypes.c_void_p)]


class Status(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint8) for name in
                ("locked", "loss_of_lock", "band_fail", "trim_limit", "state", "band", "trim")]

    def as_dict(self):
        return {name: int(getattr(self, name)) for name, _ in self._fields_}


def build(folder):
    """Compile the library into folder with g++, as the Makefile does, and return its path."""
    compiler = shutil.which("g++")
    if compiler is None:
        raise RuntimeError("g++ is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "libhasvel.so"
    done = subprocess.run([compiler, *FLAGS, "-o", str(library), str(SOURCE)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"g++ failed on {SOURCE.name}:\n{done.stdout}{done.stderr}")
    return library


class Firmware:
    """The library with Python callables as its bus. read(address) returns a byte, write(address, value)
    and delay(microseconds) return nothing. An exception in a callable is kept and raised after the call,
    because ctypes can't pass it through the C frames."""

    def __init__(self, library, read, write, delay):
        self.library = ctypes.CDLL(str(library))
        self.error = None
        self.bus = Bus(ReadFunction(self._guard(read, 0)), WriteFunction(self._guard(write, None)),
                       DelayFunction(self._guard(delay, None)), None)
        for name, arguments in (("hasvel_start", [ctypes.POINTER(Bus), ctypes.c_uint, ctypes.c_int, ctypes.c_uint32,
                                                  ctypes.POINTER(Status)]),
                                ("hasvel_wait_lock", [ctypes.POINTER(Bus), ctypes.c_uint32, ctypes.POINTER(Status)]),
                                ("hasvel_read_status", [ctypes.POINTER(Bus), ctypes.POINTER(Status)]),
                                ("hasvel_clear_loss_of_lock", [ctypes.POINTER(Bus)]),
                                ("hasvel_stop", [ctypes.POINTER(Bus)])):
            function = getattr(self.library, name)
            function.argtypes = arguments
            function.restype = ctypes.c_int

    def _guard(self, function, fallback):
        def call(context, *arguments):
            if self.error is not None:
                return fallback
            try:
                return function(*arguments)
            except BaseException as error:  # noqa: BLE001
                self.error = error
                return fallback
        return call

    def _finish(self, result):
        if self.error is not None:
            error, self.error = self.error, None
            raise RuntimeError("a bus callback failed inside the C code") from error
        return result

    def start(self, n, relock=True, timeout_us=100):
        status = Status()
        result = self.library.hasvel_start(ctypes.byref(self.bus), n, int(relock), timeout_us, ctypes.byref(status))
        return self._finish(result), status.as_dict()

    def wait_lock(self, timeout_us=100):
        status = Status()
        result = self.library.hasvel_wait_lock(ctypes.byref(self.bus), timeout_us, ctypes.byref(status))
        return self._finish(result), status.as_dict()

    def read_status(self):
        status = Status()
        result = self.library.hasvel_read_status(ctypes.byref(self.bus), ctypes.byref(status))
        return self._finish(result), status.as_dict()

    def clear_loss_of_lock(self):
        return self._finish(self.library.hasvel_clear_loss_of_lock(ctypes.byref(self.bus)))

    def stop(self):
        return self._finish(self.library.hasvel_stop(ctypes.byref(self.bus)))
