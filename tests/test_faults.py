import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sampling_clock.toml"


def faults():
    return tomllib.loads(CONFIG.read_text())["fault"]


def patched_copy(tmp_path, patch):
    """Copy of every file the patch touches, patched with patch -p1 as sign-off applies it."""
    text = (ROOT / patch).read_text()
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)
    assert targets, f"{patch} names no file"
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(ROOT / patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return {target: (tmp_path / target).read_text() for target in targets}


# CONFIGURATION

def patches():
    return sorted(str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_names_a_test_bug_and_a_failing_row():
    listed = {fault["name"]: fault for fault in faults()}
    assert "fault_hold_code" in listed
    for fault in listed.values():
        assert fault["patch"] in patches()
        assert re.fullmatch(r"spec:\w+", fault["fails"])


@pytest.mark.parametrize("patch", patches())
def test_every_patch_says_it_is_a_test_bug(patch):
    assert (ROOT / patch).read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", patches())
def test_each_fault_applies_to_a_copy_and_changes_it(tmp_path, patch):
    for target, text in patched_copy(tmp_path, patch).items():
        assert text != (ROOT / target).read_text()


def test_a_patch_applied_twice_is_refused(tmp_path):
    patch = "tests/faults/fine_polarity.patch"
    patched_copy(tmp_path, patch)
    again = subprocess.run(["patch", "-p1", "--forward", "--dry-run", "-i", str(ROOT / patch)], cwd=tmp_path,
                           capture_output=True, text=True)
    assert again.returncode != 0


# FINE POLARITY

def test_fine_polarity_puts_an_inverter_before_every_fine_line(tmp_path):
    text = patched_copy(tmp_path, "tests/faults/fine_polarity.patch")["spice/dco.sp"]
    buffers = re.findall(r"^Xfine(\d+) fine(\d+) fine_line(\d+) vdd vss div_inv2$", text, re.MULTILINE)
    assert sorted(int(unit) for unit, _, _ in buffers) == list(range(64))
    assert all(unit == pin == line for unit, pin, line in buffers)
    banks = [line for line in text.splitlines() if line.startswith("Xbank")]
    assert len(banks) == 8
    assert not any(re.search(r"\bfine\d+\b", line) for line in banks)
