import gc
import re
import shutil
import subprocess
import threading
from pathlib import Path

import pytest

from pavett import bringup
from pavett.bringup import Error

ROOT = Path(__file__).resolve().parent.parent
FLAGS = ["-std=c++17", "-O2", "-Wall", "-Wextra", "-Werror"]


def compiler(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the bring-up library cannot be built")
    return path


def compile_step(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bringup")
    gxx = compiler("g++")
    library = folder / "libpavett.so"
    compile_step([gxx, *FLAGS, "-fPIC", "-shared", "-o", str(library),
                  str(ROOT / "sw/pavett.cpp")], folder)
    program = folder / "test_pavett"
    compile_step([gxx, *FLAGS, "-I", str(ROOT / "sw"), "-o", str(program),
                  str(ROOT / "tests/sw/test_pavett.cpp"), "-L", str(folder), "-lpavett",
                  f"-Wl,-rpath,{folder}"], folder)
    return folder


# C++ PROGRAM
def test_cpp_program(built):
    result = subprocess.run([str(built / "test_pavett")], capture_output=True, text=True,
                            timeout=60)
    lines = result.stdout.strip().splitlines()
    assert lines, result.stderr
    match = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert match, result.stdout
    assert result.returncode == 0 and match[2] == "0", result.stdout
    assert int(match[1]) >= 90


def test_header_compiles_as_c(built):
    source = built / "header.c"
    source.write_text('#include "pavett.h"\nint main(void) { return PAVETT_OK; }\n')
    compile_step([compiler("gcc"), "-std=c99", "-Wall", "-Wextra", "-pedantic", "-Werror",
                  "-I", str(ROOT / "sw"), "-c", "-o", str(built / "header.o"), str(source)],
                 built)


# FAKE REGISTER BLOCK
class FakeBlock:
    def __init__(self, lock_after=100, fail_after=None, access=1):
        self.registers = {0: 8, 1: 0, 2: 0b100}
        self.state = 0
        self.lock = 0
        self.lol = 0
        self.cal_fail = 0
        self.access = access
        self.lock_after = lock_after
        self.fail_after = fail_after
        self.enabled_cycles = 0
        self.writes = []
        self.reads = 0

    def running(self):
        return self.registers[2] & 0b11 == 0b01

    def read(self, address):
        self.reads += 1
        self.run(self.access)
        if address == 5:
            return self.state | self.lock << 3 | self.lol << 4 | self.cal_fail << 5
        if address == 6:
            return 40 | 17 << 6
        return self.registers.get(address, 0)

    def write(self, address, data):
        self.run(self.access)
        self.writes.append((address, data))
        if address == 0 and not 6 <= data <= 9:
            return
        self.registers[address] = data
        if address in (0, 2):
            self.enabled_cycles = 0
            self.lock = 0
            self.state = 1 if self.running() else 0

    def wait(self, cycles):
        self.run(cycles)

    def run(self, cycles):
        for _ in range(cycles if self.running() else 0):
            self.enabled_cycles += 1
            if self.fail_after is not None and self.enabled_cycles >= self.fail_after:
                self.cal_fail, self.state = 1, 5
            elif self.enabled_cycles >= self.lock_after:
                self.lock, self.state = 1, 4


def device_on(block, built):
    return bringup.Device(block.read, block.write, block.wait, built / "libpavett.so", access_cycles=block.access)


# CTYPES PATH
def test_cold_start(built):
    block = FakeBlock(lock_after=100)
    with device_on(block, built) as device:
        assert device.set_ratio(7) == Error.OK
        assert device.set_gears(3, 1, 8, 12) == Error.OK
        assert device.calibrate() == Error.OK
        assert block.registers == {0: 7, 1: 3 | 1 << 3 | 8 << 6 | 12 << 10, 2: 0b101}
        assert device.wait_lock(1000) == Error.OK
        assert 100 <= block.enabled_cycles < 105
        status = device.read_status()
    assert (status.state, status.lock, status.cal_fail) == (4, 1, 0)
    assert (status.band, status.fine) == (40, 17)


@pytest.mark.parametrize("n", [5, 10, 0, 255, -1, 2**32 + 8])
def test_bad_ratio_writes_nothing(built, n):
    block = FakeBlock()
    with device_on(block, built) as device:
        assert device.set_ratio(n) == Error.BAD_RATIO
    assert block.writes == []


@pytest.mark.parametrize("gears", [(8, 0, 0, 0), (0, 8, 0, 0), (0, 0, 16, 0), (0, 0, 0, 16),
                                   (263, 0, 0, 0), (0, -1, 0, 0)])
def test_gears_out_of_range(built, gears):
    block = FakeBlock()
    with device_on(block, built) as device:
        assert device.set_gears(*gears) == Error.BAD_ARGUMENT
    assert block.writes == []


def test_timeout_and_cal_fail(built):
    block = FakeBlock(lock_after=10**6)
    with device_on(block, built) as device:
        device.calibrate()
        before = block.enabled_cycles
        assert device.wait_lock(200) == Error.TIMEOUT
        assert block.enabled_cycles - before == 200, "the bound holds the reads and the waits"

    block = FakeBlock(lock_after=10**6, access=3)
    with device_on(block, built) as device:
        device.calibrate()
        before = block.enabled_cycles
        assert device.wait_lock(200) == Error.TIMEOUT
        assert 197 < block.enabled_cycles - before <= 200

    block = FakeBlock(lock_after=10**6, fail_after=30)
    with device_on(block, built) as device:
        device.calibrate()
        assert device.wait_lock(1000) == Error.CAL_FAIL
        assert 30 <= block.enabled_cycles <= 35


def test_lost(built):
    block = FakeBlock(lock_after=10**6)
    with device_on(block, built) as device:
        device.calibrate()
        block.lol = 1
        before = block.enabled_cycles
        assert device.wait_lock(100) == Error.LOST
        assert block.enabled_cycles - before == 100
        block.lock_after = block.enabled_cycles + 30
        assert device.wait_lock(100) == Error.OK


@pytest.mark.parametrize("access", [0, -1, 2**32])
def test_bad_access_cycles(built, access):
    block = FakeBlock()
    with pytest.raises(ValueError, match="access_cycles"):
        bringup.Device(block.read, block.write, block.wait, built / "libpavett.so", access_cycles=access)


def test_calls_from_another_thread(built):
    block = FakeBlock(lock_after=50)
    results = []
    with device_on(block, built) as device:
        worker = threading.Thread(target=lambda: results.extend(
            [device.set_ratio(6), device.calibrate(), device.wait_lock(500)]))
        worker.start()
        worker.join(timeout=60)
    assert results == [Error.OK, Error.OK, Error.OK]


def test_callbacks_outlive_their_names(built):
    block = FakeBlock(lock_after=20)
    device = bringup.Device(lambda a: block.read(a), lambda a, d: block.write(a, d),
                            lambda c: block.wait(c), str(built / "libpavett.so")).open()
    gc.collect()
    assert device.calibrate() == Error.OK
    assert device.wait_lock(100) == Error.OK
    device.close()


# CALLBACK FAILURES
def test_read_exception_is_raised(built):
    block = FakeBlock(lock_after=10**6)

    def broken_read(address):
        if address == 5:
            raise ValueError("bus stuck")
        return block.read(address)

    with bringup.Device(broken_read, block.write, block.wait, built / "libpavett.so") as device:
        device.calibrate()
        waited = block.enabled_cycles
        with pytest.raises(bringup.BusError) as raised:
            device.wait_lock(10**6)
        assert isinstance(raised.value.__cause__, ValueError)
        assert block.enabled_cycles == waited
        assert device.calibrate() == Error.OK


def test_write_and_wait_exceptions_are_raised(built):
    block = FakeBlock()

    def broken(*arguments):
        raise KeyError("no bus")

    with bringup.Device(block.read, broken, block.wait, built / "libpavett.so") as device:
        with pytest.raises(bringup.BusError, match="pavett_set_ratio"):
            device.set_ratio(8)
    with bringup.Device(block.read, block.write, broken, built / "libpavett.so") as device:
        with pytest.raises(bringup.BusError, match="pavett_calibrate"):
            device.calibrate()


def test_read_outside_16_bits(built):
    block = FakeBlock()
    with bringup.Device(lambda a: 0x10000, block.write, block.wait,
                        built / "libpavett.so") as device:
        with pytest.raises(bringup.BusError, match="not 16 bits"):
            device.set_ratio(8)


# LIBRARY AND DEVICE MISUSE
def test_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        bringup.load(tmp_path / "libpavett.so")


def test_garbled_library(tmp_path):
    garbled = tmp_path / "libpavett.so"
    garbled.write_text("not a shared object\n")
    with pytest.raises(OSError):
        bringup.load(garbled)


def test_default_library_path():
    assert bringup.ROOT / bringup.LIBRARY == ROOT / "build/sw/libpavett.so"


def test_closed_device(built):
    block = FakeBlock()
    device = device_on(block, built)
    with pytest.raises(RuntimeError, match="not open"):
        device.calibrate()


def test_error_texts(built):
    library = bringup.load(built / "libpavett.so")
    texts = [bringup.error_text(code, library) for code in Error]
    assert len(set(texts)) == len(Error) and all(texts)
    assert "6 to 9" in bringup.error_text(Error.BAD_RATIO, library)
    assert bringup.error_text(42, library) == "unknown error code"
