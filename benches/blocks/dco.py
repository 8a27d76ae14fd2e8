import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "decks" / "dco.sp"
DCO = ROOT / "spice" / "dco.sp"

IBIAS = 20e-6           # A, bias block's nominal current into the ibias pin
SOURCE_OHMS = 2000      # control drivers of the logic
BANDS = 256
FINE_TOP = 63
SKIP = 2                # cycles dropped while the ring leaves its .ic state
SETTLE_CYCLES = 12      # about 4 ns at the middle band, for the tail level
CYCLES = 5              # cycles measured
STEPS_PER_CYCLE = 50    # the time step follows the guess, and points that are compared share a guess
LOOP_RANGE_GHZ = (3.0, 4.0)
CENTRE_GHZ = 4.0
UNIT_STEPS = range(28, 36)  # eight single-unit steps, one on each ring node


class DcoBench:
    """One corner and wire load: runs tuning points and keeps every result."""

    def __init__(self, folder, corner="tt", cwire=None, step_ps=None):
        self.folder = Path(folder)
        self.corner = corner
        self.cwire = cwire
        self.step_ps = step_ps
        self.vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[corner]["vdd"]))
        self.header, self.netlist = spice.environment(self.folder, corner, cwire)
        self.points = {}
        self.tail = None
        self.cpu_start = self.cpu()

    @staticmethod
    def cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def cpu_seconds(self):
        return self.cpu() - self.cpu_start

    def controls(self, band, fine):
        lines = []
        for bit in range(8):
            level = self.vdd if (band >> bit) & 1 else 0.0
            lines.append(f"Vband{bit} drive_band{bit} 0 {level}")
            lines.append(f"Rband{bit} drive_band{bit} band{bit} {SOURCE_OHMS}")
        for unit in range(FINE_TOP + 1):
            level = self.vdd if unit < fine else 0.0
            lines.append(f"Vfine{unit} drive_fine{unit} 0 {level}")
            lines.append(f"Rfine{unit} drive_fine{unit} fine{unit} {SOURCE_OHMS}")
        return "\n".join(lines)

    def nodeset(self, band):
        values = []
        for bit in range(8):
            level = self.vdd if (band >> bit) & 1 else 0.0
            values.append(f"v(xdco.line{bit})={level:g} v(xdco.xdriver{bit}.inverted)={self.vdd - level:g}")
        return "\n".join(".nodeset " + value for value in values)

    def deck(self, band, fine, guess_ghz, cycles, steps_per_cycle, skip=SKIP):
        period = 1e-9 / guess_ghz
        step = self.step_ps * 1e-12 if self.step_ps else period / steps_per_cycle
        stop = (skip + cycles + 1) * period / 0.85
        values = {
            "@HEADER@": str(self.header), "@NETLIST@": str(self.netlist), "@DCO@": str(DCO),
            "@IBIAS@": f"{IBIAS:g}", "@CONTROLS@": self.controls(band, fine), "@NODESET@": self.nodeset(band),
            "@STEP@": f"{step:.4g}", "@STOP@": f"{stop:.4g}", "@HALF@": f"{self.vdd / 2:.4g}",
            "@SKIP@": str(skip), "@LAST@": str(skip + cycles), "@LASTFALL@": str(skip + cycles),
            "@CYCLES@": str(cycles), "@VDD@": f"{self.vdd:.4g}", "@TAIL@": f"{self.tail:.4g}",
        }
        text = DECK.read_text()
        for key, value in values.items():
            text = text.replace(key, value)
        return text

    def settle_tail(self):
        """Run the middle band long once and keep the tail's running level for every later start."""
        self.tail = 0.06
        deck = self.deck(BANDS // 2, 32, 3.0, CYCLES, STEPS_PER_CYCLE, skip=SETTLE_CYCLES)
        text = spice.run(deck, self.folder, f"dco_{self.corner}_settle")
        self.tail = spice.figures(text)["tail_v"]

    def simulate(self, band, fine, guess_ghz, cycles, steps_per_cycle, name):
        if self.tail is None:
            self.settle_tail()
        try:
            text = spice.run(self.deck(band, fine, guess_ghz, cycles, steps_per_cycle), self.folder, name)
        except spice.SpiceError:
            # a ring much slower than its guess runs out of cycles, so it is run again at twice the length
            if "out of interval" not in (self.folder / f"{name}.log").read_text(errors="replace"):
                raise
            guess_ghz *= 0.5
            text = spice.run(self.deck(band, fine, guess_ghz, cycles, steps_per_cycle), self.folder, name)
        found = spice.figures(text)
        for figure in ("frequency_ghz", "duty_pct", "power_mw"):
            if figure not in found or not np.isfinite(found[figure]):
                raise spice.SpiceError(f"{name}: no {figure} in the log")
        if not 0.3 < found["frequency_ghz"] < 20 or not 0 < found["duty_pct"] < 100:
            raise spice.SpiceError(f"{name}: implausible result {found}")
        found["guess_ghz"] = guess_ghz
        return found

    def point(self, band, fine, guess_ghz):
        key = (band, fine)
        if key not in self.points:
            name = f"dco_{self.corner}_b{band}_f{fine}"
            self.points[key] = self.simulate(band, fine, guess_ghz, CYCLES, STEPS_PER_CYCLE, name)
        return self.points[key]

    def ghz(self, band, fine, guess_ghz):
        return self.point(band, fine, guess_ghz)["frequency_ghz"]

    def table(self):
        """Measured frequency in GHz by (band, fine)."""
        return {key: values["frequency_ghz"] for key, values in self.points.items()}


def lookup(table, band, fine):
    """Measured GHz of one tuning point, checked."""
    if (band, fine) not in table:
        raise ValueError(f"band {band} at fine {fine} was not measured")
    ghz = table[(band, fine)]
    if not (np.isfinite(ghz) and ghz > 0):
        raise ValueError(f"band {band} at fine {fine}: {ghz} GHz")
    return ghz


def band_model(table, fine=0):
    """Fit 1/f against the capacitance left switched in, from the measured points at one fine code."""
    codes = sorted(band for band, code in table if code == fine)
    if len(codes) < 2:
        raise ValueError(f"{len(codes)} bands measured at fine {fine}, the band model needs two")
    inverse = [1 / lookup(table, band, fine) for band in codes]
    added = [BANDS - 1 - band for band in codes]
    degree = min(2, len(codes) - 1)
    polynomial = np.polyfit(added, inverse, degree)
    return lambda band: 1 / np.polyval(polynomial, BANDS - 1 - np.asarray(band, dtype=float))


def anchors(bench, codes):
    """Measure the given bands at fine 0, the top band first, each guess from those before it."""
    top = bench.ghz(BANDS - 1, 0, 7.0)
    for band in sorted(codes, reverse=True):
        if (band, 0) in bench.points:
            continue
        known = [code for code, fine in bench.points if fine == 0]
        if len(known) >= 2:
            guess = float(band_model(bench.table())(band))
        else:
            guess = top / (1 + 2.2 * (BANDS - 1 - band) / (BANDS - 1))
        bench.ghz(band, 0, guess)


def fine_ratio(bench, band, guess_ghz):
    return bench.ghz(band, FINE_TOP, guess_ghz) / bench.ghz(band, 0, guess_ghz) - 1


def loop_window(bench, low_ghz, high_ghz, margin=2):
    """Bands whose fine range reaches low_ghz to high_ghz, each measured at both fine ends."""
    model = band_model(bench.table())
    predicted = model(np.arange(BANDS))
    near = int(np.argmin(abs(predicted - high_ghz)))
    ratio = fine_ratio(bench, near, float(predicted[near]))
    reach = np.where((predicted * (1 + ratio) >= low_ghz) & (predicted <= high_ghz))[0]
    first = max(0, int(reach.min()) - margin)
    last = min(BANDS - 1, int(reach.max()) + margin)

    def both_ends(band):
        guess = float(model(band))
        return bench.ghz(band, 0, guess), bench.ghz(band, FINE_TOP, guess)

    for band in range(first, last + 1):
        both_ends(band)

    # widen until a measured band lies wholly outside the range at each end
    while last < BANDS - 1 and both_ends(last)[0] <= high_ghz:
        last += 1
        both_ends(last)
    while first > 0 and both_ends(first)[1] >= low_ghz:
        first -= 1
        both_ends(first)
    return list(range(first, last + 1))


def band_range(table, band):
    return lookup(table, band, 0), lookup(table, band, FINE_TOP)


def reaching(table, bands, low_ghz, high_ghz):
    """Bands whose fine range meets low_ghz to high_ghz."""
    return [band for band in bands
            if band_range(table, band)[1] >= low_ghz and band_range(table, band)[0] <= high_ghz]


def overlap_pct(ranges):
    """Least overlap of two bands adjacent in frequency, as a share of the narrower fine range."""
    ordered = sorted(ranges, key=lambda pair: pair[0])
    if len(ordered) < 2:
        raise ValueError("overlap needs at least two bands")
    if not np.all(np.isfinite(np.array(ordered, dtype=float))):
        raise ValueError("NaN or infinity among the band ranges")
    worst = None
    for (low_start, low_end), (high_start, high_end) in zip(ordered, ordered[1:]):
        narrower = min(low_end - low_start, high_end - high_start)
        if narrower <= 0:
            raise ValueError("a band with no fine range")
        share = 100 * (low_end - high_start) / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def fine_range_steps(table, bands):
    """Least fine range in band steps, each band against the band above it."""
    if len(bands) < 2:
        raise ValueError("the fine range in band steps needs two adjacent bands")
    least = None
    for band in bands[:-1]:
        start, end = band_range(table, band)
        step = lookup(table, band + 1, 0) - start
        if not step > 0:
            raise ValueError(f"band {band + 1} is not above band {band}")
        ratio = (end - start) / step
        least = ratio if least is None else min(least, ratio)
    return least


def band_steps_pct(table, pairs):
    """Frequency step in % at fine 0 from the lower to the upper band of each pair."""
    if not pairs:
        raise ValueError("no band pair")
    return [100 * (lookup(table, upper, 0) / lookup(table, lower, 0) - 1) for lower, upper in pairs]


def centre_bands(table, bands, ghz):
    """Bands whose fine range holds ghz, and of them the one centred nearest to it."""
    centre = [band for band in bands if band_range(table, band)[0] <= ghz <= band_range(table, band)[1]]
    if not centre:
        return [], None
    home = min(centre, key=lambda band: abs(sum(band_range(table, band)) / 2 - ghz))
    return centre, home


def fine_lsb(table, centre, unit_ghz):
    """Fine LSB figures in MHz from the full ranges of the centre bands and single-unit steps."""
    if not centre:
        raise ValueError("no centre band")
    for fine in range(UNIT_STEPS.start, UNIT_STEPS.stop + 1):
        if fine not in unit_ghz or not (np.isfinite(unit_ghz[fine]) and unit_ghz[fine] > 0):
            raise ValueError(f"no usable single-unit point at fine {fine}")
    average = max((band_range(table, band)[1] - band_range(table, band)[0]) / FINE_TOP for band in centre)
    steps = [unit_ghz[fine + 1] - unit_ghz[fine] for fine in UNIT_STEPS]
    return {
        "dco_fine_lsb_mhz": 1e3 * max(average, max(steps)),
        "dco_fine_lsb_average_mhz": 1e3 * average,
        "dco_fine_lsb_largest_mhz": 1e3 * max(steps),
        "dco_fine_lsb_smallest_mhz": 1e3 * min(steps),
    }


def measure(folder, corner="tt", cwire=None, plot=False):
    bench = DcoBench(folder, corner, cwire)

    # RANGE ENDS
    anchors(bench, [BANDS - 1, 224, 192, 128, 64, 0])
    low = bench.ghz(0, 0, 2.0)
    band0_f32 = bench.ghz(0, 32, bench.points[(0, 0)]["guess_ghz"])
    top_guess = bench.points[(BANDS - 1, 0)]["guess_ghz"]
    high_f32 = bench.ghz(BANDS - 1, 32, top_guess)
    high = bench.ghz(BANDS - 1, FINE_TOP, top_guess)

    # LOOP WINDOW
    window = loop_window(bench, *LOOP_RANGE_GHZ)
    table = bench.table()
    overlap = overlap_pct([band_range(table, band) for band in reaching(table, window, *LOOP_RANGE_GHZ)])
    fine_steps = fine_range_steps(table, window)

    # BAND STEPS
    bench.ghz(1, 0, bench.points[(0, 0)]["guess_ghz"])
    bench.ghz(BANDS - 2, 0, top_guess)
    pairs = [(0, 1), (BANDS - 2, BANDS - 1)] + list(zip(window, window[1:]))
    steps = band_steps_pct(bench.table(), pairs)

    # FINE BANK AT 4 GHZ
    table = bench.table()
    centre, home = centre_bands(table, window, CENTRE_GHZ)
    if not centre:
        raise spice.SpiceError(f"{corner}: no band reaches {CENTRE_GHZ} GHz")
    start, end = band_range(table, home)
    fine_points = {}
    for fine in range(UNIT_STEPS.start, UNIT_STEPS.stop + 1):
        name = f"dco_{corner}_b{home}_f{fine}_unit"
        fine_points[fine] = bench.simulate(home, fine, (start + end) / 2, 2 * CYCLES, 2 * STEPS_PER_CYCLE, name)
    lsb = fine_lsb(table, centre, {fine: values["frequency_ghz"] for fine, values in fine_points.items()})
    at_centre = fine_points[32]

    figures = {
        "dco_tail_v": bench.tail,
        "dco_low_ghz": low,
        "dco_high_ghz": high,
        "dco_band0_f32_ghz": band0_f32,
        "dco_band255_f32_ghz": high_f32,
        "dco_overlap_pct": overlap,
        "dco_fine_range_steps": fine_steps,
        **lsb,
        "dco_centre_band": home,
        "dco_duty_pct": at_centre["duty_pct"],
        "dco_power_mw": at_centre["power_mw"],
        "dco_band_step_min_pct": min(steps),
        "dco_band_step_max_pct": max(steps),
        "dco_window_first_band": window[0],
        "dco_window_last_band": window[-1],
        "dco_runs": len(bench.points) + len(fine_points),
        "dco_cpu_s": bench.cpu_seconds(),
    }
    table = [{"band": band, "fine": fine, "ghz": values["frequency_ghz"]}
             for (band, fine), values in sorted(bench.points.items())]
    table += [{"band": home, "fine": fine, "ghz": values["frequency_ghz"]} for fine, values in sorted(fine_points.items())]
    with open(bench.folder / f"dco_table_{corner}.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["band", "fine", "ghz"])
        writer.writeheader()
        writer.writerows(table)
    if plot:
        draw(bench, window, bench.folder / f"dco_tuning_{corner}.png")
    figures["table"] = table
    return figures


def draw(bench, window, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (whole, detail) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    for axis, bands in ((whole, sorted({band for band, _ in bench.points})), (detail, window)):
        for fine, colour in ((0, "tab:blue"), (FINE_TOP, "tab:red")):
            codes = [band for band in bands if (band, fine) in bench.points]
            axis.plot(codes, [bench.points[(band, fine)]["frequency_ghz"] for band in codes],
                      ".-" if axis is whole and fine == 0 else ".", color=colour, markersize=3, linewidth=0.8,
                      label=f"fine {fine}")
        axis.set_xlabel("band code")
        axis.grid(alpha=0.3)
    whole.set_ylabel("frequency (GHz)")
    for limit in LOOP_RANGE_GHZ:
        detail.axhline(limit, color="grey", linewidth=0.6)
    whole.legend(fontsize=7)
    whole.set_title(title or f"{bench.corner}, all measured bands", fontsize=8)
    detail.set_title("bands reaching 3.0 to 4.0 GHz", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def tuning_points(codes, ghz):
    codes, ghz = np.asarray(codes, dtype=float), np.asarray(ghz, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes.shape != ghz.shape:
        raise ValueError("tuning points need codes and frequencies of one equal length, at least two")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(ghz)) and np.all(ghz > 0)):
        raise ValueError("NaN, infinity or a non-positive frequency among the tuning points")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("fine codes are not strictly increasing")
    return codes, ghz


def segment_slope(codes, ghz, segment):
    slope = (ghz[segment + 1] - ghz[segment]) / (codes[segment + 1] - codes[segment])
    if not slope > 0:
        raise ValueError(f"frequency does not rise from fine {codes[segment]:g} to {codes[segment + 1]:g}")
    return slope


def fine_code(codes, ghz, target_ghz):
    """Fractional fine code that gives target_ghz, linear between measured codes, None outside them."""
    codes, ghz = tuning_points(codes, ghz)
    if not ghz[0] <= target_ghz <= ghz[-1]:
        return None
    segment = next(index for index in range(codes.size - 1) if target_ghz <= ghz[index + 1])
    return float(codes[segment] + (target_ghz - ghz[segment]) / segment_slope(codes, ghz, segment))


def fine_gain(codes, ghz, fine):
    """GHz per fine LSB on the measured segment that holds fine."""
    codes, ghz = tuning_points(codes, ghz)
    segment = min(int(np.searchsorted(codes[1:-1], fine, side="left")), codes.size - 2)
    return float(segment_slope(codes, ghz, segment))


def fit(folder, corner, target_ghz, cwire=None, step_ps=None):
    """Band and fractional fine code that give target_ghz, linear between measured fine points."""
    bench = DcoBench(folder, corner, cwire, step_ps)
    anchors(bench, [BANDS - 1, 192, 128, 0])
    model = band_model(bench.table())
    predicted = model(np.arange(BANDS))
    ratio = fine_ratio(bench, int(np.argmin(abs(predicted - target_ghz))), target_ghz)
    codes = (0, 32, FINE_TOP)

    def solve(band):
        guess = float(model(band))
        ghz = [bench.ghz(band, fine, guess) for fine in codes]
        return fine_code(codes, ghz, target_ghz), ghz

    # walk to a band that holds the target, then try the neighbour if the code sits near an end
    band = int(np.argmin(abs(predicted * (1 + ratio / 2) - target_ghz)))
    tried = {}
    while band not in tried:
        tried[band] = solve(band)
        fine, ghz = tried[band]
        if fine is not None:
            break
        if target_ghz < ghz[0] and band > 0:
            band -= 1
        elif target_ghz > ghz[-1] and band < BANDS - 1:
            band += 1
    if tried[band][0] is None:
        raise spice.SpiceError(f"{corner}: {target_ghz} GHz lies outside every band tried")
    fine = tried[band][0]
    neighbour = band + 1 if fine > 3 * FINE_TOP / 4 else band - 1 if fine < FINE_TOP / 4 else None
    if neighbour is not None and 0 <= neighbour < BANDS:
        tried[neighbour] = solve(neighbour)
        if tried[neighbour][0] is not None and abs(tried[neighbour][0] - 32) < abs(fine - 32):
            band = neighbour
    fine, ghz = tried[band]
    return {"band": band, "fine": float(fine), "hz_per_lsb": fine_gain(codes, ghz, fine) * 1e9,
            "points": dict(zip(codes, ghz)), "cpu_s": bench.cpu_seconds()}


def main():
    parser = argparse.ArgumentParser(description="DCO tuning bench")
    parser.add_argument("folder")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--fit", type=float, metavar="GHZ")
    arguments = parser.parse_args()
    if arguments.fit:
        print(fit(arguments.folder, arguments.corner, arguments.fit, arguments.cwire))
        return
    figures = measure(arguments.folder, arguments.corner, arguments.cwire, arguments.plot)
    for name, value in figures.items():
        if name != "table":
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
