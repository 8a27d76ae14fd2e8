import importlib.util
import json
import os
import re
import shutil
import sys
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCH_FOLDER = ROOT / "tests" / "rtl"
BENCHES = sorted(path.stem for path in BENCH_FOLDER.glob("*_tb.sv"))

# The map bench needs presets that differ from the defaults to tell the fields apart.
DEFINES = {
    "cosim_map_tb": ["-DPRESET_BAND=8'd77", "-DPRESET_FINE=16'h5a3c", "-DP_SEL=2'd2", "-DS=1'b1"],
}

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, folder, env=None):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=env)


def load_spice():
    spec = importlib.util.spec_from_file_location("spice", ROOT / "benches" / "spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_benches_found():
    required = {"band_search_tb", "code_hold_tb", "cosim_map_tb", "gain_cal_tb", "lock_monitor_tb",
                "logic_preset_tb", "logic_recovery_tb", "logic_reset_tb", "loop_filter_tb", "ref_monitor_tb",
                "ref_monitor_stretch_tb", "regs_tb", "sequencer_tb", "tdc_decode_tb"}
    assert required <= set(BENCHES), sorted(required - set(BENCHES))


def run_bench(bench, folder, plusargs=()):
    compiled = folder / f"{bench}.vvp"
    build = run([tool("iverilog"), "-g2012", f"-I{BENCH_FOLDER}", *DEFINES.get(bench, []), "-o", str(compiled),
                 *RTL, str(BENCH_FOLDER / f"{bench}.sv"), "-s", bench], folder)
    if build.returncode != 0:
        pytest.fail(build.stdout + build.stderr)
    result = run([tool("vvp"), "-n", str(compiled), *plusargs], folder)
    lines = [line.strip() for line in result.stdout.splitlines()]
    report = result.stdout + result.stderr
    if not any(line == "PASS" or line.startswith("FAIL") for line in lines):
        pytest.fail(f"no verdict\n{report}")
    passed = result.returncode == 0 and lines.count("PASS") == 1 and not any(
        line.startswith("FAIL") for line in lines)
    return passed, report


@pytest.mark.parametrize("bench", BENCHES)
def test_icarus_bench(bench, tmp_path):
    passed, report = run_bench(bench, tmp_path)
    assert passed, report


@pytest.mark.parametrize("top, waivers", [("adpll_logic", ["-Wno-DECLFILENAME"]), ("adpll_cosim", [])])
def test_lint(top, waivers, tmp_path):
    result = run([tool("verilator"), "--lint-only", "-Wall", *waivers, "--top-module", top, *RTL], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr, result.stderr


# YOSYS FRONT ENDS
# Synthesis reads the RTL with the default front end, and read_slang is the stricter second
# reader. Any error fails, and a yosys that is not on PATH fails too.
def yosys(script, folder):
    result = run([tool("yosys"), "-p", script], folder, env={**os.environ, "TMPDIR": "/tmp"})
    return result.returncode, result.stdout + result.stderr


def read_default(files, top, folder):
    code, log = yosys(f"read_verilog -sv {' '.join(map(str, files))}; hierarchy -top {top}", folder)
    return code == 0 and not re.search(r"^ERROR", log, re.MULTILINE), log


def read_slang(files, top, folder):
    code, log = yosys(f"read_slang {' '.join(map(str, files))} --top {top}", folder)
    return code == 0 and "Build succeeded: 0 errors" in log and not re.search(r"^ERROR", log, re.MULTILINE), log


@pytest.mark.parametrize("reader", [read_default, read_slang], ids=["read_verilog", "read_slang"])
def test_yosys_reads_the_rtl(reader, tmp_path):
    passed, log = reader(RTL, "adpll_logic", tmp_path)
    assert passed, log


# The casts and return the default front end could not read before, and a plain syntax error.
BROKEN = {
    "negative_cast": "module broken (input logic [7:0] a, output logic [31:0] y);\n"
                     "  assign y = -32'(a);\nendmodule\n",
    "return_concatenation": "module broken (input logic [4:0] a, output logic [2:0] y);\n"
                            "  function automatic logic [2:0] f(input logic [4:0] n);\n"
                            "    return {2'(n / 5'd2 - 5'd6), n[0]};\n  endfunction\n"
                            "  assign y = f(a);\nendmodule\n",
    "syntax": "module broken (input logic [7:0] a, output logic [7:0] y);\n  assign y = a +;\nendmodule\n",
}


@pytest.mark.parametrize("reader, case", [(read_default, name) for name in BROKEN] + [(read_slang, "syntax")],
                         ids=[f"read_verilog-{name}" for name in BROKEN] + ["read_slang-syntax"])
def test_yosys_readers_fail_on_errors(reader, case, tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text(BROKEN[case])
    passed, log = reader([source], "broken", tmp_path)
    assert not passed, log


@pytest.mark.parametrize("reader", [read_default, read_slang], ids=["read_verilog", "read_slang"])
def test_yosys_readers_fail_without_the_top(reader, tmp_path):
    passed, log = reader(RTL, "adpll_logic_missing", tmp_path)
    assert not passed, log


# REGISTERED LOCK
# The lock output must come straight from a flop, so no state change can glitch it.
def port_drivers(files, top, port, folder):
    netlist = folder / "netlist.json"
    code, log = yosys(f"read_verilog -sv {' '.join(map(str, files))}; hierarchy -top {top}; proc; flatten; "
                      f"opt_clean; write_json {netlist}", folder)
    assert code == 0, log
    module = json.loads(netlist.read_text())["modules"][top]
    bits = module["ports"][port]["bits"]
    drivers = []
    for bit in bits:
        drivers += [cell["type"] for cell in module["cells"].values()
                    for name, net in cell["connections"].items()
                    if cell["port_directions"].get(name) == "output" and bit in net]
    return bits, drivers


def is_flop(cell_type):
    return re.fullmatch(r"\$_?(a|s)?dffe?_?.*", cell_type) is not None


def test_lock_comes_from_a_flop(tmp_path):
    bits, drivers = port_drivers(RTL, "adpll_logic", "lock", tmp_path)
    assert len(bits) == 1 and len(drivers) == 1 and is_flop(drivers[0]), drivers


def test_lock_check_fails_on_a_decode(tmp_path):
    source = tmp_path / "decoded.sv"
    source.write_text("module decoded (input logic clk, input logic [3:0] next, output logic lock);\n"
                      "  logic [3:0] state;\n  always_ff @(posedge clk) state <= next;\n"
                      "  assign lock = state == 4'd5;\nendmodule\n")
    bits, drivers = port_drivers([source], "decoded", "lock", tmp_path)
    assert len(drivers) == 1 and not is_flop(drivers[0]), drivers


def test_cosim_smoke(tmp_path):
    tool("ngspice")
    build = run([tool("iverilog"), "-g2012", "-o", "adpll.vvp", *RTL, "-s", "adpll_cosim"], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    spice = load_spice()
    deck = (ROOT / "tests" / "cases" / "cosim_smoke.sp").read_text()
    found = spice.figures(spice.run(deck, tmp_path, "cosim_smoke"))

    # bias_en follows por down, the preset load is at the fourth clk_dig edge (14 ns) and
    # the gate and the first filter step one edge later.
    assert 0.2e-9 < found["bias_rise_s"] < 0.3e-9, found
    assert 14.0e-9 < found["lock_rise_s"] < 14.1e-9, found
    assert 18.0e-9 < found["gate_rise_s"] < 18.1e-9, found
    assert 18.0e-9 < found["code3_rise_s"] < 18.1e-9, found
    assert 18.0e-9 < found["fine40_rise_s"] < 18.1e-9, found
    assert found["band7_v"] > 0.65, found


# dout of the first release of the logic, on which the transistor loop run was built, written
# by tests/make_preset_trace.py.
PRESET_TRACE = ROOT / "tests" / "cases" / "preset_trace.hex"
PRESET_DEFINES = ["-DPRESET_BAND=8'd150", "-DPRESET_FINE=16'h7b5c"]


def compare_with_trace(trace, folder):
    compiled = folder / "trace.vvp"
    bench = str(ROOT / "tests" / "rtl" / "preset_trace.sv")
    build = run([tool("iverilog"), "-g2012", *PRESET_DEFINES, "-o", str(compiled), *RTL, bench,
                 "-s", "preset_trace"], folder)
    assert build.returncode == 0, build.stdout + build.stderr
    result = run([tool("vvp"), "-n", str(compiled), f"+trace={trace}"], folder)
    lines = [line.strip() for line in result.stdout.splitlines()]
    passed = result.returncode == 0 and lines.count("PASS") == 1 and not any(
        line.startswith("FAIL") for line in lines)
    return passed, result.stdout + result.stderr


def test_preset_path_unchanged(tmp_path):
    passed, report = compare_with_trace(PRESET_TRACE, tmp_path)
    assert passed, report


def test_set_point_is_the_rtls_everywhere():
    # the plant, the cycle model's default and the loop bench's TDC measurement each carry the
    # set point; tdc_decode's localparam is the one the transistor loop runs
    import inspect

    from make_preset_trace import present_setpoint

    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(ROOT / "benches"))
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import model
    import tdc
    from model import plant

    setpoint = present_setpoint()
    assert plant.SETPOINT_LSB == setpoint
    assert inspect.signature(model.cycle_loop).parameters["setpoint_lsb"].default == setpoint
    assert tdc.LOCK_SETPOINT_LSB == setpoint


def test_preset_trace_is_the_generators():
    from make_preset_trace import DEFINES, FIRST_RELEASE, present_setpoint

    text = PRESET_TRACE.read_text()
    assert FIRST_RELEASE in text and DEFINES == PRESET_DEFINES
    assert f"the present {present_setpoint()} LSB" in text
    words = [line.split() for line in text.splitlines() if not line.startswith("//")]
    assert [len(line) for line in words] == [3] + [2] * 420


def flip_last_digit(line):
    first, rest = line.split(" ", 1)
    return f"{first[:-1]}{'1' if first[-1] == '0' else '0'} {rest}"


def garbled(tmp_path, change):
    lines = PRESET_TRACE.read_text().splitlines()
    path = tmp_path / "garbled.hex"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-40],
    lambda lines: lines[:200] + [flip_last_digit(lines[200])] + lines[201:],
    lambda lines: [],
], ids=["short", "one_word_changed", "empty"])
def test_preset_comparison_fails_on_a_garbled_trace(change, tmp_path):
    passed, report = compare_with_trace(garbled(tmp_path, change), tmp_path)
    assert not passed, report


def test_preset_comparison_fails_without_a_trace(tmp_path):
    passed, report = compare_with_trace(tmp_path / "missing.hex", tmp_path)
    assert not passed, report


# DECODE AGAINST THE MEASURE
# The TDC bench and the loop run read T differences through measure.tdc_step, so the RTL must
# give the same step or skip on every pair of successive words.

def decode_pairs(words, folder):
    """(error_valid, word_skipped, error) of tdc_decode for each word, fed in turn."""
    source = folder / "words.hex"
    source.write_text("".join(f"{count << 13 | stage3 << 8 | phase:05x}\n" for count, stage3, phase in words))
    compiled = folder / "tdc_decode_pairs.vvp"
    build = run([tool("iverilog"), "-g2012", "-o", str(compiled), str(ROOT / "rtl" / "tdc_decode.sv"),
                 str(BENCH_FOLDER / "tdc_decode_pairs.sv"), "-s", "tdc_decode_pairs"], folder)
    assert build.returncode == 0, build.stdout + build.stderr
    result = run([tool("vvp"), "-n", str(compiled), f"+words={source}", f"+total={len(words)}"], folder)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("WORD ")]
    assert "DONE" in result.stdout and len(rows) == len(words), result.stdout + result.stderr
    return [(int(valid), int(skipped), int(error)) for index, valid, skipped, error in rows]


def random_words(generator, total):
    """Words with every count pair, Johnson codes at every position and some bubbled codes."""
    words = []
    for _ in range(total):
        if generator.random() < 0.8:
            position = generator.randrange(16)
            phase = measure_johnson(position)
        else:
            phase = generator.randrange(256)
        words.append((generator.randrange(32), generator.randrange(32), phase))
    return words



def measure_johnson(position):
    return (1 << position) - 1 if position < 8 else (0xFF << (position - 8)) & 0xFF


def expected_decode(words, measure):
    expected = [(0, 0, 0)]
    for previous, current in zip(words, words[1:]):
        step = measure.tdc_step(previous, current)
        expected.append((0, 1, 0) if step is None else (1, 0, 15 + step))
    return expected


def test_decode_matches_tdc_step_on_random_words(tmp_path):
    import random
    words = random_words(random.Random(20261223), 4000)
    decoded = decode_pairs(words, tmp_path)
    expected = expected_decode(words, measure)
    skips = sum(row[1] for row in expected)
    assert 60 < skips < 250, skips
    differing = [(index, words[index - 1], words[index], got, wanted)
                 for index, (got, wanted) in enumerate(zip(decoded, expected)) if got != wanted]
    assert not differing, differing[:5]


def test_decode_pairs_catches_a_swapped_counter(tmp_path):
    # the comparison must see a decode that reads stage 3 where stage 7 qualifies
    import random
    words = random_words(random.Random(7), 400)
    decoded = decode_pairs(words, tmp_path)
    swapped = [(c3, c7, phase) for c7, c3, phase in words]
    assert decoded != expected_decode(swapped, measure)


def test_decode_pairs_fails_on_a_missing_word_file(tmp_path):
    compiled = tmp_path / "pairs.vvp"
    build = run([tool("iverilog"), "-g2012", "-o", str(compiled), str(ROOT / "rtl" / "tdc_decode.sv"),
                 str(BENCH_FOLDER / "tdc_decode_pairs.sv"), "-s", "tdc_decode_pairs"], tmp_path)
    assert build.returncode == 0, build.stderr
    result = run([tool("vvp"), "-n", str(compiled), "+total=10"], tmp_path)
    assert "FAIL" in result.stdout and "DONE" not in result.stdout
