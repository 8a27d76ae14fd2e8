import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"process": "SS", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2},
    "ff": {"process": "FF", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8},
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILURE = re.compile(r"(timestep too small|(?<!Warning: )singular matrix|simulation\(s\) aborted|"
                     r"^\s*error\b|could not find|unknown subckt|no such vector|"
                     r"measure .* failed|Transient op failed|unable to find definition)",
                     re.IGNORECASE | re.MULTILINE)


# the log line of a deck whose operating point failed, the one failure worth a second way in
NO_OPERATING_POINT = "operating point could not be simulated"

# The Icarus shim of d_cosim reads the logic's ports from the first top-level scope that Icarus
# lists, which is not always the module, and then runs the deck with the logic unconnected. It
# says so at the start of the run, and a new process usually finds the module, so such a run is
# stopped at once and started again, at most COSIM_ATTEMPTS times in all.
COSIM_MISMATCH = "mismatched XSPICE/co-simulator"
COSIM_ATTEMPTS = 4
COSIM_POLL_S = 0.5
COSIM_HEAD_CHARS = 1 << 20       # the shim's warning comes before the first time point


class SpiceError(RuntimeError):
    """A deck that did not run to its end."""


def spiceinit(folder):
    """One thread and the BSIM-CMG model for every run folder."""
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {PDK / 'models/osdi/bsimcmg.osdi'}\n")


def environment(folder, corner="tt", cwire=None):
    """Header and leaf-cell netlist: signoff's when it runs us, else a local pair in folder for design work."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    values = CORNERS[corner]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(
        f"* {corner}\n.include {PDK / 'models/ngspice' / ('7nm_' + values['process'] + '.pm')}\n"
        f".option seed=1\n.temp {values['temp']}\n.param vdd={values['vdd']}\n"
        f".param cwire={cwire or 1.5e-16}\n.param rscale={values['rscale']}\n"
        f".param cscale={values['cscale']}\n")
    netlist = folder / "cells.spice"
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise SpiceError("no leaf-cell netlists in build/xschem: run make netlist")
    netlist.write_text("".join(cell.read_text() for cell in cells))
    return header, netlist


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", CORNERS[corner_name()]["vdd"]))


def run(deck, folder, name, steps_limit=None):
    """Write deck into folder, run it in batch and return its log text.

    A deck that aborts, or whose log holds an error, raises SpiceError: ngspice on ASAP7
    can abort a transient and still exit with 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    for _ in range(COSIM_ATTEMPTS):
        code, unconnected = batch(path, log)
        if not unconnected:
            break
    else:
        raise SpiceError(f"{path}: the co-simulated logic came up without its ports in {COSIM_ATTEMPTS} "
                         f"runs; see {log}")
    text = log.read_text(errors="replace")
    bad = FAILURE.search(text)
    if code != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {code}"
        raise SpiceError(f"{path}: {reason}; see {log}")
    if "DECK DONE" not in text:
        raise SpiceError(f"{path}: the deck did not reach its end marker; see {log}")
    return text


def batch(path, log):
    """One ngspice batch run of path in its folder, logged to log. Returns the exit code and
    whether the co-simulated logic came up without its ports, in which case the run is stopped."""
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        while True:
            try:
                code = process.wait(timeout=COSIM_POLL_S)
            except subprocess.TimeoutExpired:
                code = None
            with open(log, errors="replace") as head:
                started = head.read(COSIM_HEAD_CHARS)
            if COSIM_MISMATCH in started:
                if code is None:
                    process.kill()
                    process.wait()
                return code, True
            if code is not None:
                return code, False


def figures(text):
    """Every 'name = number' line of a log, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_table(path, columns):
    """A wrdata file of columns pairs (time, value) as lists of floats, time from the first column."""
    import numpy as np

    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SpiceError(f"{path}: expected {2 * columns} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


if __name__ == "__main__":
    folder, corner = sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tt"
    cwire = float(sys.argv[3]) if len(sys.argv) > 3 else None
    print(*environment(folder, corner, cwire))
