import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

# A stand-in for ngspice: the first `bad` runs report the co-simulator without its ports and
# then hang, as the Icarus shim leaves a deck with its logic unconnected; later runs finish.
FAKE = """#!/bin/sh
count=$(cat runs 2>/dev/null || echo 0)
count=$((count + 1))
echo $count > runs
if [ $count -le {bad} ]; then
  echo "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 27/0."
  sleep 30
  exit 0
fi
echo "value = 1.5"
echo "DECK DONE"
"""


def fake_ngspice(tmp_path, monkeypatch, bad):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE.format(bad=bad))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "COSIM_POLL_S", 0.05)
    return tmp_path / "run"


def runs(folder):
    return int((folder / "runs").read_text())


def test_a_run_without_the_logic_ports_is_stopped_and_run_again(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, bad=2)
    text = spice.run("* deck\n", folder, "deck")
    assert spice.figures(text) == {"value": 1.5}
    assert runs(folder) == 3


def test_the_logic_ports_missing_in_every_run_fail(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, bad=spice.COSIM_ATTEMPTS)
    with pytest.raises(spice.SpiceError, match="without its ports"):
        spice.run("* deck\n", folder, "deck")
    assert runs(folder) == spice.COSIM_ATTEMPTS


def test_a_clean_run_is_made_once(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, bad=0)
    assert "DECK DONE" in spice.run("* deck\n", folder, "deck")
    assert runs(folder) == 1
