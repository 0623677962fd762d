import ctypes
import enum
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path("build/sw/libpavett.so")


class Error(enum.IntEnum):
    OK = 0
    BAD_RATIO = 1
    TIMEOUT = 2
    CAL_FAIL = 3
    BAD_ARGUMENT = 4
    REFUSED = 5
    LOST = 6


class BusError(RuntimeError):
    """A bus callback raised; the original exception is the cause."""


# C TYPES
READ = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_void_p, ctypes.c_uint8)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint16)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read", READ), ("write", WRITE), ("wait", WAIT),
                ("access_cycles", ctypes.c_uint32)]


class Gears(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint8) for name in ("kp_high", "kp_low", "ki_high", "ki_low")]


class StatusWord(ctypes.Structure):
    _fields_ = [
        (name, ctypes.c_uint8)
        for name in ("state", "lock", "lol", "cal_fail", "ratio_error", "band", "fine", "handovers")
    ]


@dataclass(frozen=True)
class Status:
    state: int
    lock: int
    lol: int
    cal_fail: int
    ratio_error: int
    band: int
    fine: int
    handovers: int


def load(path=None):
    """Load the library from path, or from build/sw/libpavett.so under the project root."""
    path = Path(path) if path is not None else ROOT / LIBRARY
    if not path.is_file():
        raise FileNotFoundError(f"bring-up library not found: {path} (make sw builds it)")
    library = ctypes.CDLL(str(path))

    device = ctypes.c_void_p
    signatures = {
        "pavett_open": (device, [ctypes.POINTER(Bus)]),
        "pavett_close": (None, [device]),
        "pavett_set_ratio": (ctypes.c_int, [device, ctypes.c_uint]),
        "pavett_set_gears": (ctypes.c_int, [device, ctypes.POINTER(Gears)]),
        "pavett_calibrate": (ctypes.c_int, [device]),
        "pavett_wait_lock": (ctypes.c_int, [device, ctypes.c_uint32]),
        "pavett_read_status": (ctypes.c_int, [device, ctypes.POINTER(StatusWord)]),
        "pavett_error_text": (ctypes.c_char_p, [ctypes.c_int]),
    }
    for name, (result, arguments) in signatures.items():
        function = getattr(library, name)
        function.restype = result
        function.argtypes = arguments
    return library


def error_text(code, library=None):
    library = library if library is not None else load()
    return library.pavett_error_text(int(code)).decode()


class Device:
    """Bring-up device on three Python bus functions.

    read(address) -> int, write(address, data) and wait(ref_cycles) are plain blocking
    calls. Under cocotb they are coroutine functions wrapped by cocotb.task.resume, and
    the Device methods are called from a function run by cocotb.task.bridge. A read or
    a write takes up to access_cycles reference cycles, which wait_lock counts in its bound.
    """

    def __init__(self, read, write, wait, library=None, access_cycles=1):
        if not 1 <= access_cycles <= 0xFFFFFFFF:
            raise ValueError(f"access_cycles must be 1 to 2**32 - 1, not {access_cycles}")
        if library is None or isinstance(library, (str, Path)):
            library = load(library)
        self._library = library
        self._read = read
        self._write = write
        self._wait = wait
        self._failure = None
        self._handle = None

        # The C side keeps these function pointers, so they live as long as the Device
        self._callbacks = (READ(self._on_read), WRITE(self._on_write), WAIT(self._on_wait))
        self._bus = Bus(None, *self._callbacks, access_cycles)

    # CALLBACKS
    # ctypes only prints an exception raised in a callback and carries on. Each one is
    # kept here and raised again when the library call returns. After a failure reads
    # return 0xFFFF, whose cal_fail and ratio_error bits end the library's polling at once.
    def _on_read(self, context, address):
        if self._failure is not None:
            return 0xFFFF
        try:
            value = int(self._read(address))
            if not 0 <= value <= 0xFFFF:
                raise ValueError(f"read of address {address} gave {value}, not 16 bits")
            return value
        except BaseException as error:
            self._failure = error
            return 0xFFFF

    def _on_write(self, context, address, data):
        if self._failure is not None:
            return
        try:
            self._write(address, data)
        except BaseException as error:
            self._failure = error

    def _on_wait(self, context, cycles):
        if self._failure is not None:
            return
        try:
            self._wait(cycles)
        except BaseException as error:
            self._failure = error

    def _call(self, name, *arguments):
        if self._handle is None:
            raise RuntimeError("device is not open")
        self._failure = None
        code = getattr(self._library, name)(self._handle, *arguments)
        if self._failure is not None:
            failure, self._failure = self._failure, None
            if not isinstance(failure, Exception):
                raise failure
            raise BusError(f"{name}: bus callback raised {failure!r}") from failure
        return Error(code)

    # DEVICE
    def open(self):
        if self._handle is None:
            self._handle = self._library.pavett_open(ctypes.byref(self._bus))
            if not self._handle:
                self._handle = None
                raise RuntimeError("pavett_open refused the bus")
        return self

    def close(self):
        if self._handle is not None:
            self._library.pavett_close(self._handle)
            self._handle = None

    def __enter__(self):
        return self.open()

    def __exit__(self, *exception):
        self.close()

    def set_ratio(self, n):
        if not 0 <= n <= 0xFFFFFFFF:
            return Error.BAD_RATIO
        return self._call("pavett_set_ratio", n)

    def set_gears(self, kp_high, kp_low, ki_high, ki_low):
        values = (kp_high, kp_low, ki_high, ki_low)
        if not all(0 <= value <= 255 for value in values):
            return Error.BAD_ARGUMENT
        return self._call("pavett_set_gears", ctypes.byref(Gears(*values)))

    def calibrate(self):
        return self._call("pavett_calibrate")

    def wait_lock(self, max_ref_cycles):
        if not 0 <= max_ref_cycles <= 0xFFFFFFFF:
            return Error.BAD_ARGUMENT
        return self._call("pavett_wait_lock", max_ref_cycles)

    def read_status(self):
        word = StatusWord()
        code = self._call("pavett_read_status", ctypes.byref(word))
        if code != Error.OK:
            raise RuntimeError(f"pavett_read_status: {error_text(code, self._library)}")
        return Status(*(getattr(word, name) for name, _ in StatusWord._fields_))

    def error_text(self, code):
        return error_text(code, self._library)
