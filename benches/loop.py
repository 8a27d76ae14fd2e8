import json
import math
import multiprocessing
import os
import resource
import subprocess
from concurrent.futures import ProcessPoolExecutor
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
N_DEFAULT = 16
N_RANGE = (12, 16)
CYCLES = 40                     # counted from the first conversion in LOCKED
STOPPED = 8                     # last periods without reference
LEAD_IN = 3                     # reference cycles while the logic leaves reset before LOCKED
FIRST_REFERENCE_S = 0.2e-9      # earliest lead-in reference edge
STEP_ERROR_S = 60e-12
START_TOLERANCE_S = 5e-12
STEP_S = 2e-12
OPTIONS = "rshunt=1e10"         # trap besides; the TDC is measured with the same
# Ways to the operating point, tried in turn: linear solver and the seed of ibias. Sparse 1.3
# and KLU meet singular pivots at the band drivers' and varactors' inner nodes at different
# codes and corners, and either gives the same solution where it converges.
START_ATTEMPTS = (("", 0.0), ("klu", 0.0), ("", 0.45), ("klu", 0.45))
# A run that stalls with "Timestep too small" goes once more with a bleed resistor on the bench
# supply. Between reference edges that supply carries only leakage, so Newton's test on its
# branch current is held to the absolute 1 pA; 70 uA through the bleed makes the relative test
# hold there. The source is ideal, so no node voltage of the deck moves.
BLEED_OHMS = 10e3
STALL = "timestep too small"
SETPOINT_LSB = tdc.LOCK_SETPOINT_LSB
WINDOW = (28, 32)               # cycles of the residual, counted from 1
RECOVERY_CYCLES = 30
TRACK_CYCLES = 15               # cycles of the printed RMS difference of the two phase tracks
SWITCH_S = 3.5 * T_REF + 0.5e-9 # fine step of the fixed-code run, after the fb edge of cycle 1
SWITCH_SETTLE_S = T_REF / 4
SWITCHED_S = T_REF
FINE_STEP = 4                   # fine units switched on at SWITCH_S
PROBE_S = SWITCH_S + SWITCH_SETTLE_S + T_REF / 2   # reference edge of the fixed-code run, after LOCKED
SETTLED_PPM = 2000              # fb period that ends on cycle 1 within this of the DCO's own
REACH_LSB = 6                   # fine units taken on the measured slope
RESET_RELEASE_S = 0.2e-9
POR_FALL_S = 10e-12
ALPHA_BITS = 16                 # fractional bits of alpha and rho in the RTL
FINE_FRACTION_BITS = 10
SOURCE_OHMS = 2000
EDGE_S = 20e-12
BLOCK_SUPPLIES = ("vdco", "vdiv", "vtdc", "vbias", "vout")

COSIM_INPUTS = ([f"stage3_count{bit}" for bit in range(4, -1, -1)]
                + ["ready", "valid", "early"] + [f"phase{bit}" for bit in range(15, -1, -1)]
                + [f"count{bit}" for bit in range(4, -1, -1)] + ["por", "rst_n", "clk_dig"])
COSIM_OUTPUTS = ([f"code{bit}" for bit in range(5, -1, -1)] + [f"err{bit}" for bit in range(10, -1, -1)]
                 + ["hold", "lor", "lock", "gate_clr", "gate_en", "bias_en", "s", "p_sel1", "p_sel0"]
                 + [f"fine{bit}" for bit in range(63, -1, -1)] + [f"band{bit}" for bit in range(7, -1, -1)])
TO_BLOCKS = set([f"fine{bit}" for bit in range(64)] + [f"band{bit}" for bit in range(8)]
                + ["p_sel0", "p_sel1", "s", "bias_en", "gate_en", "gate_clr"])
OBSERVED = [f"code{bit}" for bit in range(6)] + ["lor", "lock", "hold"]
NODES = (["ck_p", "out", "fb", "ref_pin", "clk_dig"] + [f"count{bit}" for bit in range(5)]
         + [f"stage3_count{bit}" for bit in range(5)]
         + [f"phase{bit}" for bit in range(8)] + ["early", "valid", "ready"] + OBSERVED)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def divider_setting(n):
    """p_sel and s of the divider for N = 2 (6 + p_sel) + s."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not N_RANGE[0] <= n <= N_RANGE[1]:
        raise ValueError(f"N = {n!r} lies outside {N_RANGE[0]} to {N_RANGE[1]}")
    return (int(n) - 12) // 2, int(n) % 2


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


def compile_logic(folder, name, band, word, alpha_code, rho_code, n):
    """adpll_cosim for Icarus with the preset band and filter word, the gains and N."""
    p_sel, s = divider_setting(n)
    vvp = Path(folder) / f"{name}.vvp"
    Path(folder).mkdir(parents=True, exist_ok=True)
    defines = {"PRESET_EN": "1'b1", "PRESET_BAND": f"8'd{band}", "PRESET_FINE": f"16'd{word}",
               "ALPHA": f"20'd{alpha_code}", "RHO": f"20'd{rho_code}", "P_SEL": f"2'd{p_sel}", "S": f"1'b{s}"}
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "adpll_cosim"]
    command += [f"-D{key}={value}" for key, value in defines.items()]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise spice.SpiceError(f"iverilog failed: {compiled.stderr.strip()}")
    return vvp


def logic_netlist(vvp, vdd, stepped=(), switch_s=None):
    """The co-simulated logic with its bridges; the fine lines in stepped leave the logic and
    rise at switch_s instead, so the fixed-code run can measure the DCO gain."""
    resistors = []
    driven, ideal = [], []
    for name in COSIM_OUTPUTS:
        driven.append(f"d_{name}")
        if name in stepped:
            # The logic drives these lines low until the step, as the bridges do from power-on.
            ideal.append(f"{name}_drive")
            resistors += [f"R{name}_open {name}_drive 0 1meg",
                          f"V{name}_step {name}_step 0 pwl(0 0 {switch_s:.6g} 0 {switch_s + EDGE_S:.6g} {vdd:g})",
                          f"R{name} {name}_step {name} {SOURCE_OHMS}"]
        elif name in TO_BLOCKS:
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


def band_seeds(vdd):
    """Nodesets of the band drivers with every band pin low, as the bridges hold them at the
    operating point: stage 1 inverts the pin, and each later stage inverts again."""
    seeds = []
    for bit in range(8):
        for stage in (1, 2, 3):
            seeds.append(f"v(xdco.xdriver{bit}.stage{stage})={vdd * (stage % 2):g}")
        seeds.append(f"v(xdco.line{bit})=0")
    return " ".join(seeds)


def deck(header, netlist, logic, ref_edges, stop_s, table, vdd, saved, attempt=START_ATTEMPTS[0], bleed=False):
    solver, ibias_seed = attempt
    return Template((DECKS / "loop.sp").read_text()).substitute(
        header=header, netlist=netlist, root=ROOT,
        bleed=f"Rbleed vdd_bench 0 {BLEED_OHMS:g}" if bleed else "* no bleed on the bench supply",
        ref_pwl=pwl(ref_edges, T_REF / 2, vdd),
        band_nodes=" ".join(f"band{bit}" for bit in range(8)),
        fine_nodes=" ".join(f"fine{unit}" for unit in range(64)),
        count_nodes=" ".join([f"count{bit}" for bit in range(5)] + [f"stage3_count{bit}" for bit in range(5)]),
        phase_nodes=" ".join(f"phase{bit}" for bit in range(16)),
        logic=logic, initial=initial_conditions(vdd), seeds=f"v(ibias)={ibias_seed:g} " + band_seeds(vdd),
        step=f"{STEP_S:.3g}", stop=f"{stop_s:.6g}", options=f"{OPTIONS} {solver}".strip(),
        table=table, saved=" ".join(saved))


def run_deck(make, folder, name):
    """Run the deck that make(attempt, bleed) writes, through the ways to the operating point in
    turn, and once more with the bench supply's bleed when a run stalls.

    Returns the index of the way that reached the operating point and whether the bleed was
    needed; any other failure stops at once."""
    index, bleed = 0, False
    while True:
        try:
            spice.run(make(START_ATTEMPTS[index], bleed), folder, name)
            return index, bleed
        except spice.SpiceError:
            log = Path(folder) / f"{name}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if spice.NO_OPERATING_POINT in text:
                index += 1
                if index == len(START_ATTEMPTS):
                    raise spice.SpiceError(f"{name}: no operating point in {len(START_ATTEMPTS)} ways; "
                                           f"see {Path(folder) / name}.log") from None
            elif STALL in text.lower() and not bleed:
                bleed = True
            else:
                raise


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


# TDC AT THE DECK'S OWN STEP
def tdc_part(part, folder, corner, cwire):
    """Words of one TDC run (part is "lock_sweep" or "lock_train" of tdc) at the loop deck's step
    and options, with the CPU of the run."""
    begun = child_cpu()
    words = getattr(tdc, part)(folder, corner=corner, cwire=cwire, step_ps=STEP_S * 1e12, options=OPTIONS)
    return words, child_cpu() - begun


def tdc_gain(folder, corner, cwire, beside=None):
    """The TDC's LSB and offsets from the sweep and the paced train, each in its own process, with
    their CPU. beside runs in this process meanwhile and its result comes back third."""
    folder = Path(folder)
    with ProcessPoolExecutor(max_workers=2, mp_context=multiprocessing.get_context("fork")) as pool:
        sweep = pool.submit(tdc_part, "lock_sweep", folder / "sweep", corner, cwire)
        train = pool.submit(tdc_part, "lock_train", folder / "train", corner, cwire)
        done = beside() if beside else None
        (sweep_words, sweep_cpu), (train_words, train_cpu) = sweep.result(), train.result()
    measured = tdc.lock_figures(sweep_words, train_words)
    return measured, {"tdc_sweep_cpu_s": sweep_cpu, "tdc_train_cpu_s": train_cpu,
                      "tdc_cpu_s": sweep_cpu + train_cpu}, done


# FIT AT THE DECK'S OWN STEP AND LOADS
def fixed_run(folder, header, netlist, band, fine, vdd, n):
    """The loop deck with the logic's gains at zero, so the DCO keeps the preset code, and with
    the power-on, enable and bridges of the loop run itself. The fine code steps up by
    FINE_STEP units at SWITCH_S, and one reference edge at PROBE_S, after cycle 1, gives the
    delay of the reference buffer."""
    vvp = compile_logic(folder, f"fixed_b{band}_f{fine}", band, fine << FINE_FRACTION_BITS, 0, 0, n)
    stepped = [f"fine{unit}" for unit in range(fine, fine + FINE_STEP)]
    logic = logic_netlist(vvp, vdd, stepped, SWITCH_S)
    name = f"fixed_b{band}_f{fine}"
    table = Path(folder) / f"{name}.txt"
    nodes = ["ck_p", "fb", "clk_dig", "lock", "ref_pin"]
    way, bleed = run_deck(lambda attempt, bleed: deck(header, netlist, logic, [PROBE_S],
                                                      SWITCH_S + SWITCH_SETTLE_S + SWITCHED_S, table, vdd,
                                                      [f"v({node})" for node in nodes], attempt, bleed),
                          folder, name)
    time, columns = read(table, nodes)
    return {node: measure.rising(time, columns[node], vdd / 2) for node in nodes} | {"way": way, "bleed": bleed}


def fixed_figures(edges, fine_step, n):
    """Frequency before and after the fine step, and the settled fb edge of cycle 1, from a fixed-code run.

    Cycle 1 is the conversion read on the clk_dig edge that enters LOCKED, so its fb edge is the
    last one before that edge. It must come before the step, and the period that ends on it
    must run at the DCO's own rate, which leaves out the divider's first, short period.
    """
    ck, fb, lock = edges["ck_p"], edges["fb"], edges["lock"]
    if lock.size == 0:
        raise spice.SpiceError("the logic never entered LOCKED in the fixed-code run")
    before = fb[fb < lock[0]]
    if before.size < 2:
        raise spice.SpiceError(f"{before.size} fb edges before LOCKED in the fixed-code run, 2 needed")
    cycle_one = before[-1]
    if cycle_one > SWITCH_S - EDGE_S:
        raise spice.SpiceError(f"the fb edge of cycle 1 at {cycle_one * 1e9:.3f} ns comes after the fine step")
    low = ck[(ck > SWITCH_S - 2 * T_REF) & (ck < SWITCH_S)]
    high = ck[ck > SWITCH_S + SWITCH_SETTLE_S]
    if low.size < 20 or high.size < 12:
        raise spice.SpiceError("too few DCO edges around the fine step of the fixed-code run")
    f_low, f_high = measure.frequency_hz(low), measure.frequency_hz(high)
    period = (before[-1] - before[-2]) * f_low / n - 1
    if abs(period) > SETTLED_PPM * 1e-6:
        raise spice.SpiceError(f"the fb period ending at cycle 1 is {period * 1e6:.0f} ppm off the DCO's own: "
                               "not settled")
    probe = edges["ref_pin"][edges["ref_pin"] > PROBE_S - EDGE_S]
    if probe.size != 1 or not 0 < probe[0] - PROBE_S < T_REF / 8:
        raise spice.SpiceError("no single reference edge at the TDC pin after the probe edge")
    return {"f_low": f_low, "slope": (f_high - f_low) / fine_step, "cycle_one": cycle_one,
            "ref_delay": probe[0] - PROBE_S}


def deck_fit(folder, header, netlist, coarse, n, corner, cwire, vdd):
    """Band, fractional fine code, Hz per fine LSB and the fb edge of cycle 1 at that code.

    The block fit runs the DCO on the bias block with the divider's and buffer's input loads,
    so the deck runs within a fine LSB or two of its code. A fixed-code run at that code gives
    the deck's own frequency and gain there.
    When the code for the target lies beyond the reach of that slope the run is repeated
    nearer, and when it leaves the fine range the block fit is repeated with its target
    scaled by the ratio the deck measured. The fine bank is a row of equal units, so a code a
    few units from the run's is taken on its slope, and the fb edge is moved to that code's
    frequency.
    """
    target = n * F_REF
    cpu = {"refit": 0.0, "fixed": 0.0}
    band, guess = coarse["band"], float(coarse["fine"])
    refitted, first_hz, ways, bleeds = False, None, [], []
    for runs in range(1, 4):
        fine = int(min(max(math.floor(guess), 0), 63 - FINE_STEP))
        begun = child_cpu()
        edges = fixed_run(folder, header, netlist, band, fine, vdd, n)
        cpu["fixed"] += child_cpu() - begun
        fixed = fixed_figures(edges, FINE_STEP, n)
        ways.append(edges.get("way", 0))
        bleeds.append(edges.get("bleed", False))
        fraction = (target - fixed["f_low"]) / fixed["slope"]
        preset = fine + fraction
        if -REACH_LSB <= fraction <= REACH_LSB + 1 and 0 <= preset < 63:
            running = fixed["f_low"] + fixed["slope"] * (math.floor(preset) - fine)
            return {"band": band, "preset": preset, "k_dco": fixed["slope"], "run_fine": fine,
                    "cycle_one": fixed["cycle_one"] * fixed["f_low"] / running, "ref_delay": fixed["ref_delay"],
                    "first_hz": first_hz or fixed["f_low"], "fixed_runs": runs, "fixed_start_way": max(ways),
                    "fixed_bleed": int(any(bleeds)), "cpu": cpu}
        first_hz = first_hz or fixed["f_low"]
        if 0 <= preset < 63 or refitted:
            guess = preset
            continue
        codes = sorted(coarse["points"])
        block = np.interp(fine, codes, [coarse["points"][code] for code in codes]) * 1e9
        begun = child_cpu()
        coarse = dco.fit(Path(folder) / "dco", corner, target / 1e9 * block / fixed["f_low"], cwire, STEP_S * 1e12)
        cpu["refit"] = child_cpu() - begun
        band, guess, refitted = coarse["band"], float(coarse["fine"]), True
    raise spice.SpiceError(f"no preset found for {target / 1e9:g} GHz at the deck's loads")


def reference_edges(cycle_one_fb, lock_s):
    """Reference edges from the lead-in to the last present cycle, cycle 1 STEP_ERROR_S ahead of its lock phase."""
    first = cycle_one_fb - lock_s - STEP_ERROR_S
    lead = min(LEAD_IN, int(math.floor((first - FIRST_REFERENCE_S) / T_REF)))
    if lead < 1:
        raise spice.SpiceError("no reference edge fits before cycle 1")
    return [first + T_REF * cycle for cycle in range(-lead, CYCLES - STOPPED)], lead


def start_check(figures):
    """Fails when the run started more than START_TOLERANCE_S from the planned phase step."""
    if "start_error_ps" not in figures or not np.isfinite(figures["start_error_ps"]):
        raise ValueError("no start error was measured")
    miss = figures["start_error_ps"] - STEP_ERROR_S * 1e12
    if abs(miss) > START_TOLERANCE_S * 1e12:
        raise ValueError(f"the run started {figures['start_error_ps']:.1f} ps late, "
                         f"{STEP_ERROR_S * 1e12:.0f} +- {START_TOLERANCE_S * 1e12:.0f} ps planned")


# FIGURES
def tdc_words(time, columns, clk_edges, vdd):
    """The TDC outputs as the logic samples them on clk_dig, with T differences as it takes them.

    A skipped word (both counters near their edges at one of its stops) has word None and
    usable True, and T is reloaded from it.
    """
    names = ([f"count{bit}" for bit in range(5)] + [f"stage3_count{bit}" for bit in range(5)]
             + [f"phase{bit}" for bit in range(8)] + ["early", "valid", "ready"])
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"no column for {', '.join(missing)}")
    if any(not np.all(np.isfinite(columns[name])) for name in names):
        raise ValueError("a TDC column is not finite")
    if np.any(np.asarray(clk_edges) < time[0]) or np.any(np.asarray(clk_edges) > time[-1]):
        raise ValueError("a clk_dig edge lies outside the waveform")
    words, previous = [], None
    for edge in clk_edges:
        sample = {name: float(np.interp(edge, time, columns[name])) > vdd / 2 for name in names}
        usable = sample["valid"] and sample["ready"]
        current = (sum(int(sample[f"count{bit}"]) << bit for bit in range(5)),
                   sum(int(sample[f"stage3_count{bit}"]) << bit for bit in range(5)),
                   sum(int(sample[f"phase{bit}"]) << bit for bit in range(8))) if usable else None
        word = measure.tdc_step(previous, current) if usable and previous is not None else None
        words.append({"time": edge, "word": word, "early": sample["early"], "usable": usable,
                      "skipped": usable and previous is not None and word is None, "stop": current})
        previous = current
    return words


def bridge_skipped(words):
    """Words with each skipped one folded into the next: that word carries the T difference over
    both conversions (conversions = 2), taken from a counter clear of its edge at both outer
    stops, and the skipped word is left out (folded = True).

    Both conversions of a bridge must share their edge order.
    """
    bridged = [dict(sample, conversions=1, folded=False) for sample in words]
    for index, sample in enumerate(bridged):
        if not sample["skipped"]:
            continue
        if index == 0 or index + 1 >= len(bridged) or bridged[index - 1]["stop"] is None:
            raise ValueError(f"the skipped word at {sample['time'] * 1e9:.3f} ns has no usable neighbours")
        after = bridged[index + 1]
        if after["stop"] is None or after["skipped"] or after["early"] != sample["early"]:
            raise ValueError(f"the skipped word at {sample['time'] * 1e9:.3f} ns cannot be bridged")
        span = measure.tdc_step(bridged[index - 1]["stop"], after["stop"])
        if span is None:
            raise ValueError(f"no counter was clear of its edge across the word at {sample['time'] * 1e9:.3f} ns")
        sample["folded"] = True
        after["word"], after["conversions"] = span, 2
    return bridged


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
    offset_fb, offset_ref, n = setup["offset_fb"], setup["offset_ref"], setup["n"]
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
    # Cycle 1 is the conversion read on the clk_dig edge that enters LOCKED, the cycle at
    # which the fixed-code run placed the 60 ps step.
    lock_edges = measure.rising(time, columns["lock"], half)
    first_cycle = int(np.nonzero(ref < lock_edges[0])[0][-1]) if np.any(ref < lock_edges[0]) else -1
    figures["lead_in_cycles"] = first_cycle
    if first_cycle != setup["lead_in"]:
        raise spice.SpiceError(f"LOCKED after reference edge {first_cycle + 1}, edge {setup['lead_in'] + 1} "
                               "in the fixed-code run")
    present = ref[first_cycle:]

    # PHASE
    phase = measure.paired_phase(present, fb) - lock_s     # from the locked phase, positive when fb lags
    paired = present + phase + lock_s
    figures["start_error_ps"] = phase[0] * 1e12
    figures["residual_phase_ps"] = abs(measure.window_mean(phase, *WINDOW)) * 1e12

    # CODE
    code_times, codes = sampled_codes(time, columns, clk[clk > present[0]], vdd)
    figures["correction_sign"] = measure.correction_sign(present, phase, code_times, codes.astype(float))
    change = np.nonzero(np.diff(codes) != 0)[0]
    before = paired[paired < code_times[change[0] + 1]] if change.size else paired
    if before.size >= 3:
        figures["start_error_ppm"] = (np.mean(np.diff(before)) / T_REF - 1) * 1e6

    # DIVIDER
    figures["divide_error"] = measure.divide_error(ck, fb[(fb > ck[0]) & (fb < ck[-1])], n)

    # TDC
    # The row covers the conversions of cycle 1 to the last with the reference, each read on
    # the first clk_dig edge after its later pin edge. Every one must be usable and so must
    # the one before cycle 1, whose T the word of cycle 1 is taken from, so a dropped
    # conversion stops the bench.
    words = tdc_words(time, columns, clk, vdd)
    figures["tdc_words_skipped"] = sum(1 for sample in words if sample["skipped"])
    words = bridge_skipped(words)
    read_at = [clk[clk > max(edge_ref, edge_fb)] for edge_ref, edge_fb in zip(present, paired)]
    if any(edges.size == 0 for edges in read_at):
        raise spice.SpiceError("a conversion with the reference present has no clk_dig edge after it")
    covered = [sample for sample in words if sample["time"] in {edges[0] for edges in read_at}]
    if len(covered) != present.size:
        raise spice.SpiceError(f"{len(covered)} conversions read from cycle 1 to the last with the reference, "
                               f"{present.size} expected")
    first = next(index for index, sample in enumerate(words) if sample["time"] == covered[0]["time"])
    if first == 0 or words[first - 1]["stop"] is None:
        raise spice.SpiceError("the conversion before cycle 1 is not usable")
    ring_position = measure.johnson_position(words[first - 1]["stop"][2])
    for sample in covered:
        if sample["word"] is None and not sample["folded"]:
            why = "not usable" if not sample["usable"] else "after a conversion that was not usable"
            raise spice.SpiceError(f"the conversion read at {sample['time'] * 1e9:.3f} ns is {why}")
    if covered[-1]["folded"]:
        raise spice.SpiceError("the last conversion with the reference was skipped")
    signed, intervals, carried = [], [], 0.0
    for sample in covered:
        start = sample["time"] - T_REF
        edges_ref = ref[(ref > start) & (ref < sample["time"])]
        edges_fb = fb[(fb > start) & (fb < sample["time"])]
        if edges_ref.size != 1 or edges_fb.size != 1:
            raise spice.SpiceError(f"conversion read at {sample['time'] * 1e9:.3f} ns has no single edge pair")
        # a skipped word's interval and offset go with the next word, which spans both
        if sample["folded"]:
            carried = edges_ref[0] - edges_fb[0] + offset_fb
            continue
        intervals.append(edges_ref[0] - edges_fb[0] + carried)
        carried = 0.0
        # a reference-first word carries the other order's offset: move it onto the fb-first one
        signed.append(sample["word"] if sample["early"]
                      else -sample["word"] + sample["conversions"] * (offset_ref + offset_fb) / t_lsb)
    figures["tdc_sum_error_lsb"] = measure.tdc_running_sum(signed, intervals, t_lsb, offset_fb)
    figures["tdc_sum_uncertainty_lsb"] = measure.tdc_sum_uncertainty(len(covered), setup["offset_sigma"] / t_lsb,
                                                                     setup["residue_span"] / t_lsb)
    slope, slope_sigma = measure.tdc_sum_slope(signed, intervals, t_lsb, offset_fb)
    figures["tdc_sum_slope_lsb_per_word"] = slope
    figures["tdc_sum_slope_sigma_lsb_per_word"] = slope_sigma
    figures["tdc_words_used"] = len(covered)
    figures["sign_flips"] = sum(1 for sample in covered if not sample["early"])

    # LOSS OF REFERENCE
    lor_edges = measure.rising(time, columns["lor"], half)
    figures["lor_flag_periods"] = measure.lor_delay(ref, lor_edges)
    figures["hold_error_pct"] = measure.hold_error_pct(out, present[-1] + T_REF, T_REF / n)

    # POWER
    power = 0.0
    for supply in BLOCK_SUPPLIES:
        power += measure.mean_power(time, columns[supply], np.full(time.size, vdd), present[1], present[-1])
    figures["power_mw"] = power * 1e3

    # MODEL
    # Both recover toward the lock point, the set point less the fb-first offset of the loop's
    # own TDC measurement, where phase reads 0. It comes from that measurement alone, never
    # from the run, and its uncertainty is printed beside the row.
    loop_model = model.Loop(setup["alpha"], setup["rho"], t_lsb, setup["k_dco"], n * F_REF, T_REF)
    # The model's ring starts where the transistors' stopped before cycle 1, so it skips the
    # words that the logic skips.
    response = model.cycle_loop(loop_model, phase.size, setup["fine"], start_error_s=phase[0],
                                start_word=setup["word"], setpoint_lsb=SETPOINT_LSB,
                                tdc_offset_s=offset_fb, first_word_reloads=False, ring_position=ring_position)
    model_phase = response.phase_error_s - response.lock_s
    figures["model_words_skipped"] = int(np.count_nonzero(np.isnan(response.error_lsb)))
    np.savetxt(Path(folder) / "phase_error_ps.txt",
               np.column_stack([np.arange(1, phase.size + 1), phase * 1e12, model_phase * 1e12]),
               fmt="%.4f", header="cycle transistor_ps model_ps")
    figures["lock_point_sigma_ps"] = setup["lock_sigma"] * 1e12
    figures["recovered_ps"] = measure.recovered_phase(phase, 0.0, RECOVERY_CYCLES) * 1e12
    figures["model_recovered_ps"] = measure.recovered_phase(model_phase, 0.0, RECOVERY_CYCLES) * 1e12
    figures["model_track_rms_ps"] = measure.track_rms(phase, model_phase, TRACK_CYCLES) * 1e12
    # a run that did not recover a positive phase raises here, after its tracks are saved
    figures["model_error_pct"] = measure.track_gap_share_pct(model_phase, phase, RECOVERY_CYCLES)
    return figures


def run(folder, corner="tt", cwire=None, n=N_DEFAULT):
    # ngspice runs inside its folder, so every path written into a deck must be absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    divider_setting(n)
    started = child_cpu()
    header, netlist = spice.environment(folder, corner, cwire)
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[corner]["vdd"]))
    figures = {"n": n}

    # TDC LSB AND OFFSET, BESIDE THE DCO FIT
    # At the deck's own step: the ring runs about 2.5% faster at 2 ps than at 5 ps. The sweep and
    # the paced train share nothing with the DCO fit, so each runs in its own process meanwhile.
    # The train is sized to end with the DCO fit and fixed-code run, not after them.
    def dco_side():
        begun = child_cpu()
        coarse = dco.fit(folder / "dco", corner, n * F_REF / 1e9, cwire, STEP_S * 1e12)
        figures["dco_fit_cpu_s"] = child_cpu() - begun
        return deck_fit(folder / "fit", header, netlist, coarse, n, corner, cwire, vdd)

    measured, tdc_cpu, fit = tdc_gain(folder / "tdc", corner, cwire, dco_side)
    figures |= tdc_cpu
    band, fine, k_dco = fit["band"], fit["preset"], fit["k_dco"]
    figures |= {"preset_band": band, "preset_fine": fine, "k_dco_mhz": k_dco / 1e6, "fixed_fine": fit["run_fine"],
                "fixed_runs": fit["fixed_runs"], "fixed_start_way": fit["fixed_start_way"],
                "fixed_bleed": fit["fixed_bleed"],
                "block_fit_ppm": (fit["first_hz"] / (n * F_REF) - 1) * 1e6,
                "dco_refit_cpu_s": fit["cpu"]["refit"], "fixed_cpu_s": fit["cpu"]["fixed"]}
    t_lsb, offset_fb, offset_ref = (measured[name] * 1e-12 for name in ("lsb_ps", "offset_fb_ps", "offset_ref_ps"))
    lock_s = offset_fb - SETPOINT_LSB * t_lsb           # t_fb - t_ref at the pins at lock
    figures |= {"tdc_lsb_ps": t_lsb * 1e12, "tdc_offset_fb_first_ps": offset_fb * 1e12,
                "tdc_offset_ref_first_ps": offset_ref * 1e12, "tdc_stop_positions": measured["stop_positions"],
                "tdc_paced_turns": measured["paced_turns"], "tdc_paced_words": measured["paced_words"],
                "tdc_offset_sigma_lsb": measured["offset_fb_sigma_ps"] * 1e-12 / t_lsb,
                "tdc_residue_span_lsb": measured["residue_span_ps"] * 1e-12 / t_lsb}

    # GAINS AND PRESET
    alpha, rho = model.filter_gains(t_lsb, k_dco, n * F_REF, T_REF)
    alpha_code = round(alpha * 2 ** ALPHA_BITS)
    rho_code = round(rho * 2 ** ALPHA_BITS)
    word = round(fine * 2 ** FINE_FRACTION_BITS)
    figures |= {"alpha": alpha_code / 2 ** ALPHA_BITS, "rho": rho_code / 2 ** ALPHA_BITS}
    vvp = compile_logic(folder, "adpll", band, word, alpha_code, rho_code, n)

    # REFERENCE
    # Placed on the fb edge of cycle 1 in the fixed-code run, which has the loop's own
    # power-on and the preset's integer code until after that edge.
    ref_edges, lead = reference_edges(fit["cycle_one"], lock_s)
    figures["ref_delay_ps"] = fit["ref_delay"] * 1e12
    stop = ref_edges[lead] + CYCLES * T_REF

    # LOOP RUN
    saved = [f"v({name})" for name in NODES] + [f"i({name})" for name in BLOCK_SUPPLIES]
    table = folder / "loop_table.txt"
    begun = child_cpu()
    # the edges are wanted at the TDC pin, so the source leads them by the buffer's delay
    sources = np.asarray(ref_edges) - fit["ref_delay"]
    logic = logic_netlist(vvp, vdd)
    way, bleed = run_deck(
        lambda attempt, bleed: deck(header, netlist, logic, sources, stop, table, vdd, saved, attempt, bleed),
        folder, "loop")
    figures["loop_start_way"], figures["loop_bleed"] = way, int(bleed)
    figures["loop_cpu_s"] = child_cpu() - begun
    setup = {"vdd": vdd, "n": n, "lock_s": lock_s, "t_lsb": t_lsb, "offset_fb": offset_fb, "offset_ref": offset_ref,
             "offset_sigma": measured["offset_fb_sigma_ps"] * 1e-12, "residue_span": measured["residue_span_ps"] * 1e-12,
             "lock_sigma": measured["lock_sigma_ps"] * 1e-12, "references": len(ref_edges), "lead_in": lead, "alpha": alpha_code / 2 ** ALPHA_BITS,
             "rho": rho_code / 2 ** ALPHA_BITS, "k_dco": k_dco, "fine": fine,
             "word": word / 2 ** FINE_FRACTION_BITS}
    (folder / "setup.json").write_text(json.dumps(setup, indent=1))
    figures |= analyse(table, setup, folder)
    figures["cpu_s"] = child_cpu() - started
    return figures


def reanalyse(folder):
    """Figures of a finished loop run from the table and setup it left in folder."""
    folder = Path(folder)
    setup = json.loads((folder / "setup.json").read_text())
    return analyse(folder / "loop_table.txt", setup, folder)
