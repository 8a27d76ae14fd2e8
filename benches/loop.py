import json
import math
import os
import resource
import subprocess
from pathlib import Path
from string import Template

import numpy as np

import measure
import spice
from blocks import dco, tdc

import model

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "decks"

F_REF = 250e6
T_REF = 1 / F_REF
P_SEL, S = 2, 0                 # N = 16, the top of the range
N = 2 * (6 + P_SEL) + S
CYCLES = 40                     # counted from the first conversion in LOCKED
STOPPED = 8                     # last periods without reference
LEAD_IN = 3                     # reference cycles while the logic leaves reset before LOCKED
STEP_ERROR_S = 60e-12
STEP_S = 2e-12
OPTIONS = "rshunt=1e10"         # trap besides; the TDC is measured with the same
SETPOINT_LSB = 16
WINDOW = (28, 32)               # cycles of the residual, counted from 1
RECOVERY_CYCLES = 30
FIT_PERIODS = 3.75              # feedback periods of the fixed-code run before its fine step
SWITCHED_PERIODS = 2.0          # and after it
REACH_LSB = 4                   # fine units taken on the measured slope
RESET_RELEASE_S = 0.2e-9
POR_FALL_S = 10e-12
BRIDGE_START_S = 1.6e-12        # first move of the bridged logic outputs
ALPHA_BITS = 16                 # fractional bits of alpha and rho in the RTL
FINE_FRACTION_BITS = 10
SOURCE_OHMS = 2000
EDGE_S = 20e-12
BLOCK_SUPPLIES = ("vdco", "vdiv", "vtdc", "vbias", "vout")

COSIM_INPUTS = (["ready", "valid", "early"] + [f"phase{bit}" for bit in range(15, -1, -1)]
                + [f"count{bit}" for bit in range(4, -1, -1)] + ["por", "rst_n", "clk_dig"])
COSIM_OUTPUTS = ([f"code{bit}" for bit in range(5, -1, -1)] + [f"err{bit}" for bit in range(10, -1, -1)]
                 + ["hold", "lor", "lock", "gate_clr", "gate_en", "bias_en", "s", "p_sel1", "p_sel0"]
                 + [f"fine{bit}" for bit in range(63, -1, -1)] + [f"band{bit}" for bit in range(7, -1, -1)])
TO_BLOCKS = set([f"fine{bit}" for bit in range(64)] + [f"band{bit}" for bit in range(8)]
                + ["p_sel0", "p_sel1", "s", "bias_en", "gate_en", "gate_clr"])
OBSERVED = [f"code{bit}" for bit in range(6)] + ["lor", "lock", "hold"]
NODES = (["ck_p", "out", "fb", "ref_pin", "clk_dig"] + [f"count{bit}" for bit in range(5)]
         + [f"phase{bit}" for bit in range(8)] + ["early", "valid", "ready"] + OBSERVED)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# DECK
def pwl(edges_s, high_s, vdd):
    edges = np.asarray(edges_s, dtype=float)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= high_s + EDGE_S):
        raise ValueError("reference edges must be finite, in order and apart by more than a pulse")
    points = [(0.0, 0.0)]
    for edge in edges_s:
        rise, fall = edge - EDGE_S / 2, edge + high_s - EDGE_S / 2
        points += [(rise, 0.0), (rise + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def initial_conditions(vdd):
    ring = {"ring0": 0, "ring1": vdd, "ring2": 0, "ck_p": vdd, "ring4": vdd, "ring5": 0,
            "ring6": vdd, "ck_n": 0}
    dco_nodes = " ".join(f"v({name if name.startswith('ck') else 'xdco.' + name})={level:g}"
                         for name, level in ring.items())
    return dco_nodes + " " + tdc.initial_state(vdd)


def fixed_codes(band, fine, vdd, switch_s):
    """Preset codes from sources, the fine code stepping from fine to fine + 1 at switch_s."""
    lines = []
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(8)}
    levels |= {f"fine{unit}": int(unit < fine) for unit in range(64) if unit != fine}
    levels |= {"p_sel0": P_SEL & 1, "p_sel1": P_SEL >> 1, "s": S, "gate_en": 0}
    # the logic's bridges start every output at 0 and raise it within the first 20 ps
    for name, level in levels.items():
        lines.append(f"V{name} {name}_src 0 pwl(0 0 {BRIDGE_START_S:.4g} 0 {BRIDGE_START_S + EDGE_S:.4g} {level * vdd:g})")
    # the bias enable rises as the logic raises it when the power-on pulse ends; the gate
    # stays cleared, as it does in the loop run until the second clk_dig edge
    rise, top = POR_FALL_S + EDGE_S, POR_FALL_S + 2 * EDGE_S
    lines.append(f"Vbias_en bias_en_src 0 pwl(0 0 {rise:.4g} 0 {top:.4g} {vdd:g})")
    lines.append(f"Vgate_clr gate_clr_src 0 {vdd:g}")
    lines.append(f"Vfine{fine} fine{fine}_src 0 pwl(0 0 {switch_s:.4g} 0 {switch_s + EDGE_S:.4g} {vdd:g})")
    for name in list(levels) + ["bias_en", "gate_clr", f"fine{fine}"]:
        lines.append(f"R{name} {name}_src {name} {SOURCE_OHMS}")
    return Template((DECKS / "loop_fixed.sp").read_text()).substitute(fixed_sources="\n".join(lines))


def logic_netlist(vvp, vdd):
    resistors = []
    driven, ideal = [], []
    for name in COSIM_OUTPUTS:
        driven.append(f"d_{name}")
        if name in TO_BLOCKS:
            ideal.append(f"{name}_drive")
            resistors.append(f"R{name} {name}_drive {name} {SOURCE_OHMS}")
        else:
            ideal.append(name)
            resistors.append(f"R{name} {name} 0 1meg")
    return Template((DECKS / "loop_logic.sp").read_text()).substitute(
        vvp=vvp, por_fall=f"{POR_FALL_S:.4g}", por_edge=f"{POR_FALL_S + EDGE_S:.4g}",
        reset_release=f"{RESET_RELEASE_S:.4g}", reset_edge=f"{RESET_RELEASE_S + EDGE_S:.4g}",
        inputs=" ".join(COSIM_INPUTS), digital_inputs=" ".join(f"d_{name}" for name in COSIM_INPUTS),
        digital_outputs=" ".join(driven), digital_driven=" ".join(driven), driven_ideal=" ".join(ideal),
        output_resistors="\n".join(resistors))


def deck(header, netlist, logic, ref_edges, stop_s, table, vdd, saved):
    return Template((DECKS / "loop.sp").read_text()).substitute(
        header=header, netlist=netlist, root=ROOT,
        ref_pwl=pwl(ref_edges, T_REF / 2, vdd),
        band_nodes=" ".join(f"band{bit}" for bit in range(8)),
        fine_nodes=" ".join(f"fine{unit}" for unit in range(64)),
        count_nodes=" ".join(f"count{bit}" for bit in range(5)),
        phase_nodes=" ".join(f"phase{bit}" for bit in range(16)),
        logic=logic, initial=initial_conditions(vdd), step=f"{STEP_S:.3g}", stop=f"{stop_s:.6g}", options=OPTIONS,
        table=table, saved=" ".join(saved))


def read(path, names):
    data = np.loadtxt(path, skiprows=1)
    header = Path(path).read_text().split("\n", 1)[0].split()
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise spice.SpiceError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(names)} vectors")
    if len(header) != len(names) + 1:
        raise spice.SpiceError(f"{path}: garbled header")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise spice.SpiceError(f"{path}: a value is not finite or time runs back")
    # ngspice can write a breakpoint twice; the later sample stands
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    return data[:, 0], columns


# FIT AT THE DECK'S OWN STEP AND LOADS
def fixed_run(folder, header, netlist, band, fine, vdd):
    """Loop deck with fixed codes: frequency at fine and fine + 1, and the feedback edges at fine."""
    switch = (FIT_PERIODS - 0.5) * T_REF
    stop = switch + SWITCHED_PERIODS * T_REF
    saved = ["v(ck_p)", "v(fb)"]
    table = folder / f"fixed_b{band}_f{fine}.txt"
    text = deck(header, netlist, fixed_codes(band, fine, vdd, switch), [], stop, table, vdd, saved)
    spice.run(text, folder, f"fixed_b{band}_f{fine}")
    time, columns = read(table, ["ck_p", "fb"])
    ck = measure.rising(time, columns["ck_p"], vdd / 2)
    fb = measure.rising(time, columns["fb"], vdd / 2)
    before = fb[fb < switch]
    if before.size < 3:
        raise spice.SpiceError(f"fixed-code run at fine {fine}: {before.size} feedback edges before the step")
    settled = ck[(ck > before[-2]) & (ck < switch)]
    after = ck[ck > switch + T_REF / 4]
    if settled.size < 12 or after.size < 20:
        raise spice.SpiceError(f"fixed-code run at fine {fine}: too few DCO edges")
    f_low = (settled.size - 1) / (settled[-1] - settled[0])
    f_high = (after.size - 1) / (after[-1] - after[0])
    return f_low, f_high, before


def deck_fit(folder, header, netlist, coarse, target_ghz, corner, cwire, vdd):
    """Band, fractional fine code and Hz per fine LSB at the deck's own step and loads.

    The block fit runs the DCO alone on ideal bias and loads; its band and code are moved by
    the ratio that the deck measures until the deck's own code lies inside the fine range.
    The fine bank is a row of equal units, so a code a few units from the measured pair is
    taken on its slope, and the feedback edges are moved to that code's frequency.
    """
    target = target_ghz * 1e9
    band, fine = coarse["band"], int(math.floor(coarse["fine"]))
    for _ in range(3):
        fine = min(max(fine, 0), 62)
        f_low, f_high, edges = fixed_run(folder, header, netlist, band, fine, vdd)
        slope = f_high - f_low
        fraction = (target - f_low) / slope
        preset = fine + fraction
        if -REACH_LSB <= fraction <= REACH_LSB + 1 and 0 <= preset < 63:
            running = f_low + slope * (math.floor(preset) - fine)
            return band, preset, slope, edges * f_low / running
        # scale the target of the block fit by the deck's ratio, then fit again
        codes = sorted(coarse["points"])
        block = np.interp(fine, codes, [coarse["points"][code] for code in codes]) * 1e9
        coarse = dco.fit(folder / "dco", corner, target_ghz * block / f_low, cwire, STEP_S * 1e12)
        band, fine = coarse["band"], int(math.floor(coarse["fine"]))
    raise spice.SpiceError(f"no preset found for {target_ghz} GHz at the deck's loads")


# FIGURES
def tdc_words(time, columns, clk_edges, vdd):
    """The TDC outputs as the logic samples them on clk_dig, with T differences as it takes them."""
    names = [f"count{bit}" for bit in range(5)] + [f"phase{bit}" for bit in range(8)] + ["early", "valid", "ready"]
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"no column for {', '.join(missing)}")
    if any(not np.all(np.isfinite(columns[name])) for name in names):
        raise ValueError("a TDC column is not finite")
    if np.any(np.asarray(clk_edges) < time[0]) or np.any(np.asarray(clk_edges) > time[-1]):
        raise ValueError("a clk_dig edge lies outside the waveform")
    words, previous = [], None
    for edge in clk_edges:
        sample = {name: float(np.interp(edge, time, columns[name])) > vdd / 2
                  for name in columns if name.startswith(("count", "phase", "early", "valid", "ready"))}
        count = sum(int(sample[f"count{bit}"]) << bit for bit in range(5))
        phase = sum(int(sample[f"phase{bit}"]) << bit for bit in range(8))
        position = tdc.position(phase)
        usable = sample["valid"] and sample["ready"] and position is not None
        total = 16 * count + position if usable else None
        word = (total - previous) % 512 if usable and previous is not None else None
        words.append({"time": edge, "word": word, "early": sample["early"], "usable": usable})
        previous = total
    return words


def sampled_codes(time, columns, clk_edges, vdd):
    """Integer fine code a quarter period after each clk_dig edge, clear of the bits' own edges."""
    times = np.asarray(clk_edges) + T_REF / 4
    times = times[times < time[-1]]
    codes = np.zeros(times.size, dtype=int)
    for bit in range(6):
        codes += (np.interp(times, time, columns[f"code{bit}"]) > vdd / 2).astype(int) << bit
    return times, codes


def analyse(table, setup, folder):
    """Figures of the loop run from its table of waveforms."""
    vdd, lock_s, t_lsb = setup["vdd"], setup["lock_s"], setup["t_lsb"]
    offset_fb, offset_ref = setup["offset_fb"], setup["offset_ref"]
    figures = {}
    time, columns = read(table, NODES + list(BLOCK_SUPPLIES))
    half = vdd / 2
    ref = measure.rising(time, columns["ref_pin"], half)
    fb = measure.rising(time, columns["fb"], half)
    ck = measure.rising(time, columns["ck_p"], half)
    out = measure.rising(time, columns["out"], half)
    clk = measure.rising(time, columns["clk_dig"], half)
    if ref.size != setup["references"]:
        raise spice.SpiceError(f"{ref.size} reference edges at the TDC pin, {setup['references']} sent")

    # CYCLES FROM LOCKED
    # Cycle 1 is the conversion read on the clk_dig edge that enters LOCKED.
    lock_edges = measure.rising(time, columns["lock"], half)
    if lock_edges.size == 0:
        raise spice.SpiceError("the logic never entered LOCKED")
    first_cycle = int(np.nonzero(ref < lock_edges[0])[0][-1])
    figures["lead_in_cycles"] = first_cycle
    # an early clk_dig pulse of the divider's start can bring LOCKED one cycle sooner
    present = ref[first_cycle:]
    if not CYCLES - STOPPED <= present.size <= CYCLES - STOPPED + 1:
        raise spice.SpiceError(f"{present.size} reference cycles from LOCKED, {CYCLES - STOPPED} planned")

    # PHASE
    paired = np.array([fb[np.argmin(abs(fb - edge))] for edge in present])
    phase = paired - present - lock_s                   # from the locked phase, positive when fb lags
    first, last = WINDOW
    figures["start_error_ps"] = phase[0] * 1e12
    figures["residual_phase_ps"] = abs(float(np.mean(phase[first - 1:last]))) * 1e12

    # CODE
    code_times, codes = sampled_codes(time, columns, clk[clk > present[0]], vdd)
    figures["correction_sign"] = measure.correction_sign(present, phase, code_times, codes.astype(float))
    change = np.nonzero(np.diff(codes) != 0)[0]
    before = paired[paired < code_times[change[0] + 1]] if change.size else paired
    if before.size >= 3:
        figures["start_error_ppm"] = (np.mean(np.diff(before)) / T_REF - 1) * 1e6

    # DIVIDER
    figures["divide_error"] = measure.divide_error(ck, fb[(fb > ck[0]) & (fb < ck[-1])], N)

    # TDC
    words = tdc_words(time, columns, clk, vdd)
    present_end = present[-1] + T_REF / 2
    signed, intervals = [], []
    for sample in words:
        if sample["word"] is None or sample["time"] > present_end:
            continue
        start = sample["time"] - T_REF
        edges_ref = ref[(ref > start) & (ref < sample["time"])]
        edges_fb = fb[(fb > start) & (fb < sample["time"])]
        if edges_ref.size != 1 or edges_fb.size != 1:
            raise spice.SpiceError(f"conversion read at {sample['time'] * 1e9:.3f} ns has no single edge pair")
        intervals.append(edges_ref[0] - edges_fb[0])
        # a reference-first word carries the other order's offset: move it onto the fb-first one
        signed.append(sample["word"] if sample["early"] else -sample["word"] + (offset_ref + offset_fb) / t_lsb)
    figures["tdc_sum_error_lsb"] = measure.tdc_running_sum(signed, intervals, t_lsb, offset_fb)
    figures["tdc_words_used"] = len(signed)
    figures["sign_flips"] = sum(1 for sample in words if sample["word"] is not None and not sample["early"]
                                and sample["time"] < present_end)

    # LOSS OF REFERENCE
    missing = present[-1] + T_REF
    lor_edges = measure.rising(time, columns["lor"], half)
    if lor_edges.size == 0:
        raise spice.SpiceError("the loss-of-reference flag never rose")
    figures["lor_flag_periods"] = (lor_edges[0] - missing) / T_REF
    held = out[out > missing]
    if held.size < 3:
        raise spice.SpiceError("the output stopped with the reference")
    figures["hold_error_pct"] = float(np.max(np.abs(np.diff(held) * N / T_REF - 1))) * 100

    # POWER
    power = 0.0
    for supply in BLOCK_SUPPLIES:
        power += measure.mean_power(time, columns[supply], np.full(time.size, vdd), present[1], present[-1])
    figures["power_mw"] = power * 1e3

    # MODEL
    loop_model = model.Loop(setup["alpha"], setup["rho"], t_lsb, setup["k_dco"], N * F_REF, T_REF)
    predicted = model.cycle_loop(loop_model, phase.size, setup["fine"], start_error_s=phase[0],
                                 start_word=setup["word"], setpoint_lsb=SETPOINT_LSB,
                                 tdc_offset_s=offset_fb, first_word_reloads=False)
    model_recovered = model.phase_recovered_s(predicted.phase_error_s, predicted.lock_s, RECOVERY_CYCLES)
    transistor_recovered = model.phase_recovered_s(phase, 0.0, RECOVERY_CYCLES)
    figures["recovered_ps"] = transistor_recovered * 1e12
    figures["model_recovered_ps"] = model_recovered * 1e12
    figures["model_error_pct"] = abs(model_recovered - transistor_recovered) / abs(transistor_recovered) * 100

    np.savetxt(Path(folder) / "phase_error_ps.txt",
               np.column_stack([np.arange(1, phase.size + 1), phase * 1e12,
                                (predicted.phase_error_s - predicted.lock_s) * 1e12]),
               fmt="%.4f", header="cycle transistor_ps model_ps")
    return figures


def run(folder, corner="tt", cwire=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = child_cpu()
    header, netlist = spice.environment(folder, corner, cwire)
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[corner]["vdd"]))
    figures = {}

    # TDC LSB AND OFFSET
    # At the deck's own step: the ring runs about 2.5% faster at 2 ps than at 5 ps.
    measured = tdc.gain(folder / "tdc", corner=corner, cwire=cwire, step_ps=STEP_S * 1e12, options=OPTIONS)
    t_lsb, offset_fb, offset_ref = (measured[name] * 1e-12 for name in ("lsb_ps", "offset_fb_ps", "offset_ref_ps"))
    lock_s = offset_fb - SETPOINT_LSB * t_lsb           # t_fb - t_ref at the pins at lock
    figures |= {"tdc_lsb_ps": t_lsb * 1e12, "tdc_offset_fb_first_ps": offset_fb * 1e12,
                "tdc_offset_ref_first_ps": offset_ref * 1e12, "tdc_stop_positions": measured["stop_positions"]}

    # DCO FIT
    coarse = dco.fit(folder / "dco", corner, N * F_REF / 1e9, cwire, STEP_S * 1e12)
    band, fine, k_dco, fb_fixed = deck_fit(folder / "fit", header, netlist, coarse, N * F_REF / 1e9,
                                         corner, cwire, vdd)
    figures |= {"preset_band": band, "preset_fine": fine, "k_dco_mhz": k_dco / 1e6}

    # GAINS AND PRESET
    alpha, rho = model.filter_gains(t_lsb, k_dco, N * F_REF, T_REF)
    alpha_code = round(alpha * 2 ** ALPHA_BITS)
    rho_code = round(rho * 2 ** ALPHA_BITS)
    word = round(fine * 2 ** FINE_FRACTION_BITS)
    figures |= {"alpha": alpha_code / 2 ** ALPHA_BITS, "rho": rho_code / 2 ** ALPHA_BITS}
    vvp = folder / "adpll.vvp"
    defines = {"PRESET_EN": "1'b1", "PRESET_BAND": f"8'd{band}", "PRESET_FINE": f"16'd{word}",
               "ALPHA": f"20'd{alpha_code}", "RHO": f"20'd{rho_code}", "P_SEL": f"2'd{P_SEL}", "S": f"1'b{S}"}
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "adpll_cosim"]
    command += [f"-D{name}={value}" for name, value in defines.items()]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise spice.SpiceError(f"iverilog failed: {compiled.stderr.strip()}")

    # REFERENCE
    # Placed on the feedback edges of the fixed-code run at the preset's integer code, which
    # the DCO keeps until the first correction. The logic leaves reset through its
    # synchronisers in the lead-in cycles and enters LOCKED with the 60 ps still standing.
    settled = np.arange(fb_fixed.size - 3, fb_fixed.size)
    anchor = float(np.mean(fb_fixed[settled] - T_REF * settled))
    figures["fit_edge_spread_ps"] = float(np.ptp(fb_fixed[settled] - T_REF * settled)) * 1e12
    ref_edges = [anchor + T_REF * cycle - lock_s - STEP_ERROR_S for cycle in range(LEAD_IN + CYCLES - STOPPED)]
    if ref_edges[0] < 2 * EDGE_S:
        raise spice.SpiceError("the first reference edge would come before the deck starts")
    stop = ref_edges[LEAD_IN] + CYCLES * T_REF

    # LOOP RUN
    saved = [f"v({name})" for name in NODES] + [f"i({name})" for name in BLOCK_SUPPLIES]
    table = folder / "loop_table.txt"
    begun = child_cpu()
    text = deck(header, netlist, logic_netlist(vvp, vdd), ref_edges, stop, table, vdd, saved)
    spice.run(text, folder, "loop")
    figures["loop_cpu_s"] = child_cpu() - begun
    setup = {"vdd": vdd, "lock_s": lock_s, "t_lsb": t_lsb, "offset_fb": offset_fb, "offset_ref": offset_ref,
             "references": len(ref_edges), "alpha": alpha_code / 2 ** ALPHA_BITS,
             "rho": rho_code / 2 ** ALPHA_BITS, "k_dco": k_dco, "fine": fine,
             "word": word / 2 ** FINE_FRACTION_BITS}
    (folder / "setup.json").write_text(json.dumps(setup, indent=1))
    figures |= analyse(table, setup, folder)
    figures["cpu_s"] = child_cpu() - started
    return figures
