import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("calibration", ROOT / "benches" / "blocks" / "calibration.py")
calibration = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(calibration)

# Register gains of the logic for the nominal product 3474 / 2^16 (2.4 MHz, zero at 0.45 MHz).
ALPHA = 72898 / 2 ** 16
RHO = 829 / 2 ** 16
NOMINAL = 3474 / 2 ** 16


def band_table(bands):
    """Bands given as {band: (GHz at fine 0, GHz at fine 63)}."""
    table = []
    for band, (low, high) in bands.items():
        table += [{"band": band, "fine": 0, "ghz": low}, {"band": band, "fine": 63, "ghz": high}]
    return table


# LOCK BAND

def test_lock_band_picks_the_centred_band():
    table = band_table({10: (3.96, 4.02), 11: (3.99, 4.05), 12: (4.01, 4.07)})
    band, k_hz = calibration.lock_band(table, 4.0)
    assert band == 10
    assert k_hz == pytest.approx(0.06e9 / 63)


def test_lock_band_is_the_same_in_either_order():
    bands = {11: (3.99, 4.05), 10: (3.97, 4.03)}
    forward = calibration.lock_band(band_table(bands), 4.0)
    backward = calibration.lock_band(list(reversed(band_table(bands))), 4.0)
    assert forward == backward
    assert forward[0] == 10


def test_lock_band_needs_a_band_that_holds_the_target():
    with pytest.raises(ValueError):
        calibration.lock_band(band_table({10: (3.90, 3.95)}), 4.0)


def test_lock_band_refuses_a_garbled_point():
    table = band_table({10: (3.97, 4.03)})
    table[1]["ghz"] = float("nan")
    with pytest.raises(ValueError):
        calibration.lock_band(table, 4.0)


def test_lock_band_needs_both_fine_ends():
    table = [{"band": 10, "fine": 0, "ghz": 3.97}]
    with pytest.raises(ValueError):
        calibration.lock_band(table, 4.0)


# PRODUCT

def test_product_of_the_nominal_blocks():
    # 0.607 MHz a fine LSB at 4 GHz and an 11.45 ps TDC LSB: 4 ns * 0.607 MHz / 4 GHz / 11.45 ps
    table = band_table({178: (3.99, 3.99 + 63 * 0.607e-3)})
    product, band, k_hz = calibration.loop_gain_product(table, 11.45e-12, 16)
    assert band == 178
    assert k_hz == pytest.approx(0.607e6)
    assert product == pytest.approx(0.053013, rel=1e-4)


def test_product_halves_with_a_doubled_lsb():
    table = band_table({178: (3.99, 3.99 + 63 * 0.607e-3)})
    single = calibration.loop_gain_product(table, 11.45e-12, 16)[0]
    double = calibration.loop_gain_product(table, 22.9e-12, 16)[0]
    assert double == pytest.approx(single / 2)


def test_product_at_three_gigahertz_uses_its_own_band():
    table = band_table({40: (2.98, 3.02), 178: (3.99, 4.03)})
    product, band, _ = calibration.loop_gain_product(table, 10e-12, 12)
    assert band == 40
    assert product == pytest.approx(4e-9 * (0.04e9 / 63) / 3e9 / 10e-12)


def test_product_refuses_a_bad_lsb():
    table = band_table({178: (3.99, 4.03)})
    for lsb in (0.0, -1e-12, float("nan")):
        with pytest.raises(ValueError):
            calibration.loop_gain_product(table, lsb, 16)


# LOOP AFTER NORMALISATION

def test_nominal_loop_meets_the_plan():
    figures = calibration.loop_figures(calibration.normalised_loop(NOMINAL, 1.0, ALPHA, RHO))
    assert figures["bandwidth_mhz"] == pytest.approx(2.40, abs=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(72.5, abs=0.2)
    assert figures["bandwidth_3db_mhz"] == pytest.approx(3.19, abs=0.02)


def test_factor_makes_up_for_a_low_product():
    low = calibration.loop_figures(calibration.normalised_loop(NOMINAL / 2, 1.0, ALPHA, RHO))
    mended = calibration.loop_figures(calibration.normalised_loop(NOMINAL / 2, 2.0, ALPHA, RHO))
    assert low["bandwidth_mhz"] < 1.5
    assert mended["bandwidth_mhz"] == pytest.approx(2.40, abs=0.01)


def test_normalised_loop_refuses_a_negative_factor():
    with pytest.raises(ValueError):
        calibration.normalised_loop(NOMINAL, -1.0, ALPHA, RHO)


@pytest.mark.parametrize("values, worst", [([2.5, 3.9], 3.9), ([3.9, 2.5], 3.9), ([2.2, 3.5], 2.2),
                                           ([3.5, 2.2], 2.2), ([1.9, 3.0], 1.9), ([3.0, 4.2], 4.2)])
def test_least_margin_in_both_orders(values, worst):
    assert calibration.least_margin(values, 2.0, 4.0) == worst


def test_least_margin_refuses_garbled_values():
    for values in ([], [math.nan, 3.0]):
        with pytest.raises(ValueError):
            calibration.least_margin(values, 2.0, 4.0)


# BENCH PART

def corner_table():
    return band_table({40: (2.99, 2.99 + 63 * 0.3e-3), 178: (3.99, 3.99 + 63 * 0.607e-3)})


def test_measure_takes_the_worst_of_both_ratios():
    starts = {12: {"cold_start_us": 6.5, "factor": 1.0}, 16: {"cold_start_us": 7.5, "factor": 1.0}}
    found = calibration.measure({"table": corner_table()}, {"tdc_lsb_ps": 11.45},
                                lambda plant, n: starts[n], {}, ALPHA, RHO)
    assert found["cold_start_us"] == 7.5
    assert found["n16_bandwidth_mhz"] == pytest.approx(2.40, abs=0.01)
    assert found["n12_bandwidth_mhz"] < 1.9
    assert found["bandwidth_mhz"] == found["n12_bandwidth_mhz"]
    assert found["phase_margin_deg"] == min(found["n12_phase_margin_deg"], found["n16_phase_margin_deg"])


def test_measure_gives_no_loop_figures_without_lock():
    starts = {12: {"cold_start_us": 6.5, "factor": 1.0}, 16: {"cold_start_us": math.nan, "factor": math.nan}}
    found = calibration.measure({"table": corner_table()}, {"tdc_lsb_ps": 11.45},
                                lambda plant, n: starts[n], {}, ALPHA, RHO)
    assert found["cold_start_us"] == calibration.COLD_RUN_US
    assert "bandwidth_mhz" not in found
    assert "phase_margin_deg" not in found


def test_plant_figures_take_the_right_block_figures():
    dco = {"dco_low_ghz": 2.19, "dco_high_ghz": 6.23, "dco_band0_slowest_ghz": 2.19,
           "dco_band255_fastest_ghz": 6.23, "dco_fine_lsb_average_mhz": 0.607, "dco_fine_lsb_mhz": 0.636,
           "dco_fine_sign": 1}
    tdc = {"tdc_lsb_ps": 11.7, "tdc_edge_to_valid_ps": 210.0, "tdc_ready_delay_ps": 480.0,
           "tdc_clear_to_valid_ps": 35.0, "tdc_offset_ps": 3.0}
    plant = calibration.plant_figures(dco, tdc)
    assert plant == {"f_band0_ghz": 2.19, "f_band255_ghz": 6.23, "fine_lsb_mhz": 0.607, "tdc_lsb_ps": 11.7,
                     "tdc_edge_to_valid_ps": 210.0, "tdc_ready_delay_ps": 480.0, "tdc_clear_to_valid_ps": 35.0}


def test_plant_figures_need_the_tdc_timing():
    dco = {"dco_band0_slowest_ghz": 2.19, "dco_band255_fastest_ghz": 6.23, "dco_fine_lsb_average_mhz": 0.607}
    with pytest.raises(KeyError):
        calibration.plant_figures(dco, {"tdc_lsb_ps": 11.7, "tdc_edge_to_valid_ps": 210.0,
                                        "tdc_ready_delay_ps": 480.0})


def test_plant_of_a_reversed_bank_spans_its_slowest_and_fastest_points():
    # band 0 at fine 63 is the slowest point and band 255 at fine 0 the fastest
    dco = {"dco_low_ghz": 2.21, "dco_high_ghz": 6.18, "dco_band0_slowest_ghz": 2.19,
           "dco_band255_fastest_ghz": 6.23, "dco_fine_lsb_average_mhz": 0.607, "dco_fine_sign": -1}
    tdc = {"tdc_lsb_ps": 11.7, "tdc_edge_to_valid_ps": 210.0, "tdc_ready_delay_ps": 480.0,
           "tdc_clear_to_valid_ps": 35.0}
    plant = calibration.plant_figures(dco, tdc)
    assert (plant["f_band0_ghz"], plant["f_band255_ghz"]) == (2.19, 6.23)
    assert calibration.fine_sign(dco) == -1


@pytest.mark.parametrize("sign", [0, 2, True, 1.5, None])
def test_fine_sign_refuses_anything_but_one_or_minus_one(sign):
    with pytest.raises(ValueError):
        calibration.fine_sign({"dco_fine_sign": sign})


def test_cold_start_passes_a_reversed_bank_to_the_plant():
    class Logic:
        def __init__(self):
            self.calls = []

        def cold_start(self, plant, n, folder):
            self.calls.append(("forward", n))
            return {"cold_start_us": 7.0}

        def Simulator(self, folder):
            calls = self.calls

            class Run:
                def run(self, case, plant):
                    calls.append((case["kind"], case["fine_sign"], case["n"]))
                    return {"figures": {"factor": 1.0}}
            return Run()

    logic = Logic()
    assert calibration.cold_start(logic, {}, 12, "unused", 1) == {"cold_start_us": 7.0}
    found = calibration.cold_start(logic, {}, 16, "unused", -1)
    assert logic.calls == [("forward", 12), ("cold", -1, 16)]
    assert math.isnan(found["cold_start_us"]) and found["factor"] == 1.0


def test_lock_band_of_a_reversed_bank_has_a_negative_gain():
    table = band_table({10: (4.02, 3.96), 11: (4.05, 3.99)})
    band, k_hz = calibration.lock_band(table, 4.0)
    assert band == 10
    assert k_hz == pytest.approx(-0.06e9 / 63)


def test_register_gains_read_the_rtl(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("  parameter logic [19:0] RESET_ALPHA        = 20'd72898,  // 1.11\n"
                      "  parameter logic [19:0] RESET_RHO          = 20'd829,\n")
    alpha, rho = calibration.register_gains(source)
    assert alpha == pytest.approx(1.11234, abs=1e-5)
    assert rho == pytest.approx(0.012650, abs=1e-6)


def test_register_gains_refuse_a_missing_gain(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("  parameter logic [19:0] RESET_ALPHA = 20'd72898,\n")
    with pytest.raises(ValueError):
        calibration.register_gains(source)


def test_register_gains_of_the_product_rtl():
    alpha, rho = calibration.register_gains()
    assert 0 < rho < alpha
