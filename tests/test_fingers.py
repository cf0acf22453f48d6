import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from modrin import fingers  # noqa: E402

SCRIPT = ROOT / "python" / "modrin" / "fingers.py"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def parameters(line):
    return dict(item.split("=") for item in line.split()[6:])


# JOINING
def test_alternating_fingers_join_with_their_junctions():
    text = (
        f"X0 d g s VSS {NFET} ad=1 pd=10 as=2 ps=20 w=4 l=0.5\n"
        f"X1 s g d VSS {NFET} ad=3 pd=30 as=4 ps=40 w=4 l=0.5\n"
        f"X2 d g s VSS {NFET} ad=5 pd=50 as=6 ps=60 w=4 l=0.5\n"
    )
    joined, before, after = fingers.join(text)
    assert (before, after) == (3, 1)
    [line] = device_lines(joined)
    assert line.split()[1:6] == ["d", "g", "s", "VSS", NFET]
    values = parameters(line)
    assert float(values["w"]) == 12 and values["nf"] == "3" and float(values["l"]) == 0.5
    # X1 has its drain on s, so its ad and as change places before the sum
    assert float(values["ad"]) == 1 + 4 + 5
    assert float(values["as"]) == 2 + 3 + 6
    assert float(values["pd"]) == 10 + 40 + 50
    assert float(values["ps"]) == 20 + 30 + 60


def test_names_in_either_order_give_the_same_pair():
    forward = f"X0 a g b VSS {NFET} ad=1 pd=1 as=2 ps=2 w=1 l=1\n"
    backward = f"X0 b g a VSS {NFET} ad=2 pd=2 as=1 ps=1 w=1 l=1\n"
    assert fingers.join(forward)[0] == fingers.join(backward)[0]


@pytest.mark.parametrize(
    "other",
    [
        f"X1 d g2 s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",  # another gate
        f"X1 d g s VDD {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",  # another bulk
        f"X1 d g s VSS {PFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",  # another model
        f"X1 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=2 l=0.5",  # another width
        f"X1 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",  # another length
        f"X1 d g x VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",  # another source net
    ],
)
def test_devices_that_differ_stay_apart(other):
    text = f"X0 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5\n{other}\n"
    joined, before, after = fingers.join(text)
    assert (before, after) == (2, 2)


def test_other_lines_pass_unchanged_in_place():
    text = (
        "* modrin, extracted by Magic\n"
        ".subckt top VDD VSS A\n"
        f"X0 A A VSS VSS {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n"
        "X9 A B VSS sky130_fd_pr__res_high_po w=0.35 l=105\n"
        "C0 A VSS 1.5f\n"
        f"X1 VSS A A VSS {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n"
        ".ends top\n"
    )
    joined, before, after = fingers.join(text)
    lines = joined.splitlines()
    assert lines[:2] == text.splitlines()[:2]
    assert lines[3:] == ["X9 A B VSS sky130_fd_pr__res_high_po w=0.35 l=105", "C0 A VSS 1.5f", ".ends top"]
    assert parameters(lines[2])["nf"] == "2"


def test_suffixes_and_continuation_lines_are_read():
    text = f"X0 d g s VSS {NFET} ad=1 pd=1\n+ as=2.5k ps=1.2meg w=4 l=0.5\nX1 d g s VSS {NFET} ad=1 pd=1 as=500 ps=800k w=4 l=0.5\n"
    [line] = device_lines(fingers.join(text)[0])
    values = parameters(line)
    assert float(values["as"]) == pytest.approx(3000)
    assert float(values["ps"]) == pytest.approx(2.0e6)


# BAD INPUT
@pytest.mark.parametrize(
    "line, message",
    [
        (f"X0 d g s VSS {NFET} ad=1 pd=1 as=1 w=4 l=0.5", "lacks ps"),
        (f"X0 d g s VSS {NFET} ad=1 pd=1 as=1 ps=x1 w=4 l=0.5", "is not a number"),
        (f"X0 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5 stray", "is not a parameter"),
        (f"X0 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5 m=2", "not joined"),
    ],
)
def test_garbled_transistor_fails(line, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.join(line + "\n")


def test_script_fails_on_missing_file(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice", tmp_path / "out.spice"], capture_output=True, text=True)
    assert run.returncode == 1
    assert "none.spice" in run.stderr and not (tmp_path / "out.spice").exists()


def test_script_fails_on_netlist_without_transistors(tmp_path):
    (tmp_path / "in.spice").write_text("C0 a 0 1f\n")
    run = subprocess.run([sys.executable, SCRIPT, tmp_path / "in.spice", tmp_path / "out.spice"], capture_output=True, text=True)
    assert run.returncode == 1
    assert "holds no transistor" in run.stderr


def test_script_writes_and_counts(tmp_path):
    (tmp_path / "in.spice").write_text(
        f"X0 d g s VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5\nX1 s g d VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5\n"
    )
    run = subprocess.run([sys.executable, SCRIPT, tmp_path / "in.spice", tmp_path / "out.spice"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "2 transistors joined into 1" in run.stdout
    assert len(device_lines((tmp_path / "out.spice").read_text())) == 1


# SAME CIRCUIT
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_joined_device_carries_the_fingers_current(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.exists(), f"the kit's model library is missing: {kit}"
    finger = "ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5"
    fingered = "".join(
        f"X{k} d g s 0 {NFET} {finger}\n" if k % 2 == 0 else f"X{k} s g d 0 {NFET} {finger}\n" for k in range(4)
    )
    joined = fingers.join(fingered)[0]
    currents = []
    for name, devices in (("fingered", fingered), ("joined", joined)):
        deck = (
            f"* {name}\n.lib {kit} tt\n"
            "Vd d 0 1.2\nVg g 0 0.9\nVs s 0 0\n"
            f"{devices}"
            ".control\nop\nprint -i(vd)\n.endc\n.end\n"
        )
        (tmp_path / f"{name}.sp").write_text(deck)
        (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout[-2000:]
        line = next(line for line in run.stdout.splitlines() if "i(vd)" in line and "=" in line)
        currents.append(float(line.split("=")[1]))
    assert currents[0] > 1e-5
    assert currents[1] == pytest.approx(currents[0], rel=1e-6)
