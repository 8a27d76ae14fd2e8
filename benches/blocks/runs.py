import csv
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

MOST_JOBS = 3
STATISTICS = {
    "timepoints": re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.MULTILINE),
    "iterations": re.compile(r"^Transient iterations\s*=\s*(\d+)", re.MULTILINE),
    "load_s": re.compile(r"^Transient load time\s*=\s*([-+\d.eE]+)", re.MULTILINE),
}


def jobs():
    """ngspice runs allowed at once, from BLOCKS_JOBS, 1 to 3."""
    value = os.environ.get("BLOCKS_JOBS", str(MOST_JOBS))
    if not value.isdigit() or not 1 <= int(value) <= MOST_JOBS:
        raise ValueError(f"BLOCKS_JOBS must be a whole number from 1 to {MOST_JOBS}, not {value!r}")
    return int(value)


class Runner:
    """Runs decks as spice.run does, at most a set number at once, and books each run's own CPU time.

    The CPU time comes from the child's own rusage, so parts that run at the same time are
    still charged apart.
    """

    def __init__(self, limit=None):
        self.limit = limit or jobs()
        self.slots = threading.BoundedSemaphore(self.limit)
        self.lock = threading.Lock()
        self.records = []
        self.ready = set()

    def __call__(self, deck, folder, name, part):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)

        # written once a folder, since a run that starts while it is rewritten may find it empty
        with self.lock:
            if folder not in self.ready:
                spice.spiceinit(folder)
                self.ready.add(folder)
        path = folder / f"{name}.sp"

        # the statistics go to the log only, after every figure
        path.write_text(deck.replace("echo DECK DONE", "rusage all\necho DECK DONE"))
        log = folder / f"{name}.log"
        with self.slots:
            started = time.monotonic()
            with open(log, "w") as stream:
                process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            wall = time.monotonic() - started
        text = log.read_text(errors="replace")
        record = {"part": part, "run": name, "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": wall}
        for key, pattern in STATISTICS.items():
            found = pattern.search(text)
            record[key] = float(found.group(1)) if found else float("nan")
        with self.lock:
            self.records.append(record)

        bad = spice.FAILURE.search(text)
        if process.returncode != 0 or bad:
            reason = bad.group(0).strip() if bad else f"exit code {process.returncode}"
            raise spice.SpiceError(f"{path}: {reason}; see {log}")
        if "DECK DONE" not in text:
            raise spice.SpiceError(f"{path}: the deck did not reach its end marker; see {log}")
        return text

    def cpu(self, *parts):
        with self.lock:
            return sum(record["cpu_s"] for record in self.records if record["part"] in parts)

    def count(self, *parts):
        with self.lock:
            return sum(1 for record in self.records if record["part"] in parts)

    def write(self, path):
        """Every run with its CPU and wall seconds, time points, iterations and device load time."""
        with self.lock:
            records = list(self.records)
        with open(path, "w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=["part", "run", "cpu_s", "wall_s", "timepoints",
                                                        "iterations", "load_s"])
            writer.writeheader()
            writer.writerows(records)

