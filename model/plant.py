import bisect
import heapq
import math
import tomllib
from dataclasses import dataclass, field, replace

T_REF = 4e-9
SETPOINT_LSB = 15              # as tdc_decode: one turn less one LSB
RING_POSITIONS = 16
WORD_MODULUS = 512


@dataclass(frozen=True)
class PlantParameters:
    """DCO, divider, TDC and reference in the units of the block benches (s, Hz)."""

    t_top: float                # DCO period at band 255, fine 63
    t_band: float               # period added per band step below 255
    t_fine: float               # period added per fine unit below 63
    t_lsb: float                # TDC LSB
    ref_delay: float            # reference path delay inside the TDC
    fine_sign: int = 1          # -1 for a fine bank wired with reversed polarity
    drift_per_s: float = 0.0    # fractional frequency change per second
    drift_start: float = 0.0
    drift_stop: float = math.inf
    starts: bool = True         # False for a DCO that never oscillates
    t_ref: float = T_REF
    valid_delay: float = 0.1e-9     # later TDC edge to valid
    word_delay: float = 0.3e-9      # later TDC edge to the held word
    ready_delay: float = 0.4e-9     # later TDC edge to ready
    clear_delay: float = 30e-12     # clk_dig rise to the end of the TDC clear

    def __post_init__(self):
        for name in ("t_top", "t_band", "t_fine", "t_lsb", "t_ref", "valid_delay", "word_delay",
                     "ready_delay", "clear_delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        if not (math.isfinite(self.ref_delay) and self.ref_delay >= 0):
            raise ValueError(f"ref_delay must not be negative, not {self.ref_delay!r}")
        if self.fine_sign not in (1, -1):
            raise ValueError(f"fine_sign must be 1 or -1, not {self.fine_sign!r}")
        if not self.valid_delay < self.word_delay <= self.ready_delay:
            raise ValueError("the TDC must raise valid, then write its word, then raise ready")
        if self.ref_delay + self.ready_delay >= self.t_ref / 2:
            raise ValueError("ready must come before clk_dig for a reference edge at the feedback edge")

    # TDC
    def dead_zone(self):
        """Reference pin edges between these times after a clk_dig rise (s) give no usable word.

        An edge before the start is ready at the rise, and one after the stop reaches the ring
        after the clear and opens the next conversion.
        """
        return -(self.ref_delay + self.ready_delay), self.clear_delay - self.ref_delay

    # DCO
    def period(self, band, fine, t=0.0):
        """T = t_top + t_band (255 - band) + t_fine (63 - fine), scaled by the drift at t."""
        if not (0 <= band <= 255 and 0 <= fine <= 63):
            raise ValueError(f"code out of range: band {band}, fine {fine}")
        if self.fine_sign < 0:
            fine = 63 - fine
        base = self.t_top + self.t_band * (255 - band) + self.t_fine * (63 - fine)
        return base / (1.0 + self.drift(t))

    def frequency(self, band, fine, t=0.0):
        return 1.0 / self.period(band, fine, t)

    def drift(self, t):
        elapsed = min(max(t, self.drift_start), self.drift_stop) - self.drift_start
        return self.drift_per_s * elapsed

    def product(self, n):
        """Loop-gain product, TDC LSB per reference cycle per fine LSB."""
        return self.fine_sign * n * self.t_fine / self.t_lsb

    def target_band(self, n):
        """Band just below the target at fine 32, or None when no band reaches it."""
        target = n / self.t_ref
        if not self.frequency(0, 0) <= target <= self.frequency(255, 63):
            return None
        below = [band for band in range(256) if self.frequency(band, 32) <= target]
        return max(below) if below else 0

    def start_band(self, n):
        """Of the band below the target and the next one up, the one whose period at fine 32 lies
        nearer the target period; None when no band reaches the target."""
        below = self.target_band(n)
        if below is None:
            return None
        if below == 255:
            return below
        miss = [abs(self.period(band, 32) - self.t_ref / n) for band in (below, below + 1)]
        return below + 1 if miss[1] < miss[0] else below

    def target_fine(self, band, n):
        """Fine code, as a real number, at which the band reaches the target without drift."""
        fine = 63 - (self.t_ref / n - self.t_top - self.t_band * (255 - band)) / self.t_fine
        return fine if self.fine_sign > 0 else 63 - fine


def fit(f_band0_hz, f_band255_hz, fine_lsb_hz, t_lsb, ref_delay_lsb=14.0, **options):
    """Plant from a corner's figures: band 0 fine 0, band 255 fine 63, fine LSB at 4 GHz, TDC LSB."""
    for name, value in (("f_band0_hz", f_band0_hz), ("f_band255_hz", f_band255_hz),
                        ("fine_lsb_hz", fine_lsb_hz), ("t_lsb", t_lsb)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if f_band0_hz >= f_band255_hz:
        raise ValueError(f"band 0 ({f_band0_hz:.4g} Hz) must run below band 255 ({f_band255_hz:.4g} Hz)")

    # dT = -dF / F^2, taken at 4 GHz where the fine LSB is measured
    t_top = 1.0 / f_band255_hz
    t_fine = fine_lsb_hz / 4e9 ** 2
    t_band = (1.0 / f_band0_hz - t_top - 63 * t_fine) / 255
    if t_band <= 0:
        raise ValueError("the fine range alone spans the band range")
    return PlantParameters(t_top=t_top, t_band=t_band, t_fine=t_fine, t_lsb=t_lsb,
                           ref_delay=ref_delay_lsb * t_lsb, **options)


FIGURE_KEYS = {"f_band0_ghz", "f_band255_ghz", "fine_lsb_mhz", "tdc_lsb_ps"}
TIMING_KEYS = {"tdc_edge_to_valid_ps", "tdc_ready_delay_ps", "tdc_clear_to_valid_ps"}
OPTION_KEYS = {"ref_delay_lsb", "fine_sign", "starts", "about"}
WORD_POINT = 2 / 3             # the word is written this far from valid to ready


def from_figures(figures, **options):
    """Plant from a table of figures in GHz, MHz and ps, as the block benches print them."""
    missing = FIGURE_KEYS - set(figures)
    unknown = set(figures) - FIGURE_KEYS - TIMING_KEYS - OPTION_KEYS
    if missing or unknown:
        raise ValueError(f"plant figures: missing {sorted(missing)}, unknown {sorted(unknown)}")
    timing = TIMING_KEYS & set(figures)
    if timing and timing != TIMING_KEYS:
        raise ValueError(f"plant figures: TDC timing needs all of {sorted(TIMING_KEYS)}, not {sorted(timing)}")
    for key in FIGURE_KEYS | timing:
        if isinstance(figures[key], bool) or not isinstance(figures[key], (int, float)):
            raise ValueError(f"plant figure {key} must be a number, not {figures[key]!r}")
    settings = {key: figures[key] for key in ("ref_delay_lsb", "fine_sign", "starts") if key in figures}
    settings.update(options)
    parameters = fit(figures["f_band0_ghz"] * 1e9, figures["f_band255_ghz"] * 1e9,
                     figures["fine_lsb_mhz"] * 1e6, figures["tdc_lsb_ps"] * 1e-12, **settings)
    if not timing:
        return parameters

    # The bench's valid time is taken from the later pin edge and so holds the reference path,
    # which the plant puts in ref_delay.
    valid = figures["tdc_edge_to_valid_ps"] * 1e-12 - parameters.ref_delay
    if not valid > 0:
        raise ValueError(f"valid {figures['tdc_edge_to_valid_ps']} ps after the later pin edge comes "
                         f"before the reference delay of {parameters.ref_delay * 1e12:.1f} ps")
    ready = valid + figures["tdc_ready_delay_ps"] * 1e-12
    return replace(parameters, valid_delay=valid, word_delay=valid + WORD_POINT * (ready - valid),
                   ready_delay=ready, clear_delay=figures["tdc_clear_to_valid_ps"] * 1e-12)


def load_plants(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if not table:
        raise ValueError(f"{path}: no plant")
    return {name: from_figures(figures) for name, figures in table.items()}


# TDC

def johnson(position):
    """phase[15:0] of a ring position: low p bits set below 8, top 16 - p bits set from 8."""
    if not 0 <= position < RING_POSITIONS:
        raise ValueError(f"ring position {position} out of range")
    low = (1 << position) - 1 if position < 8 else (0xFF << (position - 8)) & 0xFF
    return ((~low & 0xFF) << 8) | low


STAGE3_LEAD = 4                # stage 3's counter advances at 11 to 12, four positions before stage 7's


def word_of(total, stage7_offset=0, stage3_offset=0):
    """count[4:0], stage3_count[4:0] and phase[15:0] of a running phase T (LSB).

    Each counter reads its own turns of T plus its offset in turns, which holds where it
    powered up and any turn it slipped.
    """
    total = int(total)
    count = (total // RING_POSITIONS + stage7_offset) % 32
    stage3_count = ((total + STAGE3_LEAD) // RING_POSITIONS + stage3_offset) % 32
    return count, stage3_count, johnson(total % RING_POSITIONS)


@dataclass
class Tdc:
    """Gated ring that runs while exactly one edge has arrived since the last clear."""

    t_lsb: float
    ring: float = 0.0          # running phase, LSB, never reset
    first: str | None = None
    started: float = 0.0
    seen: set = field(default_factory=set)
    conversion: int = 0
    stage7_offset: int = 0     # turns, where the counter powered up and the turns it slipped
    stage3_offset: int = 0
    slip_window: float = 0.0   # LSB either side of a counter's edge in which a stop slips it a turn
    slip_stages: tuple = (3, 7)
    slips: list = field(default_factory=list)   # (ring, stage) of each slip
    jump_pending: bool = False
    jumps: list = field(default_factory=list)   # (position before, position after) of each jump
    last_position: int | None = None

    def stop(self):
        """The ring has stopped: a counter whose edge lies within the slip window counts a turn.

        A pending jump waits for a stop that follows one on a counter's edge, and moves the ring
        on to the other counter's edge, so that no counter qualifies at both stops.
        """
        position = math.floor(self.ring) % RING_POSITIONS
        if self.jump_pending and self.last_position is not None:
            target = {15: 12, 0: 12, 11: 0, 12: 0}.get(self.last_position)
            if target is not None:
                self.ring += (target - position) % RING_POSITIONS
                self.jumps.append((self.last_position, target))
                self.jump_pending = False
                position = target
        self.last_position = position
        for stage, edge in ((7, 0.0), (3, RING_POSITIONS - STAGE3_LEAD)):
            if stage not in self.slip_stages:
                continue
            offset = (self.ring - edge) % RING_POSITIONS
            if min(offset, RING_POSITIONS - offset) < self.slip_window:
                self.slips.append((self.ring, stage))
                if stage == 7:
                    self.stage7_offset += 1
                else:
                    self.stage3_offset += 1

    def counts(self):
        """count, stage3_count and phase of the ring as it stands."""
        return word_of(math.floor(self.ring), self.stage7_offset, self.stage3_offset)

    def edge(self, kind, t):
        """Return the time of the later edge when this edge completes a conversion."""
        if kind in self.seen:
            return None
        self.seen.add(kind)
        if len(self.seen) == 1:
            self.first, self.started = kind, t
            return None
        self.ring += (t - self.started) / self.t_lsb
        self.stop()
        self.conversion += 1
        return t

    def clear(self, t):
        if len(self.seen) == 1:
            self.ring += (t - self.started) / self.t_lsb
            self.stop()
        self.seen.clear()
        self.first = None
        self.conversion += 1

    @property
    def early(self):
        return self.first == "fb"


# REFERENCE

@dataclass
class Reference:
    """250 MHz reference; edges at phase + k t_ref inside the running intervals."""

    t_ref: float = T_REF
    phase: float = 0.0         # fraction of a period
    running_from: float = 0.0
    stopped_at: float = math.inf

    def next_edge(self, t):
        """First edge at or after t, or None."""
        start = max(t, self.running_from)
        k = math.ceil((start / self.t_ref - self.phase) - 1e-9)
        edge = (k + self.phase) * self.t_ref
        return edge if edge < self.stopped_at else None

    def stop(self, t):
        self.stopped_at = t

    def restart(self, t, phase):
        self.phase = phase % 1.0
        self.running_from = t
        self.stopped_at = math.inf


# PLANT

@dataclass
class Codes:
    band: int | None
    fine: int | None
    p_sel: int | None
    s: int | None


class Plant:
    """Event-level DCO, divider, TDC and reference around the logic.

    pop() gives the next event; handle() applies it and returns the pin values to drive. The
    logic's outputs enter through read_codes(), called after every clk_dig rise and fb edge.
    """

    def __init__(self, parameters, reference=None, dco_start=1e-9, ring_start=0.0, n_start=14,
                 stage3_offset=0, slip_window=0.0, slip_stages=(3, 7)):
        self.parameters = parameters
        self.reference = reference or Reference(parameters.t_ref)
        self.tdc = Tdc(parameters.t_lsb, ring=ring_start, stage3_offset=stage3_offset, slip_window=slip_window,
                       slip_stages=tuple(slip_stages))
        self.queue = []
        self.sequence = 0
        self.band, self.fine, self.n = 128, 32, n_start
        self.read_band, self.read_fine = None, None
        self.p_sel, self.s = (n_start - 12) // 2, n_start % 2
        self.dco_period = None
        self.half = None
        self.unknown_codes = 0
        self.fb_times = []
        self.ref_times = []
        self.words = []            # (time, total, early) of each written word
        self.reference_epoch = 0
        if parameters.starts:
            self.push(dco_start, "fb")
        self.schedule_reference(0.0)

    def push(self, t, name, payload=None):
        self.sequence += 1
        heapq.heappush(self.queue, (t, self.sequence, name, payload))

    def peek(self):
        return self.queue[0][0] if self.queue else math.inf

    def pop(self):
        t, _, name, payload = heapq.heappop(self.queue)
        return t, name, payload

    # REFERENCE CONTROL
    def schedule_reference(self, t):
        edge = self.reference.next_edge(t)
        if edge is not None:
            self.push(edge, "ref", self.reference_epoch)

    def stop_reference(self, t):
        self.reference.stop(t)

    def restart_reference(self, t, phase):
        self.reference.restart(t, phase)
        self.reference_epoch += 1
        self.schedule_reference(t)

    # CODES
    def take_codes(self, codes, t):
        self.read_band, self.read_fine = codes.band, codes.fine
        for name in ("band", "fine", "p_sel", "s"):
            value = getattr(codes, name)
            if value is None:
                self.unknown_codes += 1
            else:
                setattr(self, name, value)
        self.dco_period = self.parameters.period(self.band, self.fine, t)

    # EVENTS
    def handle(self, t, name, payload, read_codes):
        p = self.parameters
        writes = {}
        if name == "ref":
            if payload != self.reference_epoch or t >= self.reference.stopped_at:
                return writes
            writes["ref"] = 1
            self.ref_times.append(t)
            self.push(t + p.t_ref / 2, "ref_fall")
            self.push(t + p.ref_delay, "tdc", "ref")
            self.schedule_reference(t + p.t_ref / 2)
        elif name == "ref_fall":
            writes["ref"] = 0
        elif name == "fb":
            # the divider takes p_sel and s for the period that starts here
            self.take_codes(read_codes(), t)
            self.n = 2 * (6 + self.p_sel) + self.s
            self.half = math.ceil(self.n / 2)
            self.fb_times.append(t)
            self.push(t + self.half * self.dco_period, "clk_rise")
            writes.update(self.tdc_edge("fb", t))
        elif name == "clk_rise":
            writes["clk_dig"] = 1
            self.push(t + 1e-12, "codes", t)
            self.push(t + p.clear_delay, "clear")
        elif name == "codes":
            rise = payload
            self.take_codes(read_codes(), rise)
            self.push(rise + self.dco_period, "clk_fall")
            self.push(rise + (self.n - self.half) * self.dco_period, "fb")
        elif name == "clk_fall":
            writes["clk_dig"] = 0
        elif name == "tdc":
            writes.update(self.tdc_edge(payload, t))
        elif name == "clear":
            self.tdc.clear(t)
            writes["valid"] = 0
            writes["ready"] = 0
        elif name in ("valid", "word", "ready"):
            conversion, word = payload
            if conversion == self.tdc.conversion:
                if name == "word":
                    count, stage3_count, phase = word[2]
                    writes.update(count=count, stage3_count=stage3_count, phase=phase, early=int(word[1]))
                    self.words.append((t, int(word[0]) % WORD_MODULUS, word[1]))
                else:
                    writes[name] = 1
        else:
            raise ValueError(f"unknown plant event {name!r}")
        return writes

    def tdc_edge(self, kind, t):
        later = self.tdc.edge(kind, t)
        if later is not None:
            p = self.parameters
            word = (math.floor(self.tdc.ring), self.tdc.early, self.tdc.counts())
            for name, delay in (("valid", p.valid_delay), ("word", p.word_delay), ("ready", p.ready_delay)):
                self.push(later + delay, name, (self.tdc.conversion, word))
        return {}

    # FIGURES
    def phase_error_lsb(self, fb_time):
        """Feedback edge against the set point, in TDC LSB: positive when the feedback lags."""
        p = self.parameters
        if not self.ref_times:
            return math.nan
        index = bisect.bisect_left(self.ref_times, fb_time)
        nearest = min(self.ref_times[max(index - 1, 0):index + 1], key=lambda edge: abs(edge - fb_time))
        return (fb_time - (nearest + p.ref_delay - SETPOINT_LSB * p.t_lsb)) / p.t_lsb
