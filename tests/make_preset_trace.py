"""Write tests/cases/preset_trace.hex from the first release of the logic.

The first release's RTL is read from git history, so this runs only in a clone that has it.
Its set point is replaced by the present one, read from rtl/tdc_decode.sv, since the set point
moved from 16 LSB on purpose (off the turn boundary); everything else of the preset path is
the first release's.
The trace it writes is committed, and tests/test_rtl.py compares the present adpll_cosim with it.
"""
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIRST_RELEASE = "d3b62c545716c96ac56e849047fff916e651e8ac"
BENCH = ROOT / "tests" / "rtl" / "preset_trace.sv"
TRACE = ROOT / "tests" / "cases" / "preset_trace.hex"

SETPOINT_LINE = re.compile(r"localparam logic \[8:0\] SETPOINT = 9'd(\d+);")

# The preset comparison runs with these macros in both the recording and the comparison.
DEFINES = ["-DPRESET_BAND=8'd150", "-DPRESET_FINE=16'h7b5c"]


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def first_release_sources(folder):
    names = run(["git", "ls-tree", "--name-only", FIRST_RELEASE, "rtl/"], ROOT).split()
    if not names:
        raise SystemExit(f"no RTL in {FIRST_RELEASE}")
    paths = []
    setpoint = present_setpoint()
    for name in names:
        path = folder / Path(name).name
        text = run(["git", "show", f"{FIRST_RELEASE}:{name}"], ROOT)
        if path.name == "tdc_decode.sv":
            text, found = SETPOINT_LINE.subn(f"localparam logic [8:0] SETPOINT = 9'd{setpoint};", text)
            if found != 1:
                raise SystemExit(f"{found} set point lines in the first release's tdc_decode.sv")
        path.write_text(text)
        paths.append(str(path))
    return paths


def present_setpoint():
    found = SETPOINT_LINE.findall((ROOT / "rtl" / "tdc_decode.sv").read_text())
    if len(found) != 1:
        raise SystemExit(f"{len(found)} set point lines in rtl/tdc_decode.sv")
    return int(found[0])


def main():
    for tool in ("git", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} is not on PATH")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        sources = first_release_sources(folder)
        run(["iverilog", "-g2012", *DEFINES, "-o", "record.vvp", *sources, str(BENCH), "-s", "preset_trace"],
            folder)
        words = folder / "words.hex"
        report = run(["vvp", "-n", "record.vvp", f"+record={words}"], folder)
        lines = [line.strip() for line in report.splitlines()]
        if lines.count("PASS") != 1 or any(line.startswith("FAIL") for line in lines):
            raise SystemExit(f"the recording run failed:\n{report}")
        header = (f"// dout of adpll_cosim in the first release of the logic, commit {FIRST_RELEASE},\n"
                  f"// its set point replaced by the present {present_setpoint()} LSB,\n"
                  f"// written by tests/make_preset_trace.py with {' '.join(DEFINES)}.\n"
                  "// First line: three words before the first clk_dig edge. Then one line an edge:\n"
                  "// the word after the falling edge and the word after the rising edge.\n")
        TRACE.write_text(header + words.read_text())
    print(f"wrote {TRACE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
