import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from modrin import antenna  # noqa: E402

CASES = Path(__file__).parent / "cases"
SIDEWALL_RATIO = 2 * 200.14 * 0.36 / 0.15  # metal1 of the long wire over its gate


def read(name):
    return (CASES / name).read_text()


# DRAWN CASES
@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(antenna.magic_rc()), str(CASES / "antenna_gates.tcl")]
    subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    return folder


def test_long_wire_is_caught(layout, tmp_path):
    result = antenna.run("antenna_long_wire", layout, tmp_path)
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert violation.plane == "metal1"
    assert violation.limit == 400
    assert violation.ratio == pytest.approx(SIDEWALL_RATIO, rel=0.02)
    assert violation.gate == (0.425, 0.0, 0.575, 1.0)
    assert result.transistors == 2


def test_short_wire_passes(layout, tmp_path):
    result = antenna.run("antenna_short_wire", layout, tmp_path)
    assert result.violations == []
    assert result.marked == 0
    assert result.transistors == 1


def test_exit_status(layout, tmp_path, capsys):
    def status(cell):
        return antenna.main(["antenna", cell, "--layout", str(layout), "--out", str(tmp_path / cell)])

    assert status("antenna_long_wire") == 1
    assert "metal1 ratio 960" in capsys.readouterr().out
    assert status("antenna_short_wire") == 0


def test_missing_cell_fails(layout, tmp_path):
    with pytest.raises(antenna.AntennaError, match="no antenna_none.mag"):
        antenna.run("antenna_none", layout, tmp_path)


# MAGIC THAT CANNOT RUN
def test_missing_magic_fails(layout, tmp_path):
    with pytest.raises(antenna.AntennaError, match="cannot start Magic"):
        antenna.run("antenna_short_wire", layout, tmp_path / "out", magic=(str(tmp_path / "magic"),))


def test_crashed_magic_fails(layout, tmp_path):
    with pytest.raises(antenna.AntennaError, match="signal"):
        antenna.run("antenna_short_wire", layout, tmp_path, magic=("bash", str(CASES / "antenna_magic_crash.sh")))


def test_missing_kit_fails(layout, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(antenna.AntennaError, match="start-up file"):
        antenna.run("antenna_short_wire", layout, tmp_path)


# MAGIC'S REPORT
def test_report_of_one_violation():
    result = antenna.parse(read("antenna_long_wire.log"), read("antenna_long_wire.err"))
    assert [(v.cell, v.plane, v.ratio, v.limit) for v in result.violations] == [
        ("antenna_long_wire", "metal1", 960.049, 400.0)
    ]
    assert result.marked == 4


def test_contact_plane_is_read():
    errors = read("antenna_long_wire.err").replace("plane metal1", "plane metal1 contact")
    result = antenna.parse(read("antenna_long_wire.log"), errors)
    assert result.violations[0].plane == "metal1 contact"


@pytest.mark.parametrize(
    "log, errors, message",
    [
        ("antenna_unfinished.log", "", "stopped early"),
        ("antenna_garbled.log", "antenna_long_wire.err", "unknown line in the antenna check"),
        ("antenna_long_wire.log", "antenna_cut.err", "cut short"),
        ("antenna_long_wire.log", "", "printed 0 violations but marked 4"),
        ("", "", "stopped early"),
    ],
)
def test_broken_report_fails(log, errors, message):
    stdout = read(log) if log else ""
    stderr = read(errors) if errors else ""
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.parse(stdout, stderr)


def test_unknown_error_line_fails():
    with pytest.raises(antenna.AntennaError, match="unknown line from Magic"):
        antenna.parse(read("antenna_long_wire.log"), read("antenna_read_error.err"))


def test_check_without_end_fails():
    stdout = read("antenna_long_wire.log").replace("antennacheck finished.\n", "")
    with pytest.raises(antenna.AntennaError, match="did not run to its end"):
        antenna.parse(stdout, read("antenna_long_wire.err"))
