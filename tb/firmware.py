"""ctypes binding of the C bring-up"""

import ctypes
import subprocess
import threading
from pathlib import Path

from model import registers

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sw" / "libclockgen_bringup.so"
SOURCES = (ROOT / "sw" / "clockgen_bringup.c", ROOT / "sw" / "clockgen_bringup.h",
           ROOT / "sw" / "clockgen_regs.h")

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint8, ctypes.POINTER(ctypes.c_uint8))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)


class FirmwareError(RuntimeError):
    pass


class BusCallbacks(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class Settings(ctypes.Structure):
    _fields_ = [("idle_polls", ctypes.c_uint32), ("search_polls", ctypes.c_uint32),
                ("trim_polls", ctypes.c_uint32), ("lock_polls", ctypes.c_uint32),
                ("auto_relock", ctypes.c_bool)]


class Report(ctypes.Structure):
    _fields_ = [("band", ctypes.c_uint8), ("gain", ctypes.c_uint8), ("trim", ctypes.c_uint8),
                ("status", ctypes.c_uint8), ("state", ctypes.c_uint8), ("fail", ctypes.c_uint8),
                ("loss", ctypes.c_uint8), ("polls", ctypes.c_uint32)]

    def as_dict(self):
        return {name: getattr(self, name) for name, _ in self._fields_}


def stale():
    if not LIBRARY.exists():
        return True
    built = LIBRARY.stat().st_mtime
    return any(source.stat().st_mtime > built for source in SOURCES)


def build():
    """Build the library with the Makefile's sw target."""
    result = subprocess.run(["make", "--no-print-directory", "sw"], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0 or not LIBRARY.exists():
        raise FirmwareError(f"make sw failed ({result.returncode}):\n{result.stdout}{result.stderr}")


_library = None
_loading = threading.Lock()


def load():
    """The bring-up library, built first when it is missing or older than its sources."""
    global _library
    with _loading:
        if _library is None:
            if stale():
                build()
            _library = declare(ctypes.CDLL(str(LIBRARY)))
    return _library


def declare(library):
    bus = ctypes.POINTER(BusCallbacks)
    library.clockgen_default_settings.argtypes = [ctypes.POINTER(Settings)]
    library.clockgen_default_settings.restype = None
    library.clockgen_bringup.argtypes = [bus, ctypes.POINTER(Settings), ctypes.POINTER(Report)]
    library.clockgen_bringup.restype = ctypes.c_int
    library.clockgen_write.argtypes = [bus, ctypes.c_uint8, ctypes.c_uint8]
    library.clockgen_write.restype = ctypes.c_int
    library.clockgen_read.argtypes = [bus, ctypes.c_uint8, ctypes.POINTER(ctypes.c_uint8)]
    library.clockgen_read.restype = ctypes.c_int
    library.clockgen_read_registers.argtypes = [bus, ctypes.POINTER(ctypes.c_uint8)]
    library.clockgen_read_registers.restype = ctypes.c_int
    byte = ctypes.POINTER(ctypes.c_uint8)
    library.clockgen_read_fail.argtypes = [bus, byte, byte]
    library.clockgen_read_fail.restype = ctypes.c_int
    library.clockgen_result_name.argtypes = [ctypes.c_int]
    library.clockgen_result_name.restype = ctypes.c_char_p
    return library


def result_name(code):
    return load().clockgen_result_name(code).decode()


def results():
    """Every result code of the library by name, counted up to the first it does not name."""
    names = {}
    while (name := result_name(len(names))) != "unknown":
        names[name] = len(names)
    return names


def default_settings():
    settings = Settings()
    load().clockgen_default_settings(ctypes.byref(settings))
    return settings


class Platform:
    """The C's register access, served by Python read and write functions.

    read(address) returns the value and write(address, value) makes the
    access. An exception in either is kept and raised again once the C has
    returned, because it cannot cross the C frames.
    """

    def __init__(self, read, write):
        self.library = load()
        self.error = None
        self.accesses = 0
        self._read = read
        self._write = write
        self.callbacks = BusCallbacks(READ(self._read_callback), WRITE(self._write_callback), None)

    def _read_callback(self, context, address, value):
        if self.error is not None:
            return 1
        try:
            value[0] = self._read(address)
        except Exception as error:
            self.error = error
            return 1
        self.accesses += 1
        return 0

    def _write_callback(self, context, address, value):
        if self.error is not None:
            return 1
        try:
            self._write(address, value)
        except Exception as error:
            self.error = error
            return 1
        self.accesses += 1
        return 0

    def _check(self):
        if self.error is not None:
            error, self.error = self.error, None
            raise error

    def bringup(self, settings=None):
        """Run the bring-up; returns its code and the report as a dict."""
        report = Report()
        settings = settings or default_settings()
        code = self.library.clockgen_bringup(ctypes.byref(self.callbacks), ctypes.byref(settings),
                                             ctypes.byref(report))
        self._check()
        return code, report.as_dict()

    def write(self, address, value):
        """A checked write; returns the C's code."""
        code = self.library.clockgen_write(ctypes.byref(self.callbacks), address, value)
        self._check()
        return code

    def read_fail(self):
        """FAIL through the C; returns its code, the failure code and the loss code."""
        reason, loss = ctypes.c_uint8(), ctypes.c_uint8()
        code = self.library.clockgen_read_fail(ctypes.byref(self.callbacks), ctypes.byref(reason),
                                               ctypes.byref(loss))
        self._check()
        return code, reason.value, loss.value

    def read_registers(self):
        """Every register of the map through the C; returns its code and the values."""
        values = (ctypes.c_uint8 * len(registers.ADDRESSES))()
        code = self.library.clockgen_read_registers(ctypes.byref(self.callbacks), values)
        self._check()
        return code, dict(zip(registers.ADDRESSES, values))
