import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.loop import Loop, bandwidth_3db_hz, phase_margin_deg, unity_gain_frequency_hz  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
T_REF = 4e-9
COLD_RUN_US = 10.2      # length of the logic bench's cold-start run after reset release
GAIN_FRACTION_BITS = 16
FINE_TOP = 63
DIVIDE_RATIOS = (12, 16)
BANDWIDTH_MHZ = (2.0, 4.0)


# TRUE LOOP GAIN AT THE CORNER

def lock_band(table, target_ghz):
    """Band measured at both fine ends whose range holds target_ghz, centred nearest to it, and its
    mean fine LSB in Hz, negative for a bank whose frequency falls as the fine code rises."""
    ends = {}
    for point in table:
        if point["fine"] in (0, FINE_TOP):
            ghz = float(point["ghz"])
            if not (np.isfinite(ghz) and ghz > 0):
                raise ValueError(f"band {point['band']} fine {point['fine']}: {ghz} GHz")
            ends.setdefault(int(point["band"]), {})[point["fine"]] = ghz
    holding = [band for band, pair in ends.items()
               if len(pair) == 2 and min(pair.values()) <= target_ghz <= max(pair.values())]
    if not holding:
        raise ValueError(f"no band measured at both fine ends holds {target_ghz} GHz")
    band = min(holding, key=lambda code: abs(ends[code][0] + ends[code][FINE_TOP] - 2 * target_ghz))
    low, high = ends[band][0], ends[band][FINE_TOP]
    if high == low:
        raise ValueError(f"band {band} has no fine range")
    return band, (high - low) * 1e9 / FINE_TOP


def loop_gain_product(table, t_lsb_s, n):
    """Feedback time step per reference cycle for one fine LSB, in TDC LSB, at N f_ref.

    The DCO gain is the band's mean fine LSB, which is what the loop sees over its fine
    range; the single-unit steps differ from it by a few percent.
    """
    if not (t_lsb_s > 0 and np.isfinite(t_lsb_s)):
        raise ValueError(f"TDC LSB {t_lsb_s}")
    f_dco = n / T_REF
    band, k_dco = lock_band(table, f_dco / 1e9)
    return T_REF * k_dco / f_dco / t_lsb_s, band, k_dco


# LOOP AFTER NORMALISATION

def normalised_loop(product, factor, alpha, rho):
    """Loop with the register gains times the factor that gain calibration set, on the true product.

    Loop takes the DCO gain and the TDC LSB apart, so the product is carried as a DCO gain over
    a nominal 4 GHz and a TDC LSB of one reference period times the gain over the frequency.
    """
    if not (factor > 0 and product > 0):
        raise ValueError(f"factor {factor}, product {product}: both must be positive")
    f_dco = 4e9
    k_dco = 1e6
    t_lsb = T_REF * k_dco / f_dco / product
    return Loop(alpha * factor, rho * factor, t_lsb, k_dco, f_dco, T_REF)


def loop_figures(loop):
    return {
        "bandwidth_mhz": unity_gain_frequency_hz(loop) / 1e6,
        "bandwidth_3db_mhz": bandwidth_3db_hz(loop) / 1e6,
        "phase_margin_deg": phase_margin_deg(loop),
    }


def least_margin(values, low, high):
    """The value nearest to either end of low..high, or farthest outside it."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError(f"values {values}")
    return min(values, key=lambda value: min(value - low, high - value))


# BENCH PART

def plant_figures(dco_values, tdc_values):
    """The figures the logic bench's plant is fitted to, from this corner's block benches.

    The plant spans the slowest band 0 point to the fastest band 255 point, which are band 0 at
    fine 0 and band 255 at fine 63 unless the fine bank is reversed. Its dead zone comes from the
    TDC's own timing at the corner.
    """
    return {
        "f_band0_ghz": dco_values["dco_band0_slowest_ghz"],
        "f_band255_ghz": dco_values["dco_band255_fastest_ghz"],
        "fine_lsb_mhz": dco_values["dco_fine_lsb_average_mhz"],
        "tdc_lsb_ps": tdc_values["tdc_lsb_ps"],
        "tdc_edge_to_valid_ps": tdc_values["tdc_edge_to_valid_ps"],
        "tdc_ready_delay_ps": tdc_values["tdc_ready_delay_ps"],
        "tdc_clear_to_valid_ps": tdc_values["tdc_clear_to_valid_ps"],
    }


def fine_sign(dco_values):
    sign = dco_values["dco_fine_sign"]
    if isinstance(sign, bool) or sign not in (1, -1):
        raise ValueError(f"fine polarity {sign!r} is neither +1 nor -1")
    return int(sign)


def cold_start(logic, plant, n, folder, sign=1):
    """The logic bench's cold start at N = n around the plant, with the fine polarity that the DCO
    bench measured. A reversed bank runs the same case with the plant's fine_sign set to -1."""
    if fine_sign({"dco_fine_sign": sign}) == 1:
        return logic.cold_start(plant, n, folder)
    case = {"name": f"cold_n{n}", "kind": "cold", "plant": "fitted", "n": n, "fine_sign": -1}
    figures = logic.Simulator(folder).run(case, plant)["figures"]
    return {key: figures.get(key, math.nan) for key in ("cold_start_us", "factor", "product", "band")}


def register_gains(path=ROOT / "rtl" / "adpll_logic.sv"):
    """Reset values of ALPHA and RHO as the RTL declares them, in fine LSB per TDC LSB."""
    text = Path(path).read_text()
    gains = []
    for name in ("RESET_ALPHA", "RESET_RHO"):
        found = re.search(rf"parameter\s+logic\s*\[19:0\]\s*{name}\s*=\s*20'd(\d+)", text)
        if not found:
            raise ValueError(f"{path}: no 20-bit decimal {name}")
        gains.append(int(found.group(1)) / 2 ** GAIN_FRACTION_BITS)
    return tuple(gains)


def measure(dco_figures, tdc_figures, cold_start, plant, alpha, rho):
    """Cold start of the RTL around the plant fitted at this corner, then the loop after normalisation.

    cold_start(plant, n) runs the logic bench's cold-start case and returns cold_start_us (NaN
    when it did not lock) and factor, the normalisation factor that the calibration set in that
    run. A start that does not lock is printed at the run's length, and gives no loop figures,
    so those rows fail for want of a figure.
    """
    table = dco_figures["table"]
    t_lsb = tdc_figures["tdc_lsb_ps"] * 1e-12
    per_n = {}
    for n in DIVIDE_RATIOS:
        start = cold_start(plant, n)
        locked = math.isfinite(start["cold_start_us"])
        if not locked:
            print(f"cold start at N = {n} did not lock within {COLD_RUN_US} us: {start}", flush=True)
        values = {"cold_start_us": float(start["cold_start_us"]) if locked else COLD_RUN_US}
        product, band, _ = loop_gain_product(table, t_lsb, n)
        values.update(product=product, band=band)
        for name in ("product", "band"):
            if start.get(name) is not None:
                values[f"logic_{name}"] = start[name]
        if locked:
            values["factor"] = float(start["factor"])
            values.update(loop_figures(normalised_loop(product, values["factor"], alpha, rho)))
        per_n[n] = values

    worst = {"cold_start_us": max(values["cold_start_us"] for values in per_n.values())}
    if all("factor" in values for values in per_n.values()):
        for name in ("bandwidth_mhz", "bandwidth_3db_mhz"):
            worst[name] = least_margin([values[name] for values in per_n.values()], *BANDWIDTH_MHZ)
        worst["phase_margin_deg"] = min(values["phase_margin_deg"] for values in per_n.values())
    for n, values in per_n.items():
        for name, value in values.items():
            worst[f"n{n}_{name}"] = value
    return worst
