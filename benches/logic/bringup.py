# The C bring-up code on the logic: its shim's three calls as cocotb coroutines, run from a bridge thread
import ctypes
import re
from pathlib import Path

from cocotb.task import bridge, resume
from cocotb.triggers import Timer

WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)
STATUS = ctypes.CFUNCTYPE(ctypes.c_uint, ctypes.c_void_p)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)

STATUS_BITS = {"lock": 0x1, "cal_fail": 0x2, "word_err": 0x4, "vc_edge": 0x8}
WORD_BITS = 23


class Shim(ctypes.Structure):
    _fields_ = [("write", WRITE), ("status", STATUS), ("wait_us", WAIT), ("ctx", ctypes.c_void_p)]


class Word(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint) for name in ("n", "f", "m", "cp", "del_")]

    def fields(self):
        return (self.n, self.f, self.m, self.cp, self.del_)


class Options(ctypes.Structure):
    _fields_ = [("del_", ctypes.c_uint), ("max_polls", ctypes.c_uint), ("poll_us", ctypes.c_uint32)]


def status_enum(header):
    """enum qf_status of the header, as name to value."""
    body = re.search(r"enum qf_status \{(.*?)\};", Path(header).read_text(), re.S)
    if body is None:
        raise RuntimeError(f"no enum qf_status in {header}")
    values = {}
    value = -1
    for item in re.sub(r"/\*.*?\*/", "", body.group(1)).split(","):
        item = item.strip()
        if not item:
            continue
        name, _, given = item.partition("=")
        value = int(given) if given.strip() else value + 1
        values[name.strip()] = value
    return values


def load(library, header):
    lib = ctypes.CDLL(str(library))
    lib.qf_bringup.argtypes = [ctypes.POINTER(Shim), ctypes.c_uint64, ctypes.c_uint64, ctypes.POINTER(Options),
                               ctypes.POINTER(Word)]
    lib.qf_bringup.restype = ctypes.c_int
    lib.qf_start.argtypes = [ctypes.POINTER(Shim), ctypes.POINTER(Word), ctypes.c_uint, ctypes.c_uint32]
    lib.qf_start.restype = ctypes.c_int
    lib.qf_check.argtypes = [ctypes.POINTER(Shim)]
    lib.qf_check.restype = ctypes.c_int
    lib.qf_recalibrate.argtypes = [ctypes.POINTER(Shim), ctypes.POINTER(Word), ctypes.c_uint, ctypes.c_uint32]
    lib.qf_recalibrate.restype = ctypes.c_int
    lib.qf_status_name.argtypes = [ctypes.c_int]
    lib.qf_status_name.restype = ctypes.c_char_p
    return lib, status_enum(header)


class Board:
    """The platform under the C code: serial pins, status pins and time, on the simulated logic."""

    def __init__(self, lib, codes, dut, plant, second_le_ns=None):
        self.lib = lib
        # a board whose le pulses twice, the second this long after the first
        self.second_le_ns = second_le_ns
        self.codes = codes
        self.names = {value: name for name, value in codes.items()}
        self.dut = dut
        self.plant = plant
        self.writes = []
        self.reads = []
        self.errors = []
        self._write = resume(self._write_word)
        self._status = resume(self._read_status)
        self._wait = resume(self._wait_us)
        # the callbacks must outlive every call into the C
        self.shim = Shim(WRITE(self._write_cb), STATUS(self._status_cb), WAIT(self._wait_cb), None)

    async def _write_word(self, word):
        # sclk at 20 MHz as the bench's own writes; returns as le falls, as soon as a platform could
        dut = self.dut
        for k in reversed(range(WORD_BITS)):
            dut.sdata.value = (word >> k) & 1
            await Timer(25, "ns")
            dut.sclk.value = 1
            await Timer(25, "ns")
            dut.sclk.value = 0
        await Timer(25, "ns")
        dut.le.value = 1
        self.writes.append((self.plant.now_us(), word))
        await Timer(25, "ns")
        dut.le.value = 0
        if self.second_le_ns is not None:
            await Timer(self.second_le_ns - 25, "ns")
            dut.le.value = 1
            await Timer(25, "ns")
            dut.le.value = 0

    async def _read_status(self):
        bits = 0
        for name, bit in STATUS_BITS.items():
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise RuntimeError(f"{name} unknown at {self.plant.now_us():.3f} us")
            if int(value):
                bits |= bit
        self.reads.append((self.plant.now_us(), bits))
        return bits

    async def _wait_us(self, us):
        if us:
            await Timer(us, "us")

    # A Python error inside a ctypes callback is printed and dropped, so each is kept for the case.
    def _write_cb(self, _ctx, word):
        try:
            self._write(word)
        except Exception as error:
            self.errors.append(f"shim write: {error!r}")

    def _status_cb(self, _ctx):
        try:
            return self._status()
        except Exception as error:
            self.errors.append(f"shim status: {error!r}")
            return 0

    def _wait_cb(self, _ctx, us):
        try:
            self._wait(us)
        except Exception as error:
            self.errors.append(f"shim wait: {error!r}")

    def name(self, code):
        return self.names.get(code, f"unknown status {code}")

    async def bringup(self, rate_num, rate_den, options=None):
        """qf_bringup in a bridge thread; returns the status name and the word it computed."""
        word = Word()
        opts = ctypes.byref(options) if options is not None else None

        # bridge needs a Python function, not a ctypes one
        def call():
            return self.lib.qf_bringup(ctypes.byref(self.shim), rate_num, rate_den, opts, ctypes.byref(word))

        code = await bridge(call)()
        return self.name(code), word

    async def start(self, word, max_polls, poll_us):
        def call():
            return self.lib.qf_start(ctypes.byref(self.shim), ctypes.byref(word), max_polls, poll_us)

        return self.name(await bridge(call)())

    async def check(self):
        def call():
            return self.lib.qf_check(ctypes.byref(self.shim))

        return self.name(await bridge(call)())

    async def recalibrate(self, word, max_polls, poll_us):
        def call():
            return self.lib.qf_recalibrate(ctypes.byref(self.shim), ctypes.byref(word), max_polls, poll_us)

        return self.name(await bridge(call)())
