# Logic bench: quefrac_logic on Icarus with the loop model as its plant
import json
import os
from fractions import Fraction

import cocotb
from cocotb.triggers import Event, Timer
from cocotb.utils import get_sim_time

import bringup
from model import Controls, Loop, Params

REF_PS = 10_000
BAND_BITS = 6
WIDE_S = 3e-9
COLD_START_LIMIT_US = 20.0
VCTRL_SPARE_V = 0.1
RING_RATE_TOLERANCE = 5e-4

# bins whose word differs from the nearest fraction of the rate in MHz
BINS = {
    533: (5, 1, 3),
    598: (5, 62, 63),
    667: (6, 2, 3),
}


def divide_word(target_mhz):
    if target_mhz in BINS:
        return BINS[target_mhz]
    ratio = Fraction(target_mhz, 100).limit_denominator(63)
    n = ratio.numerator // ratio.denominator
    f = ratio.numerator - n * ratio.denominator
    return n, f, ratio.denominator if f else 1


def serial_bits(n, f, m, delay=1, code=None, width=23):
    if code is None:
        code = max(0, min(7, round(n + f / max(m, 1)) - 3))
    word = (delay << 21) | (code << 18) | (m << 12) | (f << 6) | n
    return [(word >> k) & 1 for k in reversed(range(width))]


class Plant:
    """Drives ref_clk, div and wide from the model, and keeps a trace of one value a reference cycle."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        # from power-up: the ring's fixed-current line starts discharged
        self.loop = Loop(params, line=0.0)
        self.running = False
        self.last_div = None
        self.unknown = 0
        self.trace = []
        self.div_edges = []
        self.ring_counts = []
        self.error = None
        # bench overrides: wide as a function of the cycle number in place of the phase error, and the pump
        self.wide_force = None
        self.pump = True

    def read(self):
        values = {}
        for name in ("preset", "fast", "psel", "band", "n", "ovf", "cp", "del", "lock", "cal_fail", "word_err",
                     "vc_edge"):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown += 1
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    async def run(self):
        try:
            await self.drive()
        except Exception as error:
            self.error = f"plant stopped: {error!r}"
            self.running = False

    async def drive(self):
        dut = self.dut
        self.running = True
        t_ps = int(get_sim_time("ps"))
        t_ps += REF_PS - t_ps % REF_PS
        await Timer(t_ps - int(get_sim_time("ps")), "ps")
        pending = []
        # The model's period closes at t_ref + 1 / fref in floating point, and a later edge time that differs
        # from it by rounding makes the model advance a sliver whose div edge it never returns, so the bench
        # steps its own float time the same way.
        t_s = t_ps * 1e-12
        while self.running:
            out = self.read()
            controls = Controls(band=out["band"], code=out["cp"], delay=out["del"], preset=bool(out["preset"]),
                                psel=out["psel"], n=out["n"], ovf=out["ovf"], pump=self.pump,
                                fast=bool(out["fast"]))
            edges = self.loop.step(t_s, controls)

            # phase error as the PFD sees it, from the div edge nearest the reference edge
            candidates = ([self.last_div] if self.last_div is not None else []) + edges[:1]
            error = min((e - t_s for e in candidates), key=abs) if candidates else None
            wide = error is None or abs(error) > WIDE_S
            if self.wide_force is not None:
                wide = bool(self.wide_force(len(self.trace)))
            vc_low, vc_high = self.loop.monitor()
            if edges:
                self.last_div = edges[-1]
            self.div_edges.extend(edges)
            if len(self.div_edges) > 4096:
                del self.div_edges[:2048]
            self.ring_counts.append((t_s, self.loop.ring_cycles))
            if len(self.ring_counts) > 4096:
                del self.ring_counts[:2048]
            self.trace.append((t_s, out, self.loop.vctrl, self.loop.frequency, error))

            dut.ref_clk.value = 1
            pending.append((t_ps + REF_PS // 2, "ref_clk", 0))
            pending.append((t_ps + 1000, "wide", int(wide)))
            pending.append((t_ps + 1500, "vc_low", int(vc_low)))
            pending.append((t_ps + 1500, "vc_high", int(vc_high)))
            for e in edges:
                e_ps = int(round(e * 1e12))
                pending.append((max(e_ps, t_ps + 1), "div", 1))
                pending.append((max(e_ps, t_ps + 1) + 1000, "div", 0))
            pending.sort()
            now = t_ps
            end = t_ps + REF_PS
            while pending and pending[0][0] < end:
                when, name, value = pending.pop(0)
                if when > now:
                    await Timer(when - now, "ps")
                    now = when
                getattr(dut, name).value = value
            await Timer(end - now, "ps")
            t_ps = end
            t_s += 1.0 / self.params.fref_hz

    def now_us(self):
        return get_sim_time("ps") * 1e-6


class Case:
    def __init__(self, name, dut, params):
        self.name = name
        self.dut = dut
        self.params = params
        self.errors = []
        self.lock_us = None

    def check(self, condition, message):
        if not condition:
            self.errors.append(message)
            self.dut._log.error("%s: %s", self.name, message)
        return condition


async def reset(dut):
    dut.rst_n.value = 0
    dut.sclk.value = 0
    dut.sdata.value = 0
    dut.le.value = 0
    dut.div.value = 0
    dut.wide.value = 0
    dut.vc_low.value = 0
    dut.vc_high.value = 0
    await Timer(50, "ns")
    dut.rst_n.value = 1
    await Timer(20, "ns")


async def write(dut, bits):
    for bit in bits:
        dut.sdata.value = bit
        await Timer(25, "ns")
        dut.sclk.value = 1
        await Timer(25, "ns")
        dut.sclk.value = 0
    await Timer(25, "ns")
    dut.le.value = 1
    await Timer(25, "ns")
    dut.le.value = 0
    await Timer(25, "ns")


async def wait_for(plant, condition, limit_us, step_ns=50):
    end = plant.now_us() + limit_us
    while plant.now_us() < end and plant.error is None:
        if condition():
            return True
        await Timer(step_ns, "ns")
    return condition()


def locked(plant):
    return plant.trace[-1][1]["lock"] == 1 if plant.trace else False


def expected_bands(params, target_hz):
    """Bands whose vmid frequency is within one count of 128 of the best."""
    vmid = params.preset_v["mid"]
    misses = [abs(params.frequency(b, vmid) - target_hz) for b in range(len(params.band_hz))]
    best = min(misses)
    return [b for b, miss in enumerate(misses) if miss <= best + target_hz / 128]


def div_rate_check(case, plant, cycles=200):
    """Average divider rate over the last cycles of reference, against the reference itself."""
    t_end = plant.trace[-1][0]
    t_start = t_end - cycles / case.params.fref_hz
    count = sum(1 for e in plant.div_edges if t_start <= e < t_end)
    case.check(abs(count - cycles) <= 1, f"{count} div edges in {cycles} reference cycles")


def ring_rate_check(case, plant, target_hz, cycles=200):
    """Ring cycles over the last cycles of reference, against (N + F/M) x fref."""
    (t0, n0), (t1, n1) = plant.ring_counts[-1 - cycles], plant.ring_counts[-1]
    rate = (n1 - n0) / (t1 - t0)
    miss = rate / target_hz - 1.0
    case.check(abs(miss) <= RING_RATE_TOLERANCE,
               f"ring at {rate / 1e6:.3f} MHz over {cycles} cycles, {100 * miss:+.3f}% from {target_hz / 1e6:.3f} MHz")


def vctrl_check(case, plant, since_s=None, label="final"):
    low, high = case.params.window_v
    values = [v for t, _, v, _, _ in plant.trace if since_s is None or t >= since_s]
    if since_s is None:
        values = values[-1:]
    worst_low, worst_high = min(values), max(values)
    case.check(worst_low >= low + VCTRL_SPARE_V and worst_high <= high - VCTRL_SPARE_V,
               f"{label} vctrl {worst_low:.3f} to {worst_high:.3f} V, window {low} to {high} V less "
               f"{VCTRL_SPARE_V} V")


async def lock_on(case, plant, n, f, m, limit_us=40.0):
    """Writes a word and waits for lock; returns the lock time from le in us, or None."""
    dut = case.dut
    await write(dut, serial_bits(n, f, m))
    start = plant.now_us()
    if not await wait_for(plant, lambda: locked(plant), limit_us):
        case.check(False, f"no lock within {limit_us} us of the word {n} + {f}/{m}")
        return None
    return plant.now_us() - start


async def cold_start(case, plant, target_mhz, hold_us=4.0):
    n, f, m = divide_word(target_mhz)
    target_hz = (n + f / m) * case.params.fref_hz
    start_trace = len(plant.trace)
    case.lock_us = await lock_on(case, plant, n, f, m)
    if case.lock_us is None:
        return
    return await held_lock(case, plant, target_hz, start_trace, hold_us)


async def held_lock(case, plant, target_hz, start_trace, hold_us=4.0):
    """Checks of a cold start from its lock on: band, lock held, rate, vctrl, reach and flags."""
    case.check(case.lock_us <= COLD_START_LIMIT_US, f"lock after {case.lock_us:.2f} us")
    band = plant.trace[-1][1]["band"]
    allowed = expected_bands(case.params, target_hz)
    case.check(band in allowed, f"band {band}, nearest bands {allowed}")

    lock_index = len(plant.trace)
    await Timer(int(hold_us * 1000), "ns")
    held = all(out["lock"] for _, out, _, _, _ in plant.trace[lock_index:])
    case.check(held, f"lock dropped within {hold_us} us of lock")
    div_rate_check(case, plant)
    ring_rate_check(case, plant, target_hz)
    vctrl_check(case, plant)
    fmax = case.params.divider_fmax_hz
    case.check(plant.loop.max_ring_hz < fmax,
               f"ring reached {plant.loop.max_ring_hz / 1e6:.0f} MHz, divider counts to {fmax / 1e6:.0f} MHz")
    flags = [(out["cal_fail"], out["word_err"]) for _, out, _, _, _ in plant.trace[start_trace:]]
    case.check(not any(c for c, _ in flags), "cal_fail during a cold start")
    case.check(not any(w for _, w in flags), "word_err on a valid word")
    return lock_index


def end_check_seen(plant, start, level):
    """Longest run of reference cycles with preset high and psel at level, from trace index start."""
    longest = run = 0
    for _, out, _, _, _ in plant.trace[start:]:
        run = run + 1 if (out["preset"] and out["psel"] == level) else 0
        longest = max(longest, run)
    return longest


def preset_wait(case, plant, start, label):
    """The preset wait after a restart: vmid held 1.5 us before the first trial band."""
    trace = plant.trace[start:]
    first = next((k for k, (_, out, _, _, _) in enumerate(trace) if out["preset"]), None)
    if not case.check(first is not None, f"{label}: preset never rose"):
        return
    band = trace[first][1]["band"]
    moved = next((k for k in range(first, len(trace)) if trace[k][1]["band"] != band), len(trace))
    held = all(out["preset"] and out["psel"] == 0 for _, out, _, _, _ in trace[first:moved])
    case.check(held and moved - first >= 150, f"{label}: vmid held {moved - first} cycles before the search")


def bypass_check(case, plant):
    """The ring filter's bypass is closed from reset through every search and end check, and open from acquisition:
    `fast` follows `preset` in every cycle, so no band changes while the bypass is open."""
    trace = plant.trace
    if not case.check(trace, "no cycles traced"):
        return
    case.check(trace[0][1]["fast"] == 1, "fast low after reset")
    wrong = next(((t, out) for t, out, _, _, _ in trace if out["fast"] != out["preset"]), None)
    if wrong is not None:
        t, out = wrong
        case.check(False, f"fast {out['fast']} with preset {out['preset']} at {t * 1e6:.3f} us")
    moved = next((t for (t, a, _, _, _), (_, b, _, _, _) in zip(trace, trace[1:])
                  if b["band"] != a["band"] and not (a["fast"] and b["fast"])), None)
    if moved is not None:
        case.check(False, f"band changed with the bypass open at {moved * 1e6:.3f} us")


# cases

async def case_cold_start(case, plant, target_mhz):
    await cold_start(case, plant, target_mhz)


async def case_fast_corner_500(case, plant):
    start = len(plant.trace)
    await cold_start(case, plant, 500)
    # the end check holds vlo 1 us for the driver, then settles 8 cycles and counts 64
    cycles = end_check_seen(plant, start, 1)
    if case.params.frequency(0, case.params.preset_v["mid"]) > 500e6:
        case.check(cycles >= 100 + 8 + 64, f"vlo held {cycles} cycles before the end count closed")
    else:
        case.check(cycles == 0, f"vlo held {cycles} cycles, with band 0 below 500 MHz at vmid")


async def case_cal_fail(case, plant):
    n, f, m = divide_word(500)
    start = len(plant.trace)
    await write(case.dut, serial_bits(n, f, m))
    failed = await wait_for(plant, lambda: plant.trace[-1][1]["cal_fail"] == 1, 40.0)
    case.check(failed, "no cal_fail within 40 us")
    if not failed:
        return
    fail_index = len(plant.trace) - 1
    await Timer(30, "us")
    after = plant.trace[fail_index:]
    rises = sum(1 for a, b in zip(plant.trace[start:], plant.trace[start + 1:])
                if b[1]["cal_fail"] and not a[1]["cal_fail"])
    case.check(rises == 1, f"cal_fail rose {rises} times")
    case.check(all(out["cal_fail"] for _, out, _, _, _ in after), "cal_fail cleared without a new word")
    case.check(all(out["preset"] and out["psel"] == 0 for _, out, _, _, _ in after[2:]),
               "preset or psel moved after cal_fail")
    case.check(len({out["band"] for _, out, _, _, _ in after}) == 1, "band search ran again after cal_fail")
    case.check(not any(out["lock"] for _, out, _, _, _ in plant.trace[start:]), "lock with cal_fail")
    case.check(plant.trace[fail_index][1]["band"] == 0, "cal_fail on a band other than 0")
    cycles = end_check_seen(plant, start, 1)
    case.check(cycles >= 100 + 8 + 64, f"vlo held {cycles} cycles before the end count closed")


INVALID_WORDS = {
    "M of 0": dict(n=7, f=0, m=0),
    "F equal to M": dict(n=7, f=5, m=5),
    "F above M": dict(n=7, f=9, m=5),
    "N of 4": dict(n=4, f=0, m=1),
    "N of 11": dict(n=11, f=0, m=1),
    "N of 63": dict(n=63, f=0, m=1),
    "N of 10 with F": dict(n=10, f=1, m=3),
}


async def case_invalid_words(case, plant):
    lock_index = await cold_start(case, plant, 1000)
    if lock_index is None:
        return
    held_word = {k: plant.trace[-1][1][k] for k in ("n", "cp", "del", "band")}
    words = [(label, serial_bits(**fields)) for label, fields in INVALID_WORDS.items()]
    good = serial_bits(7, 1, 3)
    words += [("22 bits", good[1:]), ("24 bits", [0] + good), ("no bits", [])]
    for label, bits in words:
        mark = len(plant.trace)
        await write(case.dut, bits)
        await Timer(1, "us")
        window = plant.trace[mark:]
        case.check(window[-1][1]["word_err"] == 1, f"{label}: no word_err")
        case.check(all(out["lock"] for _, out, _, _, _ in window), f"{label}: lock dropped")
        kept = {k: window[-1][1][k] for k in held_word}
        case.check(kept == held_word, f"{label}: setting moved from {held_word} to {kept}")
    div_rate_check(case, plant)
    ring_rate_check(case, plant, 1e9)


async def case_new_word(case, plant):
    lock_index = await cold_start(case, plant, 1000)
    if lock_index is None:
        return
    await write(case.dut, serial_bits(7, 0, 0))
    await Timer(1, "us")
    case.check(plant.trace[-1][1]["word_err"] == 1, "no word_err before the new word")
    mark = len(plant.trace)
    await write(case.dut, serial_bits(6, 2, 3))
    applied = plant.now_us()
    restarted = await wait_for(plant, lambda: plant.trace[-1][1]["preset"] == 1, 0.2, step_ns=10)
    case.check(restarted, "sequencer did not restart within 0.2 us of le")
    case.check(plant.trace[-1][1]["word_err"] == 0, "word_err still set after a valid word")
    case.check(plant.trace[-1][1]["lock"] == 0, "lock held through a restart")
    relocked = await wait_for(plant, lambda: locked(plant), 40.0)
    case.check(relocked, "no lock on the new word")
    if not relocked:
        return
    relock_us = plant.now_us() - applied
    case.check(relock_us <= COLD_START_LIMIT_US, f"relock after {relock_us:.2f} us")
    preset_wait(case, plant, mark, "new word")
    await Timer(3, "us")
    case.check(plant.trace[-1][1]["n"] == 6, "n not 6 after the new word")
    div_rate_check(case, plant)
    ring_rate_check(case, plant, (6 + 2 / 3) * case.params.fref_hz)
    vctrl_check(case, plant)


async def case_frequency_jump(case, plant):
    lock_index = await cold_start(case, plant, 1000)
    if lock_index is None:
        return
    old_band = plant.trace[-1][1]["band"]
    mark = len(plant.trace)
    plant.loop.ring_scale = 1.15
    jump = plant.now_us()
    lost = await wait_for(plant, lambda: not locked(plant), 3.0, step_ns=10)
    case.check(lost, "lock held through a 15% frequency jump")
    if not lost:
        return
    case.check(plant.now_us() - jump <= 3.0, "lock cleared late")
    relocked = await wait_for(plant, lambda: locked(plant), 40.0)
    case.check(relocked, "no lock after the jump")
    if not relocked:
        return
    relock_us = plant.now_us() - jump
    case.check(relock_us <= COLD_START_LIMIT_US + 3.0, f"relock after {relock_us:.2f} us")
    preset_wait(case, plant, mark, "loss of lock")
    await Timer(3, "us")
    case.check(plant.trace[-1][1]["band"] < old_band, "band did not move down after the ring sped up")
    div_rate_check(case, plant)
    ring_rate_check(case, plant, 1e9)
    vctrl_check(case, plant)


async def case_temperature_ramp(case, plant, ramp_us=20.0):
    lock_index = await cold_start(case, plant, 1000)
    if lock_index is None:
        return
    mark = len(plant.trace)
    t0 = plant.trace[-1][0]
    # 27 C to 125 C, down to -40 C and back
    for start_k, end_k in ((0.0, 98.0), (98.0, -67.0), (-67.0, 0.0)):
        steps = int(ramp_us * 10)
        for k in range(steps):
            plant.loop.temperature_k = start_k + (end_k - start_k) * (k + 1) / steps
            await Timer(100, "ns")
    held = all(out["lock"] for _, out, _, _, _ in plant.trace[mark:])
    case.check(held, "lock dropped during the temperature ramp")
    vctrl_check(case, plant, since_s=t0, label="ramp")
    div_rate_check(case, plant)
    ring_rate_check(case, plant, 1e9)


# the C bring-up code through its shim

def board_for(case, plant, second_le_ns=None):
    library = os.environ.get("LOGIC_BRINGUP_LIB", "")
    header = os.environ.get("LOGIC_BRINGUP_HEADER", "")
    if not case.check(library and os.path.exists(library) and os.path.exists(header),
                      f"no bring-up library '{library}' or header '{header}'"):
        return None
    lib, codes = bringup.load(library, header)
    return bringup.Board(lib, codes, case.dut, plant, second_le_ns=second_le_ns)


def packed(n, f, m, cp, delay):
    """The bench's own packing of a word, as the other cases shift it."""
    return int("".join(str(bit) for bit in serial_bits(n, f, m, delay=delay, code=cp)), 2)


def shim_checks(case, board, words):
    for error in board.errors:
        case.check(False, error)
    return case.check(len(board.writes) == words, f"{len(board.writes)} words written, expected {words}")


async def bringup_word(case, plant, board, rate_num, rate_den, expected, status_expected):
    """qf_bringup with the defaults; checks its status, word and the one write. Returns le time or None."""
    status, word = await board.bringup(rate_num, rate_den)
    case.check(status == status_expected, f"{rate_num}/{rate_den} Hz: bring-up returned {status}")
    case.check(word.fields() == expected, f"word N F M CP DEL {word.fields()}, expected {expected}")
    if not shim_checks(case, board, 1):
        return None
    le_us, value = board.writes[0]
    case.check(value == packed(*expected), f"word written {value:#08x}, expected {packed(*expected):#08x}")
    return le_us if status == status_expected else None


async def case_bringup_lock(case, plant, rate_num, rate_den, expected):
    board = board_for(case, plant)
    if board is None:
        return
    start_trace = len(plant.trace)
    le_us = await bringup_word(case, plant, board, rate_num, rate_den, expected, "QF_LOCKED")
    if le_us is None:
        return
    case.lock_us = board.reads[-1][0] - le_us
    lock_seen(case, plant, board, start_trace, "cold start")
    n, _, _, cp, delay = expected
    applied = {k: plant.trace[-1][1][k] for k in ("n", "cp", "del")}
    case.check(applied == {"n": n, "cp": cp, "del": delay}, f"applied {applied}")
    await held_lock(case, plant, rate_num / rate_den, start_trace)


def lock_seen(case, plant, board, start, label, poll_us=1.0):
    """The C saw lock within one poll of its first rise after a low cycle from trace index start."""
    trace = plant.trace[start:]
    low = next((k for k, (_, out, _, _, _) in enumerate(trace) if not out["lock"]), None)
    rise = None
    if low is not None:
        rise = next((k for k in range(low, len(trace)) if trace[k][1]["lock"]), None)
    if not case.check(rise is not None, f"{label}: no lock rise after the word"):
        return
    late = board.reads[-1][0] - trace[rise][0] * 1e6
    case.check(-0.01 <= late <= poll_us + 0.1, f"{label}: lock seen {late:.2f} us after it rose")


async def case_bringup_relock(case, plant):
    """1 GHz, then 533.33 MHz while locked: the old lock must not end the second poll."""
    board = board_for(case, plant)
    if board is None:
        return
    if await bringup_word(case, plant, board, 1_000_000_000, 1, (10, 0, 1, 7, 1), "QF_LOCKED") is None:
        return
    mark = len(plant.trace)
    status, word = await board.bringup(1_600_000_000, 3)
    case.check(status == "QF_LOCKED", f"1600/3 MHz while locked: bring-up returned {status}")
    if not shim_checks(case, board, 2) or status != "QF_LOCKED":
        return
    le_us = board.writes[1][0]
    case.lock_us = board.reads[-1][0] - le_us
    lock_seen(case, plant, board, mark, "relock")
    case.check(plant.trace[-1][1]["n"] == 5, "n not 5 after the new word")
    await held_lock(case, plant, 1_600_000_000 / 3, mark)


async def case_bringup_cal_fail(case, plant):
    board = board_for(case, plant)
    if board is None:
        return
    start = len(plant.trace)
    le_us = await bringup_word(case, plant, board, 500_000_000, 1, (5, 0, 1, 2, 1), "QF_CAL_FAIL")
    if le_us is None:
        return
    seen_us = board.reads[-1][0] - le_us
    case.check(seen_us <= 40.0, f"cal_fail seen {seen_us:.2f} us after le")
    case.check(not any(out["lock"] for _, out, _, _, _ in plant.trace[start:]), "lock with cal_fail")
    case.check(plant.trace[-1][1]["band"] == 0, "cal_fail on a band other than 0")
    cycles = end_check_seen(plant, start, 1)
    case.check(cycles >= 100 + 8 + 64, f"vlo held {cycles} cycles before the end count closed")


async def case_bringup_word_err(case, plant):
    board = board_for(case, plant)
    if board is None:
        return
    le_us = await bringup_word(case, plant, board, 1_000_000_000, 1, (10, 0, 1, 7, 1), "QF_LOCKED")
    if le_us is None:
        return
    case.lock_us = board.reads[-1][0] - le_us
    held_word = {k: plant.trace[-1][1][k] for k in ("n", "cp", "del", "band")}
    mark = len(plant.trace)
    # N of 4, written through qf_start, which sends a word as given
    bad = bringup.Word(4, 0, 1, 1, 1)
    status = await board.start(bad, 10, 1)
    case.check(status == "QF_WORD_ERR", f"N of 4: start returned {status}")
    if shim_checks(case, board, 2):
        value = board.writes[1][1]
        case.check(value == packed(4, 0, 1, 1, 1), f"word written {value:#08x}")
    case.check(all(out["lock"] for _, out, _, _, _ in plant.trace[mark:]), "lock dropped on a refused word")
    kept = {k: plant.trace[-1][1][k] for k in held_word}
    case.check(kept == held_word, f"setting moved from {held_word} to {kept}")
    ring_rate_check(case, plant, 1e9)


async def case_bringup_timeout(case, plant):
    board = board_for(case, plant)
    if board is None:
        return
    start = len(plant.trace)
    status, word = await board.bringup(1_000_000_000, 1, bringup.Options(1, 5, 1))
    case.check(status == "QF_TIMEOUT", f"five polls: bring-up returned {status}")
    case.check(len(board.reads) == 5, f"{len(board.reads)} status reads, five allowed")
    if not shim_checks(case, board, 1):
        return
    case.check(not any(out["lock"] for _, out, _, _, _ in plant.trace[start:]), "lock before the time-out")
    # the loop goes on to lock: the time-out was the count's
    le_us = board.writes[0][0]
    locked_later = await wait_for(plant, lambda: locked(plant), 40.0)
    case.check(locked_later, "no lock after the time-out")
    if locked_later:
        case.lock_us = plant.now_us() - le_us
        case.check(case.lock_us <= COLD_START_LIMIT_US, f"lock after {case.lock_us:.2f} us")
        await Timer(3, "us")
        ring_rate_check(case, plant, 1e9)


# slips of the lock detector, the vctrl monitor and the serial port

async def drift(plant, per_us, stop):
    """The ring's frequency falls by per_us of its start each microsecond, in 100 ns steps, until stop is set."""
    start = plant.loop.ring_scale
    t0 = plant.now_us()
    while not stop.is_set():
        plant.loop.ring_scale = start * (1.0 - per_us * (plant.now_us() - t0))
        await Timer(100, "ns")


async def case_drift_vc_edge(case, plant):
    """Locked at 1 GHz, the ring slows 30% over 120 us: vc_edge rises before the phase error reaches 1 ns, and
    nothing else moves until the bring-up code asks for a new search, which locks."""
    board = board_for(case, plant)
    if board is None:
        return
    expected = (10, 0, 1, 7, 1)
    le_us = await bringup_word(case, plant, board, 1_000_000_000, 1, expected, "QF_LOCKED")
    if le_us is None:
        return
    case.lock_us = board.reads[-1][0] - le_us
    old_band = plant.trace[-1][1]["band"]
    mark = len(plant.trace)
    stop = Event()
    task = cocotb.start_soon(drift(plant, 0.30 / 120.0, stop))
    raised = await wait_for(plant, lambda: plant.trace[-1][1]["vc_edge"] == 1, 120.0)
    if not case.check(raised, "no vc_edge within 120 us of drift"):
        stop.set()
        return
    before = plant.trace[mark:]
    worst = max((abs(e) if e is not None else float("inf")) for _, _, _, _, e in before)
    case.check(worst < 1e-9, f"phase error reached {worst * 1e9:.3f} ns before vc_edge")
    case.check(all(out["lock"] and not out["preset"] and out["band"] == old_band for _, out, _, _, _ in before),
               "lock, preset or band moved before vc_edge")
    # vc_edge is status only: 2 us later the loop still runs on its band
    await Timer(2, "us")
    case.check(all(out["lock"] and out["vc_edge"] and not out["preset"] and out["band"] == old_band
                   for _, out, _, _, _ in plant.trace[-200:]), "vc_edge did more than report")
    status = await board.check()
    case.check(status == "QF_VC_EDGE", f"status call returned {status}")
    mark = len(plant.trace)
    status = await board.recalibrate(bringup.Word(*expected), 100, 1)
    case.check(status == "QF_LOCKED", f"new search returned {status}")
    if status != "QF_LOCKED":
        stop.set()
        return
    relock_us = board.reads[-1][0] - board.writes[-1][0]
    case.check(relock_us <= COLD_START_LIMIT_US, f"new search locked after {relock_us:.2f} us")
    await Timer(3, "us")
    stop.set()
    await task
    after = plant.trace[mark:]
    case.check(not after[-1][1]["vc_edge"], "vc_edge still set after the new search")
    case.check(after[-1][1]["band"] > old_band, "band did not move up after the ring slowed")
    case.check(all(out["lock"] for _, out, _, _, _ in plant.trace[-250:]), "lock dropped after the new search")
    ring_rate_check(case, plant, 1e9)
    vctrl_check(case, plant)


async def case_ring_step_wide_low(case, plant, step=1.04):
    """In lock, the ring steps 4% with the pump held and `wide` held low: the count alone must clear lock."""
    if await cold_start(case, plant, 1000) is None:
        return
    plant.wide_force = lambda cycle: 0
    plant.pump = False
    plant.loop.ring_scale *= step
    lost = await wait_for(plant, lambda: not locked(plant), 3.0, step_ns=10)
    case.check(lost, f"lock held through a {100 * (step - 1):.0f}% ring step with wide low")
    await release(case, plant, "after the step")


async def release(case, plant, label, target_hz=1e9):
    """Gives `wide` and the pump back to the model; the loop must lock again and run at the rate."""
    plant.wide_force = None
    plant.pump = True
    relocked = await wait_for(plant, lambda: locked(plant), 40.0)
    case.check(relocked, f"no lock {label}")
    if relocked:
        await Timer(3, "us")
        ring_rate_check(case, plant, target_hz)


async def acquisition(plant, limit_us=40.0):
    """Waits for the sequencer to release preset after a word."""
    return await wait_for(plant, lambda: not plant.trace[-1][1]["preset"], limit_us, step_ns=10)


async def case_wide_toggle_detect(case, plant, period=20, hold_us=25.0):
    """`wide` one cycle in every 20 from acquisition on: never 64 quiet cycles, so lock must not rise."""
    await write(case.dut, serial_bits(10, 0, 1))
    if not case.check(await acquisition(plant), "no acquisition within 40 us of the word"):
        return
    plant.wide_force = lambda cycle: cycle % period == 0
    mark = len(plant.trace)
    await Timer(int(hold_us * 1000), "ns")
    case.check(not any(out["lock"] for _, out, _, _, _ in plant.trace[mark:]),
               f"lock rose with wide one cycle in {period}")
    await release(case, plant, "once wide stopped")


async def case_ring_counts_off(case, plant, offsets=(2.0, 3.0, -2.0, -3.0)):
    """With the pump held and `wide` low, the ring is set 2 or 3 counts of 64 off at each acquisition: every window
    reads two or more off, so detect must time out and search again, and lock must never rise."""
    target = 1e9
    plant.pump = False
    plant.wide_force = lambda cycle: 0
    mark = len(plant.trace)
    await write(case.dut, serial_bits(10, 0, 1))
    for counts in offsets:
        if not case.check(await acquisition(plant), f"{counts:+} counts: no acquisition within 40 us"):
            return
        plant.loop.ring_scale *= target * (1 + counts / 64) / plant.loop.frequency
        ended = await wait_for(plant, lambda: plant.trace[-1][1]["preset"] or locked(plant), 20.0, step_ns=10)
        case.check(ended and not locked(plant), f"{counts:+} counts: detect did not end in a new search")
        # the next search starts from the ring's own curves
        plant.loop.ring_scale = 1.0
    case.check(not any(out["lock"] for _, out, _, _, _ in plant.trace[mark:]),
               "lock rose with the ring 2 to 3 counts off")
    await release(case, plant, "once the ring was released", target)


async def case_double_le(case, plant):
    """A board whose le pulses twice, 50 ns apart: each word is applied once, word_err stays low, and the next word
    after a double le is applied too."""
    board = board_for(case, plant, second_le_ns=50)
    if board is None:
        return
    start = len(plant.trace)
    le_us = await bringup_word(case, plant, board, 1_000_000_000, 1, (10, 0, 1, 7, 1), "QF_LOCKED")
    if le_us is None:
        return
    case.lock_us = board.reads[-1][0] - le_us
    await held_lock(case, plant, 1e9, start)
    mark = len(plant.trace)
    status, word = await board.bringup(1_600_000_000, 3)
    case.check(status == "QF_LOCKED", f"second word after a double le: bring-up returned {status}")
    if status != "QF_LOCKED":
        return
    case.check(not any(out["word_err"] for _, out, _, _, _ in plant.trace[start:]), "word_err after a double le")
    case.check(plant.trace[-1][1]["n"] == 5, "n not 5 after the second word")
    await held_lock(case, plant, 1_600_000_000 / 3, mark)


CASES = {
    "cold_start_1000": ("logic_tt", lambda c, p: case_cold_start(c, p, 1000)),
    "cold_start_533": ("logic_tt", lambda c, p: case_cold_start(c, p, 533)),
    "cold_start_667": ("logic_tt", lambda c, p: case_cold_start(c, p, 667)),
    "cold_start_598": ("logic_tt", lambda c, p: case_cold_start(c, p, 598)),
    "slow_corner_1000": ("logic_slow", lambda c, p: case_cold_start(c, p, 1000)),
    "fast_corner_1000": ("logic_fast", lambda c, p: case_cold_start(c, p, 1000)),
    "fast_corner_500": ("logic_fast", case_fast_corner_500),
    "band0_above_500": ("logic_fast_band0_above", case_fast_corner_500),
    "cal_fail_band0": ("logic_band0_high", case_cal_fail),
    "invalid_words": ("logic_tt", case_invalid_words),
    "new_word": ("logic_tt", case_new_word),
    "frequency_jump": ("logic_tt", case_frequency_jump),
    "temperature_ramp": ("logic_tt", case_temperature_ramp),
    "divider_fmax": ("logic_divider_fmax", lambda c, p: case_cold_start(c, p, 1000)),
    "bringup_533": ("logic_tt", lambda c, p: case_bringup_lock(c, p, 1_600_000_000, 3, (5, 1, 3, 2, 1))),
    "bringup_1000": ("logic_tt", lambda c, p: case_bringup_lock(c, p, 1_000_000_000, 1, (10, 0, 1, 7, 1))),
    "bringup_cal_fail": ("logic_band0_high", case_bringup_cal_fail),
    "bringup_word_err": ("logic_tt", case_bringup_word_err),
    "bringup_timeout": ("logic_tt", case_bringup_timeout),
    "bringup_relock": ("logic_tt", case_bringup_relock),
    "drift_vc_edge": ("logic_tt", case_drift_vc_edge),
    "ring_step_wide_low": ("logic_tt", case_ring_step_wide_low),
    "wide_toggle_detect": ("logic_tt", case_wide_toggle_detect),
    "ring_counts_off": ("logic_tt", case_ring_counts_off),
    "double_le": ("logic_tt", case_double_le),
}


def case_runner(name):
    if name in CASES:
        return CASES[name]
    if name.startswith("cold_start_") and name[len("cold_start_"):].isdigit():
        target = int(name[len("cold_start_"):])
        return "logic_tt", lambda c, p: case_cold_start(c, p, target)
    raise ValueError(f"unknown case {name}")


@cocotb.test()
async def logic_cases(dut):
    names = os.environ["LOGIC_CASES"].split(",")
    params_path = os.environ.get("LOGIC_PARAMS", "")
    cases_dir = os.environ["LOGIC_CASES_DIR"]
    results = {}
    failures = 0
    for name in names:
        params_name, body = case_runner(name)
        path = params_path or os.path.join(cases_dir, params_name + ".json")
        params = Params.from_json(path)
        case = Case(name, dut, params)
        dut.ref_clk.value = 0
        await reset(dut)
        plant = Plant(dut, params)
        task = cocotb.start_soon(plant.run())
        try:
            if case.check(params.bands == 2 ** BAND_BITS,
                          f"{params.bands} bands in the table, the logic searches {BAND_BITS} band bits"):
                await body(case, plant)
        except Exception as error:
            case.check(False, f"bench error: {error!r}")
        plant.running = False
        await Timer(20, "ns")
        task.cancel()
        case.check(plant.error is None, str(plant.error))
        case.check(plant.unknown == 0, f"{plant.unknown} unknown output values")
        bypass_check(case, plant)
        failures += len(case.errors)
        results[name] = {
            "passed": not case.errors,
            "lock_us": case.lock_us,
            "max_ring_hz": plant.loop.max_ring_hz,
            "final_vctrl": plant.loop.vctrl,
            "cal_fail": any(out["cal_fail"] for _, out, _, _, _ in plant.trace),
            "errors": case.errors,
            "params": path,
        }
        if os.environ.get("LOGIC_TRACE"):
            with open(os.path.join(os.environ["LOGIC_TRACE"], name + ".csv"), "w") as out:
                out.write("t_us,lock,preset,fast,psel,band,ovf,cal_fail,word_err,vc_edge,vctrl,ring_mhz,error_ns\n")
                for t, values, vctrl, frequency, error in plant.trace:
                    out.write(f"{t * 1e6:.3f},{values['lock']},{values['preset']},{values['fast']},{values['psel']},"
                              f"{values['band']},{values['ovf']},{values['cal_fail']},{values['word_err']},"
                              f"{values['vc_edge']},{vctrl:.4f},"
                              f"{frequency / 1e6:.2f},{'' if error is None else f'{error * 1e9:.3f}'}\n")
        lock = f"{case.lock_us:.2f} us" if case.lock_us is not None else "none"
        dut._log.info("case %s: %s, lock %s, final vctrl %.3f V, %d errors", name,
                      "pass" if not case.errors else "FAIL", lock, plant.loop.vctrl, len(case.errors))
    with open(os.environ["LOGIC_RESULTS"], "w") as out:
        json.dump({"failures": failures, "cases": results}, out, indent=1)
