import json
import math
import os
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from plant import Codes, Plant, Reference, from_figures, johnson

# STATES AND REGISTERS
RESET, BIAS_WAIT, BAND_SEARCH, GAIN_CAL, ACQUIRE, LOCKED, HOLD, NO_REF, CAL_FAIL = range(9)

CONTROL, STATUS, DIVIDE, PRESET_BAND, PRESET_FINE = 0x00, 0x04, 0x08, 0x0C, 0x10
ALPHA, RHO, GAIN_NOMINAL, LOCK_LIMITS, CODE, GAIN, BAND_RATIO = 0x14, 0x18, 0x1C, 0x20, 0x24, 0x28, 0x2C

PRODUCT_FRACTION_BITS = 16
FACTOR_FRACTION_BITS = 12       # GAIN[31:16], unsigned 4.12

T_REF_PS = 4000
PCLK_NS = 50
POR_FALL_PS = 5_000
RELEASE_PS = 200_000
DCO_START_S = 10e-9
SETTLED_PS = 500_000
START_FINE_TOLERANCE = 2.0      # fine units between the start code and the plant's crossing
KICK_SETTLED_EDGES = 32         # feedback edges read after a band step
LONGEST_SLEEP_PS = 2000         # the driver wakes at least this often to see control changes
KICK_AFTER_EDGE_S = 1e-9        # a phase kick is set this long after a reference edge
RELOCK_PS = 10_000_000
HOLD_ERROR_PCT = 2.0            # output within 2% of its locked frequency while the gate is open
RETURN_EDGES = 64
RETURN_LATENCY = 8              # periods from the 64th returning edge to ACQUIRE, synchroniser included
ACQUIRE_TIMEOUT_CYCLES = 4095
BAND_REACH = 2                  # bands either way of the held band in a re-acquisition
STEP_SPAN_PS = 100_000          # a frequency step in HOLD is a drift over this span
CLK_AFTER_S = 0.1e-9            # an edge this close after clk_dig counts as just after it
SLIP_FINE_MOVE = 4              # fine units a slipped word may move the code; a filter that takes it moves about 18
STAGE3_OFFSET = 19              # turns between the two TDC counters at power-on
SLIP_WINDOW_LSB = 0.02          # a stop this near a counter's edge slips that counter a turn
EDGE_SLIP_WINDOW_LSB = 0.45     # the same in the cases that aim at slips
SLIPPED_ERROR_LIMIT = 8         # LSB; a word read from a slipped counter is about 16 off
JUMPS = 3                       # skipped words made in a jump case
JUMP_SPACING_PS = 40 * T_REF_PS
JUMP_GAP_PERIODS = 8            # periods between jumps through a drift

OUTPUTS = ("band", "fine", "p_sel", "s", "bias_en", "gate_en", "gate_clr", "lock", "lor", "hold",
           "phase_error", "fine_code", "prdata", "pready", "pslverr", "cal_fail", "state")
REFERENCE_NAMES = ("ref", "ref_clk", "ref_in")


def now_ps():
    return get_sim_time(unit="ps")


def known(value):
    return value.is_resolvable


def unsigned(value):
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.checks = []
        self.figures = {}
        options = {key: case[key] for key in ("fine_sign", "starts") if key in case}
        self.parameters = from_figures(case["plant"], **options)
        reference = Reference(self.parameters.t_ref, phase=case.get("ref_phase", 0.0))
        self.plant = Plant(self.parameters, reference, dco_start=DCO_START_S,
                           ring_start=case.get("ring_start", 0.37), n_start=case["n"],
                           stage3_offset=case.get("stage3_offset", STAGE3_OFFSET),
                           slip_window=case.get("slip_window", SLIP_WINDOW_LSB))
        self.log = []              # (time ps, state, lock, gate_en, band, fine, cal_fail, lor, fine_code, f_dco Hz)
        self.gate_rises = []       # (time ps, lock)
        self.gate_falls = []       # time ps
        self.ref_pin = self.find_reference()

    def find_reference(self):
        for name in REFERENCE_NAMES:
            handle = getattr(self.dut, name, None)
            if handle is not None:
                return handle
        raise AttributeError(f"adpll_logic has no reference port ({', '.join(REFERENCE_NAMES)})")

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        if not passed:
            self.dut._log.warning("FAILED %s %s", name, detail)

    # PINS
    def pin(self, name):
        return self.ref_pin if name == "ref" else getattr(self.dut, name)

    def read_int(self, name):
        value = getattr(self.dut, name).value
        return unsigned(value) if known(value) else None

    def fine_count(self):
        value = self.dut.fine.value
        return str(value).count("1") if known(value) else None

    def read_codes(self):
        return Codes(self.read_int("band"), self.fine_count(), self.read_int("p_sel"), self.read_int("s"))

    def record(self, t_ps):
        # band and fine as the plant has just read them
        plant = self.plant
        self.log.append((t_ps, self.read_int("state"), self.read_int("lock"), self.read_int("gate_en"),
                         plant.read_band, plant.read_fine, self.read_int("cal_fail"), self.read_int("lor"),
                         self.read_int("fine_code"), 1.0 / plant.dco_period))

    # PLANT DRIVER
    async def drive(self):
        plant = self.plant
        while True:
            target = round(plant.peek() * 1e12)
            wait = min(target, now_ps() + LONGEST_SLEEP_PS) - now_ps()
            if wait > 0:
                await Timer(wait, unit="ps")
            if round(plant.peek() * 1e12) > now_ps():
                continue
            t, name, payload = plant.pop()
            for pin, value in plant.handle(t, name, payload, self.read_codes).items():
                self.pin(pin).value = value
            if name == "codes":
                self.record(now_ps())

    async def watch_gate(self):
        while True:
            await RisingEdge(self.dut.gate_en)
            self.gate_rises.append((now_ps(), self.read_int("lock")))

    async def watch_gate_fall(self):
        while True:
            await FallingEdge(self.dut.gate_en)
            self.gate_falls.append(now_ps())

    async def watch_stopped_adds(self):
        # An add made on an edge is decided on the edge before it, so the count must have been
        # stopped at both for the add to break the rule.
        self.adds_when_stopped = []
        self.adds = []
        stopped_before = False
        while True:
            await RisingEdge(self.dut.clk_dig)
            stopped_now = self.dut.monitor.stopped.value == 1
            await Timer(1, unit="ps")
            base, setting = self.dut.control.base.value, (self.read_int("p_sel"), self.read_int("s"))
            adding = known(base) and None not in setting and 2 * setting[0] + setting[1] != unsigned(base)
            if adding:
                self.adds.append(now_ps())
            if adding and stopped_before and stopped_now:
                self.adds_when_stopped.append(now_ps())
            stopped_before = stopped_now

    async def start(self, por=True, release=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.por.value = 1 if por else 0
        dut.clk_dig.value = 0
        self.ref_pin.value = 0
        for name, value in (("count", 0), ("stage3_count", 0), ("phase", johnson(0)), ("early", 0), ("valid", 0), ("ready", 0),
                            ("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0), ("pwdata", 0)):
            getattr(dut, name).value = value
        Clock(dut.pclk, PCLK_NS, unit="ns").start()
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.watch_gate())
        cocotb.start_soon(self.watch_gate_fall())
        cocotb.start_soon(self.watch_stopped_adds())
        await Timer(POR_FALL_PS, unit="ps")
        dut.por.value = 0
        await Timer(RELEASE_PS - POR_FALL_PS, unit="ps")
        if release:
            dut.rst_n.value = 1

    # BUS
    async def transfer(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data if data is not None else 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        ready = self.read_int("pready")
        error = self.read_int("pslverr")
        read = self.read_int("prdata")
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return ready, error, read

    async def write(self, address, data):
        ready, error, _ = await self.transfer(address, data)
        return ready == 1, error

    async def read(self, address):
        ready, _, value = await self.transfer(address)
        return value if ready == 1 else None

    # WAITS
    async def wait_until(self, condition, limit_ps, step_ps=T_REF_PS):
        """Wait in steps until condition() holds; False when limit_ps passed first."""
        for _ in range(math.ceil(limit_ps / step_ps)):
            if condition():
                return True
            await Timer(step_ps, unit="ps")
        return condition()

    def last(self, index):
        return self.log[-1][index] if self.log else None

    def state_now(self):
        return self.read_int("state")

    # FIGURES OF THE LOG
    def first_time(self, predicate, after_ps=0):
        for entry in self.log:
            if entry[0] >= after_ps and predicate(entry):
                return entry[0]
        return None

    def entries(self, start_ps, stop_ps=math.inf):
        return [entry for entry in self.log if start_ps <= entry[0] <= stop_ps]

    def phase_errors(self, start_ps, stop_ps):
        # an fb edge is judged only once the reference edge after it has come
        last = self.plant.ref_times[-1] if self.plant.ref_times else -math.inf
        return [self.plant.phase_error_lsb(t) for t in self.plant.fb_times
                if start_ps <= t * 1e12 <= stop_ps and t + self.parameters.t_ref / 2 < last]

    def results(self, completed):
        return {"checks": self.checks, "figures": self.figures, "unknown_codes": self.plant.unknown_codes,
                "completed": completed}


# CASE PARTS

async def cold_lock(bench, name, n, release_ps=RELEASE_PS, restarted_ps=None, parameters=None):
    """Lock from a start at release_ps and check the sequence; the lock time in ps, or None.

    After a restart the log is read from restarted_ps, when the old lock has gone.
    """
    limit = release_ps + 10_200_000
    release_ps, start_ps = restarted_ps or release_ps, release_ps
    await bench.wait_until(lambda: bench.last(2) == 1, limit - now_ps())
    locked_at = bench.first_time(lambda entry: entry[2] == 1, release_ps)

    bench.check(f"{name}.lock_in_10us", locked_at is not None and locked_at - start_ps <= 10_000_000,
                f"lock at {None if locked_at is None else (locked_at - start_ps) / 1e6} us")
    early_gate = [entry[0] for entry in bench.entries(release_ps, locked_at or limit) if entry[3] == 1]
    bench.check(f"{name}.gate_closed_before_lock", not early_gate,
                f"gate_en high at {early_gate[:1]} ps")
    bench.check(f"{name}.no_cal_fail", all(entry[6] != 1 for entry in bench.entries(release_ps)))
    search_checks(bench, name, n, release_ps, parameters or bench.parameters)
    if locked_at is None:
        return None

    # a settled loop holds its phase within the unlock limit with margin
    await Timer(SETTLED_PS, unit="ps")
    worst = worst_phase(bench, locked_at, locked_at + SETTLED_PS)
    bench.check(f"{name}.phase_after_lock", worst <= 4.0, f"largest |phase error| {worst:.2f} LSB")
    dropped = [entry[0] for entry in bench.entries(locked_at) if entry[2] != 1]
    bench.check(f"{name}.lock_held", not dropped, f"lock low at {dropped[:1]} ps")
    check_fine_inside(bench, f"{name}.fine_inside", [entry[5] for entry in bench.entries(locked_at)])
    wrong_gate = [t for t, lock in bench.gate_rises if lock != 1]
    bench.check(f"{name}.gate_with_lock", not wrong_gate, f"gate_en rose with lock low at {wrong_gate[:1]} ps")
    return locked_at


def search_checks(bench, name, n, since_ps, parameters):
    """The band at the end of the search and the code that calibration hands ACQUIRE."""
    expected = parameters.target_band(n)
    calibrating = bench.first_time(lambda entry: entry[1] == GAIN_CAL, since_ps)
    band = next((entry[4] for entry in bench.log if entry[0] == calibrating), None)
    bench.check(f"{name}.search_band", band is not None and band == expected,
                f"band {band} at the end of the search, expected {expected}")

    # calibration hands ACQUIRE the band nearer the target and the fine code that reaches it
    acquiring = bench.first_time(lambda entry: entry[1] == ACQUIRE, calibrating or math.inf)
    start = code_at(bench, acquiring) if acquiring is not None else None
    kept = parameters.start_band(n)
    wanted = None if kept is None else parameters.target_fine(kept, n)
    bench.check(f"{name}.start_code", start is not None and start[0] == kept and start[1] is not None
                and abs(start[1] - wanted) <= START_FINE_TOLERANCE,
                f"ACQUIRE from {start}, expected band {kept} near fine "
                f"{'none' if wanted is None else f'{wanted:.1f}'}")
    return acquiring


async def read_gain(bench, name, n):
    gain = await bench.read(GAIN)
    nominal = await bench.read(GAIN_NOMINAL)
    if gain is None or nominal is None or nominal == 0:
        bench.check(f"{name}.gain_readable", False, f"GAIN {gain}, GAIN_NOMINAL {nominal}")
        return
    bench.figures["band_ratio"] = await bench.read(BAND_RATIO)
    product = (gain & 0xFFFF) / 2 ** PRODUCT_FRACTION_BITS
    factor = (gain >> 16) / 2 ** FACTOR_FRACTION_BITS
    nominal = (nominal & 0xFFFF) / 2 ** PRODUCT_FRACTION_BITS
    true_product = bench.parameters.product(n)
    bench.figures.update(factor=factor, product=product, plant_product=true_product)
    bench.check(f"{name}.product", abs(product / true_product - 1) <= 0.10,
                f"measured {product:.4f}, plant {true_product:.4f}")
    bench.check(f"{name}.normalised", abs(factor * product / nominal - 1) <= 0.10,
                f"factor {factor:.3f} x product {product:.4f} against nominal {nominal:.4f}")


async def expect_failure(bench, name, limit_ps=20_000_000):
    failed = await bench.wait_until(lambda: bench.last(1) == CAL_FAIL, limit_ps)
    bench.check(f"{name}.cal_fail_state", failed, f"state {bench.state_now()}")
    await Timer(200_000, unit="ps")
    bench.check(f"{name}.cal_fail_flag", bench.read_int("cal_fail") == 1)
    status = await bench.read(STATUS)
    bench.check(f"{name}.status_cal_fail", status is not None and status >> 7 & 1, f"STATUS {status}")
    bench.check(f"{name}.gate_never_open", all(entry[3] != 1 for entry in bench.log) and not bench.gate_rises
                and bench.read_int("gate_en") == 0)
    bench.check(f"{name}.no_lock", all(entry[2] != 1 for entry in bench.log))


def code_at(bench, t_ps):
    entry = next((entry for entry in reversed(bench.log) if entry[0] <= t_ps), None)
    return None if entry is None else (entry[4], entry[5])


def worst_phase(bench, start_ps, stop_ps):
    errors = bench.phase_errors(start_ps, stop_ps)
    return max((abs(error) for error in errors), default=math.inf)


def check_fine_inside(bench, label, fines):
    bench.check(label, all(f is not None and 0 < f < 63 for f in fines),
                f"fine {min(fines, default=None)} to {max(fines, default=None)}")


def check_no_restart(bench, name, since_ps):
    states = {entry[1] for entry in bench.entries(since_ps)}
    bench.check(f"{name}.no_restart", not states & {RESET, BIAS_WAIT, BAND_SEARCH, GAIN_CAL, CAL_FAIL},
                f"states {sorted(states)}")


async def locked_start(bench, label):
    """Start and lock at the case's N; the lock time in ps, or None once the case is marked unreached."""
    await bench.start()
    locked_at = await cold_lock(bench, label, bench.case["n"])
    if locked_at is None:
        bench.check(f"{bench.case['name']}.reached", False, "no lock, so the case's own checks did not run")
    return locked_at


# CASES

async def case_cold(bench):
    case = bench.case
    await bench.start()
    locked_at = await cold_lock(bench, case["name"], case["n"])
    bench.figures["cold_start_us"] = math.nan if locked_at is None else (locked_at - RELEASE_PS) / 1e6
    bench.figures["band"], bench.figures["fine"] = code_at(bench, now_ps())
    bench.figures["state"] = bench.state_now()
    await read_gain(bench, case["name"], case["n"])


async def case_search(bench):
    """Band search and calibration to the start of ACQUIRE."""
    case, name = bench.case, bench.case["name"]
    await bench.start()
    await bench.wait_until(lambda: bench.last(1) in (ACQUIRE, LOCKED, CAL_FAIL), 10_000_000)
    acquiring = search_checks(bench, name, case["n"], RELEASE_PS, bench.parameters)
    bench.check(f"{name}.no_cal_fail", all(entry[6] != 1 for entry in bench.log))
    bench.check(f"{name}.gate_closed", all(entry[3] != 1 for entry in bench.log) and not bench.gate_rises)
    bench.figures["search_us"] = math.nan if acquiring is None else (acquiring - RELEASE_PS) / 1e6


async def case_cal_fail(bench):
    await bench.start()
    await expect_failure(bench, bench.case["name"])


async def case_dco_dead(bench):
    name = bench.case["name"]
    await bench.start()
    await Timer(6_000_000, unit="ps")
    bench.check(f"{name}.cal_fail_flag", bench.read_int("cal_fail") == 1)
    bench.check(f"{name}.gate_low", bench.read_int("gate_en") == 0 and not bench.gate_rises)
    status = await bench.read(STATUS)
    bench.check(f"{name}.status_watchdog", status is not None and status >> 8 & 1, f"STATUS {status}")
    bench.check(f"{name}.status_cal_fail", status is not None and status >> 7 & 1, f"STATUS {status}")
    accepted, error = await bench.write(LOCK_LIMITS, 0x0803)
    value = await bench.read(LOCK_LIMITS)
    bench.check(f"{name}.bus_alive", accepted and error == 0 and value == 0x0803,
                f"write error {error}, read back {value}")


# RECOVERY PARTS

async def stop_reference(bench):
    """Stop after the edge in flight; the time of the first missing edge (ps)."""
    bench.plant.stop_reference(now_ps() * 1e-12)
    last = bench.plant.ref_times[-1] if bench.plant.ref_times else now_ps() * 1e-12
    return round((last + bench.parameters.t_ref) * 1e12)


async def kick_reference(bench, shift_s):
    """Move the next reference edge and every later one by shift_s, and wait for that edge."""
    plant, parameters = bench.plant, bench.parameters
    seen = len(plant.ref_times)
    await bench.wait_until(lambda: len(plant.ref_times) > seen, 2 * T_REF_PS, step_ps=20)
    await Timer(max(round((plant.ref_times[-1] + KICK_AFTER_EDGE_S) * 1e12) - now_ps(), 1), unit="ps")
    seen = len(plant.ref_times)
    plant.restart_reference(now_ps() * 1e-12, plant.reference.phase + shift_s / parameters.t_ref)
    await bench.wait_until(lambda: len(plant.ref_times) > seen, 2 * T_REF_PS, step_ps=20)


def kick_of(bench, case):
    """The case's phase kick in s, given in TDC LSB or in ns."""
    if "kick_lsb" in case:
        return case["kick_lsb"] * bench.parameters.t_lsb
    return case["kick_ns"] * 1e-9


async def restart_reference(bench, phase):
    start = now_ps() + 2 * LONGEST_SLEEP_PS
    bench.plant.restart_reference(start * 1e-12, phase)
    return start


async def return_reference(bench, case):
    """Restart the reference as the case places it; the time of the first returning edge (ps).

    return_after_fb_ns places returning edge number return_edge that long after its feedback
    edge, as the feedback runs in HOLD; return_phase restarts on the original grid.
    """
    plant, t_ref = bench.plant, bench.parameters.t_ref
    if "return_after_fb_ns" not in case:
        start = await restart_reference(bench, case.get("return_phase", 0.3))
        return round(plant.reference.next_edge(start * 1e-12) * 1e12)
    period = plant.n * plant.dco_period
    earliest = (now_ps() + 2 * LONGEST_SLEEP_PS) * 1e-12 + t_ref / 2
    first = plant.fb_times[-1] + case["return_after_fb_ns"] * 1e-9 + (case.get("return_edge", 1) - 1) * (period - t_ref)
    while first < earliest:
        first += period
    plant.restart_reference(first - t_ref / 2, (first / t_ref) % 1.0)
    return round(first * 1e12)


def step_frequency(bench, offset):
    """Start a step of the DCO frequency by the fraction offset, spread over STEP_SPAN_PS."""
    start, span = now_ps() * 1e-12, STEP_SPAN_PS * 1e-12
    bench.plant.parameters = replace(bench.plant.parameters, drift_per_s=offset / span, drift_start=start,
                                     drift_stop=start + span)


def frequency_offset(t_ref, n, dco_period):
    """Fractional frequency of N DCO cycles against the reference, negative when the DCO is slow."""
    if not (t_ref > 0 and dco_period > 0 and n > 0):
        raise ValueError(f"no frequency offset from t_ref {t_ref}, N {n}, DCO period {dco_period}")
    return t_ref / (n * dco_period) - 1.0


def offset_parameters(parameters, offset):
    """The plant with its DCO frequency raised by the fraction offset at every code."""
    scale = 1.0 + offset
    return replace(parameters, t_top=parameters.t_top / scale, t_band=parameters.t_band / scale,
                   t_fine=parameters.t_fine / scale)


def edge_after_fb(bench, t_ps):
    """Time from the last feedback edge to the reference edge at t_ps (ns)."""
    before = [t for t in bench.plant.fb_times if t * 1e12 <= t_ps]
    return (t_ps - before[-1] * 1e12) / 1e3 if before else math.nan


def check_flag(bench, label, missing):
    """lor within 4 periods of the first missing edge at missing (ps); the flag time and delay."""
    flagged = bench.first_time(lambda entry: entry[7] == 1, missing)
    delay = None if flagged is None else (flagged - missing) / T_REF_PS
    bench.check(label, delay is not None and delay <= 4, f"lor {delay} periods after the missing edge")
    return flagged, delay


def check_loss(bench, name, missing, fast=False):
    """The flag and HOLD after a first missing edge at missing (ps); the held code, or None."""
    flagged, delay = check_flag(bench, f"{name}.lor_in_4_periods", missing)
    if fast:
        # the second conversion after the missing edge is sampled at the second clk_dig rise
        rises = [entry[0] for entry in bench.entries(missing + 1)][:2]
        bench.check(f"{name}.lor_in_2_conversions", flagged is not None and len(rises) == 2 and flagged <= rises[1],
                    f"lor {delay} periods after the missing edge, second conversion at "
                    f"{(rises[-1] - missing) / T_REF_PS if rises else None} periods")
    bench.figures.setdefault("lor_periods", delay)

    holding = bench.first_time(lambda entry: entry[1] == HOLD, missing)
    expected = code_at(bench, missing + round(bench.parameters.ref_delay * 1e12))
    held = [(entry[4], entry[5]) for entry in bench.entries(holding or math.inf)]
    bench.check(f"{name}.held_code", bool(held) and held[0] == expected, f"held {held[:1]}, last good {expected}")
    bench.check(f"{name}.code_frozen", bool(held) and len(set(held)) == 1, f"codes in HOLD {sorted(set(held))[:4]}")
    bench.check(f"{name}.gate_open_in_hold", bench.read_int("gate_en") == 1)
    late = [t for t in bench.adds_when_stopped if t >= missing]
    bench.check(f"{name}.no_add_once_stopped", not late, f"cycles added with the Gray count stopped at {late[:3]} ps")
    bench.check(f"{name}.lock_low_in_hold", holding is not None
                and all(entry[2] != 1 for entry in bench.entries(holding)))
    return expected, holding


async def relock(bench, name, returned, held_band, parameters=None):
    """Lock again after the reference returned at returned (ps); the lock time in ps, or None.

    The ACQUIRE that follows must come 64 reference edges after the return, keep the band
    within two of the held band, and lock within RELOCK_PS. A return that counted usable words
    would wait far longer than RETURN_LATENCY with its edges in the dead zone.
    """
    limit = returned + RELOCK_PS
    await bench.wait_until(lambda: bench.last(1) == ACQUIRE and bench.last(0) > returned,
                           RETURN_EDGES * 2 * T_REF_PS)
    acquiring = bench.first_time(lambda entry: entry[1] == ACQUIRE, returned)
    after = None if acquiring is None else (acquiring - returned) / T_REF_PS
    bench.check(f"{name}.return_after_64_edges",
                after is not None and RETURN_EDGES - 1 <= after <= RETURN_EDGES - 1 + RETURN_LATENCY,
                f"ACQUIRE {after} periods after the first returning edge")

    await bench.wait_until(lambda: bench.last(2) == 1 and bench.last(0) > returned, limit - now_ps())
    relocked_at = bench.first_time(lambda entry: entry[2] == 1, returned)
    bench.check(f"{name}.relock", relocked_at is not None and relocked_at <= limit,
                f"lock {None if relocked_at is None else (relocked_at - returned) / 1e6} us after return")
    bands = [entry[4] for entry in bench.entries(acquiring or math.inf, relocked_at or now_ps())
             if entry[1] == ACQUIRE]
    reach = max((abs(band - held_band) for band in bands if band is not None), default=0)
    bench.check(f"{name}.band_near_held", held_band is not None and reach <= BAND_REACH,
                f"bands {min(bands, default=None)} to {max(bands, default=None)} in ACQUIRE, held {held_band}")
    if relocked_at is None:
        bench.check(f"{name}.reached", False, "no lock again, so the later checks did not run")
        return None
    bench.figures.setdefault("relock_us", (relocked_at - returned) / 1e6)

    await Timer(SETTLED_PS, unit="ps")
    worst = worst_phase(bench, relocked_at, relocked_at + SETTLED_PS)
    bench.check(f"{name}.phase_at_relock", worst <= 4.0, f"largest |phase error| {worst:.2f} LSB")
    check_fine_inside(bench, f"{name}.fine_never_at_end", [entry[5] for entry in bench.entries(returned)])
    return relocked_at


def recovery_checks(bench, name, locked_at, stop_ps=math.inf):
    """The gate, the lock flag and the output frequency from the first lock on."""
    # the gate opens one clk_dig cycle after the lock flag
    opened = bench.first_time(lambda entry: entry[3] == 1, locked_at)
    window = bench.entries(opened, stop_ps) if opened is not None else []
    low = [entry[0] for entry in window if entry[3] != 1]
    falls = [t for t in bench.gate_falls if opened is not None and opened <= t <= stop_ps]
    bench.check(f"{name}.gate_held", bool(window) and not low and not falls,
                f"gate_en low at {low[:1]} ps, falls at {falls[:1]} ps")
    apart = [entry[0] for entry in bench.entries(locked_at) if (entry[2] == 1) != (entry[1] == LOCKED)]
    bench.check(f"{name}.lock_with_state", not apart, f"lock differs from state LOCKED at {apart[:1]} ps")

    target = bench.case["n"] / bench.parameters.t_ref
    errors = [abs(entry[9] / target - 1) * 100 for entry in bench.entries(locked_at)
              if entry[3] == 1 and entry[2] != 1]
    worst = max(errors, default=math.nan)
    bench.figures["recovery_freq_error_pct"] = worst
    bench.check(f"{name}.frequency_held", worst < HOLD_ERROR_PCT,
                f"largest output frequency error {worst:.3f}% with the gate open and lock low")


# RECOVERY CASES

async def case_ref_lost(bench):
    case, name = bench.case, bench.case["name"]
    locked_at = await locked_start(bench, name)
    if locked_at is None:
        return
    if "kick_lsb" in case:
        await kick_reference(bench, kick_of(bench, case))
    missing = await stop_reference(bench)
    await Timer(400_000, unit="ps")
    expected, _ = check_loss(bench, name, missing, fast=True)
    if "kick_lsb" in case:
        # the filter took the kicked error on the edge of the first missing conversion
        flagged = bench.first_time(lambda entry: entry[7] == 1, missing)
        current = next((entry[8] for entry in bench.log if entry[0] == flagged), None)
        bench.check(f"{name}.filter_moved", current is not None and expected is not None and current != expected[1],
                    f"filter code {current} at the flag, last good fine {None if expected is None else expected[1]}")

    # second loss while re-acquiring
    returned = await restart_reference(bench, case.get("return_phase", 0.3))
    acquiring = await bench.wait_until(lambda: bench.last(1) == ACQUIRE, 2_000_000)
    bench.check(f"{name}.acquire_after_return", acquiring, f"state {bench.state_now()}")
    await Timer(8 * T_REF_PS, unit="ps")
    missing = await stop_reference(bench)
    back = await bench.wait_until(lambda: bench.last(1) == HOLD, 8 * T_REF_PS)
    await Timer(400_000, unit="ps")
    bench.check(f"{name}.second_loss_hold", back and bench.state_now() == HOLD, f"state {bench.state_now()}")
    check_flag(bench, f"{name}.second_loss_lor", missing)
    codes = [(entry[4], entry[5]) for entry in bench.entries(missing + 8 * T_REF_PS)]
    bench.check(f"{name}.second_loss_code", bool(codes) and set(codes) == {expected},
                f"codes {sorted(set(codes))[:4]}, held {expected}")

    # third return
    returned_again = await return_reference(bench, {"return_phase": case.get("return_phase", 0.3)})
    await relock(bench, name, returned_again, None if expected is None else expected[0])
    check_no_restart(bench, name, returned)
    recovery_checks(bench, name, locked_at)


async def case_hold_return(bench):
    """Loss in LOCKED, a step of the DCO frequency in HOLD if the case has one, return and lock."""
    case, name = bench.case, bench.case["name"]
    locked_at = await locked_start(bench, name)
    if locked_at is None:
        return
    missing = await stop_reference(bench)
    await bench.wait_until(lambda: bench.last(1) == HOLD, 8 * T_REF_PS)
    offset = case.get("offset", 0.0)
    if offset:
        step_frequency(bench, offset)
    await Timer(300_000, unit="ps")
    expected, _ = check_loss(bench, name, missing, fast=True)

    returned = await return_reference(bench, case)
    edge = returned + (case.get("return_edge", 1) - 1) * T_REF_PS
    await Timer(edge - now_ps() + 1, unit="ps")
    bench.figures["return_after_fb_ns"] = edge_after_fb(bench, edge)
    await relock(bench, name, returned, None if expected is None else expected[0])
    check_no_restart(bench, name, returned)
    recovery_checks(bench, name, locked_at)


async def kick_out_of_lock(bench, name, label):
    """Lock, move the reference by the case's kick and wait for ACQUIRE.

    The lock time, the time of the kick and whether ACQUIRE came; None when no lock came.
    """
    locked_at = await locked_start(bench, name)
    if locked_at is None:
        return None
    kicked = now_ps()
    await kick_reference(bench, kick_of(bench, bench.case))
    unlocked = await bench.wait_until(lambda: bench.last(1) == ACQUIRE, 16 * T_REF_PS)
    bench.check(f"{name}.unlocked", unlocked, f"state {bench.state_now()} 16 periods after the {label}")
    return locked_at, kicked, unlocked


async def case_unlock_loss(bench):
    """A phase kick in LOCKED, then the reference stopped while ACQUIRE runs."""
    case, name = bench.case, bench.case["name"]
    started = await kick_out_of_lock(bench, name, "kick")
    if started is None:
        return
    locked_at, kicked, unlocked = started
    await Timer(case.get("stop_after_periods", 4) * T_REF_PS, unit="ps")
    acquiring = bench.state_now() == ACQUIRE
    bench.check(f"{name}.stopped_in_acquire", acquiring, f"state {bench.state_now()} at the stop")
    if not (unlocked and acquiring):
        bench.check(f"{name}.reached", False, "no ACQUIRE to stop the reference in")
        return
    missing = await stop_reference(bench)
    await Timer(400_000, unit="ps")
    expected, _ = check_loss(bench, name, missing)

    returned = await return_reference(bench, case)
    await relock(bench, name, returned, None if expected is None else expected[0])
    check_no_restart(bench, name, kicked)
    recovery_checks(bench, name, locked_at)


async def case_stop_in_crossing(bench):
    """The reference moved into the dead zone in LOCKED and stopped once a crossing has begun."""
    case, name = bench.case, bench.case["name"]
    locked_at = await locked_start(bench, name)
    if locked_at is None:
        return
    await kick_reference(bench, case["kick_ns"] * 1e-9)
    crossing = await bench.wait_until(lambda: bench.dut.control.crossing.value == 1, 16 * T_REF_PS, step_ps=100)
    bench.check(f"{name}.crossing_begun", crossing, "no crossing within 16 periods of the kick")
    if not crossing:
        return
    missing = await stop_reference(bench)
    await Timer(400_000, unit="ps")
    check_loss(bench, name, missing)
    added = [t for t in bench.adds if t >= missing]
    bench.figures["adds_after_missing_edge"] = len(added)
    check_no_restart(bench, name, locked_at)


async def stop_after_clk(bench, periods):
    """Stop the reference before an edge that comes just after a clk_dig rise; its time (ps), or None."""
    plant, t_ref = bench.plant, bench.parameters.t_ref
    for _ in range(round(periods * T_REF_PS / 100)):
        edge = plant.reference.next_edge(plant.ref_times[-1] + t_ref / 2)
        rises = [t for t, _, name, _ in plant.queue if name == "clk_rise"]
        if edge is not None and any(0 < edge - rise <= CLK_AFTER_S for rise in rises):
            plant.stop_reference(now_ps() * 1e-12)
            return round(edge * 1e12), min(edge - rise for rise in rises if edge > rise)
        await Timer(100, unit="ps")
    return None, None


async def case_reacquire_loss(bench):
    """A second loss in the re-acquisition from HOLD, with the missing edge just after clk_dig."""
    case, name = bench.case, bench.case["name"]
    locked_at = await locked_start(bench, name)
    if locked_at is None:
        return
    missing = await stop_reference(bench)
    offset = case.get("offset", 0.0)
    if offset:
        await bench.wait_until(lambda: bench.last(1) == HOLD, 8 * T_REF_PS)
        step_frequency(bench, offset)
    await Timer(300_000, unit="ps")
    expected, _ = check_loss(bench, name, missing, fast=True)

    returned = await return_reference(bench, case)
    acquiring = await bench.wait_until(lambda: bench.last(1) == ACQUIRE and bench.last(0) > returned,
                                       RETURN_EDGES * 2 * T_REF_PS, step_ps=100)
    bench.check(f"{name}.acquire_after_return", acquiring, f"state {bench.state_now()}")
    missing, after = await stop_after_clk(bench, 16)
    if offset and missing is not None:
        # the filter runs in ACQUIRE, so the DCO must still be off by most of the step at the stop
        plant = bench.plant
        at_stop = frequency_offset(bench.parameters.t_ref, plant.n, plant.dco_period)
        bench.figures["dco_offset_at_stop_pct"] = 100 * at_stop
        bench.check(f"{name}.dco_offset_at_stop", at_stop / offset >= 0.75,
                    f"DCO {100 * at_stop:+.3f}% at the stop, {100 * offset:+.3f}% in HOLD")
    bench.check(f"{name}.edge_after_clk", missing is not None and bench.state_now() == ACQUIRE,
                f"no reference edge within {CLK_AFTER_S * 1e9} ns after clk_dig in 16 periods of ACQUIRE"
                if missing is None else f"state {bench.state_now()} at the stop")
    if missing is None:
        bench.check(f"{name}.reached", False, "the reference was not stopped")
        return
    bench.figures["missing_after_clk_ns"] = after * 1e9
    await Timer(400_000, unit="ps")
    _, delay = check_flag(bench, f"{name}.second_loss_lor", missing)
    bench.figures["second_lor_periods"] = delay
    bench.check(f"{name}.second_loss_hold", bench.state_now() == HOLD, f"state {bench.state_now()}")
    codes = [(entry[4], entry[5]) for entry in bench.entries(missing + 8 * T_REF_PS)]
    bench.check(f"{name}.second_loss_code", bool(codes) and set(codes) == {expected},
                f"codes {sorted(set(codes))[:4]}, held {expected}")

    # a drift past the re-acquisition's reach gets no third return
    if case.get("relock", True):
        returned_again = await return_reference(bench, {"return_phase": 0.3})
        await relock(bench, name, returned_again, None if expected is None else expected[0])
    check_no_restart(bench, name, returned)
    recovery_checks(bench, name, locked_at)


async def case_phase_step(bench):
    """A reference step in LOCKED with the reference present throughout."""
    name = bench.case["name"]
    started = await kick_out_of_lock(bench, name, "step")
    if started is None:
        return
    locked_at, kicked, _ = started
    await bench.wait_until(lambda: bench.last(2) == 1 and bench.last(0) > kicked + 16 * T_REF_PS,
                           RELOCK_PS)
    relocked_at = bench.first_time(lambda entry: entry[2] == 1, kicked + 16 * T_REF_PS)
    bench.check(f"{name}.relock", relocked_at is not None,
                f"lock {None if relocked_at is None else (relocked_at - kicked) / 1e6} us after the step")
    raised = [entry[0] for entry in bench.entries(kicked) if entry[7] == 1]
    bench.check(f"{name}.no_lor", not raised, f"lor high at {raised[:1]} ps with the reference present")
    states = {entry[1] for entry in bench.entries(kicked)}
    bench.check(f"{name}.no_hold", HOLD not in states, f"states {sorted(states)}")
    if relocked_at is not None:
        bench.figures["relock_us"] = (relocked_at - kicked) / 1e6
        await Timer(SETTLED_PS, unit="ps")
        worst = worst_phase(bench, relocked_at, relocked_at + SETTLED_PS)
        bench.check(f"{name}.phase_at_relock", worst <= 4.0, f"largest |phase error| {worst:.2f} LSB")
    check_fine_inside(bench, f"{name}.fine_never_at_end", [entry[5] for entry in bench.entries(kicked)])
    check_no_restart(bench, name, kicked)
    recovery_checks(bench, name, locked_at)


async def case_slip(bench):
    """The TDC counter slips by slip_lsb in LOCKED, so exactly one word reads that much high."""
    case, name = bench.case, bench.case["name"]
    locked_at = await locked_start(bench, name)
    if locked_at is None:
        return
    plant = bench.plant
    seen = len(plant.words)
    await bench.wait_until(lambda: len(plant.words) > seen, 2 * T_REF_PS, step_ps=20)
    slipped = now_ps()
    before = bench.read_int("fine_code")
    plant.tdc.ring += case["slip_lsb"]
    await Timer(SETTLED_PS, unit="ps")

    window = bench.entries(slipped)
    dropped = [entry[0] for entry in window if entry[2] != 1 or entry[1] != LOCKED]
    bench.check(f"{name}.lock_held", bool(window) and not dropped, f"lock low or state left LOCKED at {dropped[:1]} ps")
    codes = [entry[8] for entry in window if entry[8] is not None]
    moved = max((abs(code - before) for code in codes), default=math.inf) if before is not None else math.inf
    bench.figures["slip_fine_move"] = moved
    worst = worst_phase(bench, slipped, now_ps())
    bench.figures["slip_phase_lsb"] = worst
    bench.check(f"{name}.phase_held", worst <= 2.0, f"largest |phase error| {worst:.2f} LSB")
    bench.check(f"{name}.fine_kept", moved <= SLIP_FINE_MOVE, f"fine code moved up to {moved} from {before}")
    check_fine_inside(bench, f"{name}.fine_inside", [entry[5] for entry in window])
    check_no_restart(bench, name, slipped)


async def case_edge_slip(bench):
    """Stops on one counter's edge slip that counter in LOCKED, which the decode must not read."""
    case, name = bench.case, bench.case["name"]
    locked_at = await locked_start(bench, name)
    if locked_at is None:
        return
    tdc = bench.plant.tdc
    bench.errors = []
    cocotb.start_soon(watch_errors(bench))
    started = now_ps()
    tdc.slip_window, tdc.slip_stages, slips_before = EDGE_SLIP_WINDOW_LSB, (case["slip_stage"],), len(tdc.slips)
    await Timer(2 * SETTLED_PS, unit="ps")
    slips = len(tdc.slips) - slips_before
    bench.figures["slips"] = slips
    bench.check(f"{name}.slips_made", slips >= 3, f"{slips} slips of stage {case['slip_stage']}")

    # a slipped count that reached a word would read about 16 LSB off
    window = bench.entries(started)
    dropped = [entry[0] for entry in window if entry[2] != 1 or entry[1] != LOCKED]
    bench.check(f"{name}.lock_held", bool(window) and not dropped, f"lock low or state left LOCKED at {dropped[:1]} ps")
    largest = max((abs(error) for _, error in bench.errors), default=math.inf)
    bench.figures["largest_error_lsb"] = largest
    bench.check(f"{name}.errors_inside", largest <= SLIPPED_ERROR_LIMIT,
                f"largest |error| into the filter {largest} LSB over {len(bench.errors)} words")
    worst = worst_phase(bench, started, now_ps())
    bench.check(f"{name}.phase_held", worst <= 2.0, f"largest |phase error| {worst:.2f} LSB")
    check_no_restart(bench, name, started)


async def watch_errors(bench):
    while True:
        await RisingEdge(bench.dut.clk_dig)
        await Timer(1, unit="ps")
        if bench.dut.decode.error_valid.value == 1:
            bench.errors.append((now_ps(), bench.dut.phase_error.value.to_signed()))


async def watch_skips(bench):
    while True:
        await RisingEdge(bench.dut.clk_dig)
        if bench.dut.decode.word_skipped.value == 1:
            bench.skips.append(now_ps())


async def keep_jumping(bench):
    """Arm a jump every JUMP_GAP_PERIODS periods while none is pending."""
    tdc = bench.plant.tdc
    while True:
        await Timer(JUMP_GAP_PERIODS * T_REF_PS, unit="ps")
        tdc.jump_pending = True


async def make_jumps(bench, states):
    """Arm JUMPS jumps of the ring while the state is one of states; the times they were armed."""
    tdc, armed = bench.plant.tdc, []
    while len(armed) < JUMPS:
        await bench.wait_until(lambda: bench.state_now() in states and not tdc.jump_pending, 20_000_000,
                               step_ps=T_REF_PS)
        if bench.state_now() not in states:
            break
        tdc.jump_pending = True
        armed.append(now_ps())
        await Timer(JUMP_SPACING_PS, unit="ps")
    return armed


def jump_checks(bench, name, since_ps):
    tdc = bench.plant.tdc
    made = len(tdc.jumps)
    bench.figures["jumps"] = made
    bench.check(f"{name}.jumps_made", made >= JUMPS, f"{made} of {JUMPS} jumps made, {tdc.jumps}")
    skipped = [t for t in bench.skips if t >= since_ps]
    bench.check(f"{name}.words_skipped", len(skipped) >= made and made > 0,
                f"{len(skipped)} skipped words for {made} jumps")


async def case_jump(bench):
    """The ring jumps across both counters' edges, so one word is skipped, in the case's state."""
    case, name = bench.case, bench.case["name"]
    bench.skips = []
    cocotb.start_soon(watch_skips(bench))
    state = {"search": BAND_SEARCH, "gain": GAIN_CAL, "acquire": ACQUIRE, "locked": LOCKED}[case["jump_in"]]
    if state == LOCKED:
        locked_at = await locked_start(bench, name)
        if locked_at is None:
            return
        before = bench.read_int("fine_code")
        started = now_ps()
        await make_jumps(bench, {LOCKED})
        await Timer(SETTLED_PS, unit="ps")
        jump_checks(bench, name, started)
        window = bench.entries(started)
        dropped = [entry[0] for entry in window if entry[2] != 1 or entry[1] != LOCKED]
        bench.check(f"{name}.lock_held", bool(window) and not dropped,
                    f"lock low or state left LOCKED at {dropped[:1]} ps")
        codes = [entry[8] for entry in window if entry[8] is not None]
        moved = max((abs(code - before) for code in codes), default=math.inf) if before is not None else math.inf
        worst = worst_phase(bench, started, now_ps())
        bench.check(f"{name}.phase_held", worst <= 2.0, f"largest |phase error| {worst:.2f} LSB")
        bench.check(f"{name}.fine_kept", moved <= SLIP_FINE_MOVE, f"fine code moved up to {moved} from {before}")
        check_no_restart(bench, name, started)
        return

    await bench.start()
    jumping = cocotb.start_soon(make_jumps(bench, {state}))
    locked_at = await cold_lock(bench, name, case["n"])
    jumping.cancel()
    jump_checks(bench, name, RELEASE_PS)
    await read_gain(bench, name, case["n"])
    bench.figures["cold_start_us"] = math.nan if locked_at is None else (locked_at - RELEASE_PS) / 1e6


def acquire_spans(bench, since_ps):
    """(first, last, clk_dig cycles) of each run of ACQUIRE in the log from since_ps."""
    spans, run = [], []
    for entry in bench.entries(since_ps):
        if entry[1] == ACQUIRE:
            run.append(entry[0])
        elif run:
            spans.append((run[0], run[-1], len(run)))
            run = []
    return spans


async def case_double_timeout(bench):
    """A DCO step in HOLD beyond the reach of a re-acquisition: two time-outs, then a new search."""
    case, name = bench.case, bench.case["name"]
    n = case["n"]
    locked_at = await locked_start(bench, name)
    if locked_at is None:
        return
    status = await bench.read(STATUS)
    bench.check(f"{name}.relock_fail_clear", status is not None and not status >> 10 & 1, f"STATUS {status}")
    missing = await stop_reference(bench)
    await bench.wait_until(lambda: bench.last(1) == HOLD, 8 * T_REF_PS)
    step_frequency(bench, case["offset"])
    await Timer(300_000, unit="ps")
    expected, _ = check_loss(bench, name, missing, fast=True)
    returned = await return_reference(bench, case)

    # two time-outs, each ACQUIRE_TIMEOUT_CYCLES long
    timeout_ps = (ACQUIRE_TIMEOUT_CYCLES + 200) * T_REF_PS
    for _ in range(2):
        await bench.wait_until(lambda: bench.last(1) == ACQUIRE, 2 * RETURN_EDGES * T_REF_PS)
        await bench.wait_until(lambda: bench.last(1) != ACQUIRE, timeout_ps)
        if bench.last(1) != HOLD:
            break
    spans = acquire_spans(bench, returned)
    lengths = [span[2] for span in spans]
    held = [(entry[4], entry[5]) for entry in bench.entries(spans[0][1] + 1, spans[1][0] - 1)] if len(spans) > 1 else []
    bench.check(f"{name}.first_timeout_hold", held and set(held) == {expected}
                and all(entry[1] == HOLD for entry in bench.entries(spans[0][1] + 1, spans[1][0] - 1)),
                f"codes {sorted(set(held))[:4]} between the ACQUIRE runs {spans[:2]}, held {expected}")
    searching = bench.first_time(lambda entry: entry[1] == BAND_SEARCH, returned)
    bench.check(f"{name}.two_timeouts", len(spans) == 2 and searching is not None and searching > spans[1][1]
                and all(abs(length - ACQUIRE_TIMEOUT_CYCLES) <= 4 for length in lengths),
                f"ACQUIRE runs of {lengths} clk_dig cycles, BAND_SEARCH at {searching} ps")
    if searching is None:
        bench.check(f"{name}.reached", False, "no band search after the time-outs")
        recovery_checks(bench, name, locked_at)
        return
    states = {entry[1] for entry in bench.entries(returned, searching - 1)}
    bench.check(f"{name}.no_restart", not states & {RESET, BIAS_WAIT, GAIN_CAL, CAL_FAIL, NO_REF},
                f"states {sorted(states)} before the search")

    # The gate closes before the search moves the band. The filter's last step can still
    # show on the edge that enters the search.
    await Timer(4 * T_REF_PS, unit="ps")
    held_band = code_at(bench, searching - 1)[0]
    opened = [entry for entry in bench.entries(searching) if entry[3] == 1]
    moved = [entry[0] for entry in opened if entry[4] != held_band]
    closed = bench.first_time(lambda entry: entry[3] == 0, searching)
    bench.check(f"{name}.search_gate_closed", len(opened) <= 2 and not moved and closed is not None,
                f"gate_en high on {len(opened)} cycles of the search, with a new band at {moved[:1]} ps")
    status = await bench.read(STATUS)
    bench.check(f"{name}.relock_fail_set", status is not None and status >> 10 & 1, f"STATUS {status}")

    bench.gate_rises.clear()
    relocked = await cold_lock(bench, f"{name}.relock", n, release_ps=searching, restarted_ps=closed,
                               parameters=offset_parameters(bench.parameters, case["offset"]))
    if relocked is not None:
        status = await bench.read(STATUS)
        bench.check(f"{name}.relock_fail_kept", status is not None and status >> 10 & 1, f"STATUS {status}")
    recovery_checks(bench, name, locked_at, searching - 1)


async def case_drift(bench):
    case, name = bench.case, bench.case["name"]
    if await locked_start(bench, name) is None:
        return
    start = now_ps()
    span = case["drift_us"] * 1e-6
    bench.plant.parameters = replace(bench.parameters, drift_per_s=case["drift"] / span,
                                     drift_start=start * 1e-12, drift_stop=start * 1e-12 + span)
    if case.get("jumps", False):
        bench.skips = []
        cocotb.start_soon(watch_skips(bench))
        cocotb.start_soon(keep_jumping(bench))
    await Timer(round(span * 1e12) + 1_000_000, unit="ps")
    if case.get("jumps", False):
        jumps = len(bench.plant.tdc.jumps)
        skipped = [t for t in bench.skips if t >= start]
        bench.figures["jumps"] = jumps
        bench.check(f"{name}.jumps_made", jumps >= 40 and len(skipped) >= jumps,
                    f"{jumps} jumps, {len(skipped)} skipped words")

    window = bench.entries(start)
    bench.check(f"{name}.lock_held", all(entry[2] == 1 for entry in window),
                f"lock low at {[entry[0] for entry in window if entry[2] != 1][:1]} ps")
    bands = [entry[4] for entry in window]
    steps = [(entry[0], entry[4] - previous[4]) for previous, entry in zip(window, window[1:])
             if entry[4] != previous[4]]
    bench.check(f"{name}.band_stepped", len(steps) >= 1, f"bands {bands[0]} to {bands[-1]}")
    bench.check(f"{name}.one_direction", len({step > 0 for _, step in steps}) <= 1
                and all(abs(step) == 1 for _, step in steps), f"steps {steps[:6]}")
    spacing = min((b[0] - a[0] for a, b in zip(steps, steps[1:])), default=math.inf)
    bench.check(f"{name}.step_spacing", spacing >= 64 * T_REF_PS, f"closest steps {spacing / T_REF_PS} periods")
    check_fine_inside(bench, f"{name}.fine_never_at_end", [entry[5] for entry in window])
    worst = worst_phase(bench, start, now_ps())
    bench.check(f"{name}.phase_held", worst <= 8.0, f"largest |phase error| {worst:.2f} LSB")
    bench.figures["band_steps"] = len(steps)
    if case.get("jumps", False):
        near = [t for t in bench.skips if any(abs(t - step_ps) <= 2 * T_REF_PS for step_ps, _ in steps)]
        bench.figures["skips_near_band_step"] = len(near)

    # The ramp holds the loop off the set point by its tracking error, so a step is judged by
    # how far the phase moves from the edge before it.
    moves = [band_step_move(bench, t_ps) for t_ps, _ in steps]
    largest = max(moves, default=math.inf)
    bench.check(f"{name}.band_step_phase", largest <= 2.0, f"phase moved up to {largest:.2f} LSB by a band step")
    bench.figures["band_step_phase_lsb"] = largest


def band_step_move(bench, t_ps):
    """Largest phase change over the feedback edges after a band step, from the edge before it."""
    plant = bench.plant
    edges = [t for t in plant.fb_times if t + bench.parameters.t_ref / 2 < plant.ref_times[-1]]
    after = [k for k, t in enumerate(edges) if t * 1e12 >= t_ps]
    if not after or after[0] == 0:
        return math.inf
    first = after[0]
    before = plant.phase_error_lsb(edges[first - 1])
    return max(abs(plant.phase_error_lsb(t) - before) for t in edges[first:first + KICK_SETTLED_EDGES])


async def refused(bench, name, address, data, before=None):
    accepted, error = await bench.write(address, data)
    status = await bench.read(STATUS)
    bench.check(f"{name}.refused", accepted and error == 1, f"pslverr {error}")
    bench.check(f"{name}.flagged", status is not None and status >> 9 & 1, f"STATUS {status}")
    if before is not None:
        value = await bench.read(address)
        bench.check(f"{name}.unchanged", value == before, f"read {value}, before {before}")
    control = await bench.read(CONTROL)
    if control is not None:
        await bench.write(CONTROL, (control & 0x7FFFFFFF) | 1 << 31)
    status = await bench.read(STATUS)
    bench.check(f"{name}.flag_cleared", status is not None and not status >> 9 & 1, f"STATUS {status}")


async def case_registers(bench):
    case, name = bench.case, bench.case["name"]
    if await locked_start(bench, f"{name}.start") is None:
        return

    # WHILE LOCKED
    divide = await bench.read(DIVIDE)
    await refused(bench, f"{name}.divide_11", DIVIDE, 11, divide)
    await refused(bench, f"{name}.divide_17", DIVIDE, 17, divide)
    for register, label, value in ((PRESET_BAND, "preset_band", 0x40), (PRESET_FINE, "preset_fine", 0x4000),
                                   (ALPHA, "alpha", 0x1000), (RHO, "rho", 0x10),
                                   (GAIN_NOMINAL, "gain_nominal", 0x1000), (LOCK_LIMITS, "lock_limits", 0x0403)):
        before = await bench.read(register)
        await refused(bench, f"{name}.locked_{label}", register, value, before)
    for register, label in ((STATUS, "status"), (CODE, "code"), (GAIN, "gain"), (0x40, "unknown")):
        await refused(bench, f"{name}.write_{label}", register, 0x1)
    bench.check(f"{name}.still_locked", bench.read_int("lock") == 1 and bench.state_now() == LOCKED,
                f"state {bench.state_now()}")

    # NEW DIVIDE WHILE LOCKED
    written = now_ps()
    accepted, error = await bench.write(DIVIDE, case["n_new"])
    bench.check(f"{name}.divide_taken", accepted and error == 0, f"pslverr {error}")
    closed = await bench.wait_until(lambda: bench.read_int("gate_en") == 0, 40 * T_REF_PS)
    bench.check(f"{name}.restart_gate_closed", closed)
    searching = await bench.wait_until(lambda: bench.last(1) == BAND_SEARCH, 40 * T_REF_PS)
    bench.check(f"{name}.restart_search", searching, f"state {bench.state_now()}")
    bench.gate_rises.clear()
    relocked = await cold_lock(bench, f"{name}.relock", case["n_new"], release_ps=written,
                               restarted_ps=bench.first_time(lambda entry: entry[1] == BAND_SEARCH, written))
    if relocked is not None:
        n = bench.plant.n
        bench.check(f"{name}.new_divide", n == case["n_new"], f"divider at {n}")

    # FIELDS WITH THE LOOP STOPPED
    control = await bench.read(CONTROL)
    await bench.write(CONTROL, (control or 0) & ~1 & 0x7FFFFFFF)
    stopped = await bench.wait_until(lambda: bench.state_now() == RESET, 40 * T_REF_PS)
    bench.check(f"{name}.run_low_resets", stopped and bench.read_int("gate_en") == 0, f"state {bench.state_now()}")
    for register, label, value in ((PRESET_BAND, "band_256", 0x100), (PRESET_FINE, "fine_17_bits", 0x10000),
                                   (ALPHA, "alpha_21_bits", 1 << 20), (RHO, "rho_21_bits", 1 << 20),
                                   (DIVIDE, "stopped_divide_11", 11), (DIVIDE, "stopped_divide_17", 17)):
        before = await bench.read(register)
        await refused(bench, f"{name}.{label}", register, value, before)
    accepted, error = await bench.write(PRESET_BAND, 0x55)
    value = await bench.read(PRESET_BAND)
    bench.check(f"{name}.stopped_band_taken", accepted and error == 0 and value == 0x55,
                f"pslverr {error}, read {value}")


async def case_reset(bench):
    """Unknown output bits after reset, without and then with por."""
    dut = bench.dut
    await bench.start(por=False, release=False)
    unknowns = {}

    async def count(label):
        total = 0
        for name in OUTPUTS:
            text = str(getattr(dut, name).value).lower()
            total += sum(text.count(mark) for mark in "xzuw-")
        unknowns[label] = total

    await count("no_por_in_reset")
    dut.rst_n.value = 1
    await Timer(40 * T_REF_PS, unit="ps")
    await count("no_por_running")
    dut.rst_n.value = 0
    dut.por.value = 1
    await Timer(POR_FALL_PS, unit="ps")
    dut.por.value = 0
    await Timer(20 * T_REF_PS, unit="ps")
    await count("por_in_reset")
    dut.rst_n.value = 1
    await Timer(40 * T_REF_PS, unit="ps")
    await count("por_running")
    bench.figures["reset_unknowns"] = sum(unknowns.values())
    bench.figures.update({f"unknowns_{label}": value for label, value in unknowns.items()})


CASES = {
    "cold": case_cold,
    "search": case_search,
    "cal_fail": case_cal_fail,
    "dco_dead": case_dco_dead,
    "ref_lost": case_ref_lost,
    "hold_return": case_hold_return,
    "unlock_loss": case_unlock_loss,
    "reacquire_loss": case_reacquire_loss,
    "phase_step": case_phase_step,
    "slip": case_slip,
    "double_timeout": case_double_timeout,
    "drift": case_drift,
    "registers": case_registers,
    "reset": case_reset,
    "edge_slip": case_edge_slip,
    "jump": case_jump,
    "stop_in_crossing": case_stop_in_crossing,
}


@cocotb.test()
async def logic_case(dut):
    case = json.loads(os.environ["LOGIC_CASE"])
    result = Path(os.environ["LOGIC_RESULT"])
    bench = Bench(dut, case)
    try:
        await CASES[case["kind"]](bench)
    except BaseException:
        result.write_text(json.dumps(bench.results(completed=False)))
        raise
    result.write_text(json.dumps(bench.results(completed=True)))
    trace = {"log": bench.log, "fb": bench.plant.fb_times, "ref": bench.plant.ref_times, "words": bench.plant.words}
    result.with_name("trace.json").write_text(json.dumps(trace))
