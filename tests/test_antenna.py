"""The antenna check's reading of Magic's log, and one run each on a bad and a good lone device."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import antenna  # noqa: E402

FINISHED = "Running antenna checks.\nantennacheck finished.\n"


def test_count_is_read():
    assert antenna.count_errors(FINISHED + "antenna_errors 6\n") == 6
    assert antenna.count_errors(FINISHED + "antenna_errors 0\n") == 0


@pytest.mark.parametrize("log", [
    "antenna_errors 0\n",
    FINISHED,
    FINISHED + "antenna_errors six\n",
    FINISHED + "antenna_errors 0\nantenna_errors 0\n",
    "",
])
def test_unfinished_or_garbled_log_fails(log):
    with pytest.raises(antenna.CheckError):
        antenna.count_errors(log)


def lone_device(tmp_path, length):
    script = (ROOT / "tests/cases/antenna_gate_wire.tcl").read_text().replace("${LENGTH}", str(length))
    (tmp_path / "draw.tcl").write_text(script)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", antenna.MAGICRC, "draw.tcl"], cwd=tmp_path,
                   check=True, capture_output=True, stdin=subprocess.DEVNULL)
    return tmp_path / "antenna_gate_wire.gds"


def test_long_gate_wire_is_caught(tmp_path):
    assert antenna.check(lone_device(tmp_path, 400), "antenna_gate_wire") > 0


def test_short_gate_wire_passes(tmp_path):
    assert antenna.check(lone_device(tmp_path, 2), "antenna_gate_wire") == 0


def test_missing_layout_fails(tmp_path, capsys):
    sys.argv = ["antenna.py", "lna_stage", "--layouts", str(tmp_path)]
    assert antenna.main() == 1
    assert "failed to run" in capsys.readouterr().out
