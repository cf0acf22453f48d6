import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
LEAF_FILES = ["modrin_bias.spice", "modrin_pump.spice", "modrin_replica.spice", "modrin_core.spice", "modrin_amp.spice", "modrin_boost.spice"]
KIT_DEVICE = re.compile(r"\bsky130_fd_pr__(\w+)")
COMMENT = re.compile(r"\s[$;]\s")
OWN_CELL = re.compile(r"\bmodrin_\w+\s*$")


def instance_lines(path):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if line and not line.startswith(("*", ".")):
            yield number, line


def split_comment(line):
    parts = COMMENT.split(line + " ", maxsplit=1)
    return parts[0], parts[1].strip() if len(parts) > 1 else ""


def parameters(line):
    body = split_comment(line)[0]
    return {key.lower(): value for key, value in re.findall(r"(\w+)=([^\s]+)", body)}


def kit_junctions(width, fingers):
    # The kit's rule for a device drawn with nf fingers and shared diffusions
    per_finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * per_finger * 0.29,
        "as": sources * per_finger * 0.29,
        "pd": 2 * drains * (per_finger + 0.29),
        "ps": 2 * sources * (per_finger + 0.29),
    }


@pytest.mark.parametrize("name", LEAF_FILES)
def test_leaf_cells_hold_kit_devices_only(name):
    for number, line in instance_lines(CELLS / name):
        assert line[0] in "Xx", f"{name}:{number} is not a subcircuit instance: {line}"
        body = split_comment(line)[0]
        assert KIT_DEVICE.search(body) or OWN_CELL.search(body), f"{name}:{number} is neither a kit device nor a Modrin cell"


@pytest.mark.parametrize("name", LEAF_FILES)
def test_every_mosfet_has_kit_junctions(name):
    checked = 0
    for number, line in instance_lines(CELLS / name):
        device = KIT_DEVICE.search(split_comment(line)[0])
        if not device or not re.match(r"[np]fet", device.group(1)):
            continue
        values = parameters(line)
        missing = {"w", "l", "nf", "ad", "as", "pd", "ps"} - values.keys()
        assert not missing, f"{name}:{number} lacks {sorted(missing)}"
        expected = kit_junctions(float(values["w"]), int(values["nf"]))
        for key, value in expected.items():
            assert float(values[key]) == pytest.approx(value, rel=1e-3, abs=1e-3), f"{name}:{number} {key}"
        checked += 1
    assert checked or name == "modrin_core.spice"


def test_no_multiplier_on_own_cells():
    for path in CELLS.glob("*.spice"):
        for number, line in instance_lines(path):
            body = split_comment(line)[0]
            if OWN_CELL.search(body.split()[-1] + "\n"):
                assert not re.search(r"\bm\s*=", body, re.IGNORECASE), f"{path.name}:{number} puts m= on a Modrin cell"


def test_kit_junction_rule_on_known_devices():
    one = kit_junctions(4.0, 1)
    assert one == pytest.approx({"ad": 1.16, "as": 1.16, "pd": 8.58, "ps": 8.58})
    ten = kit_junctions(240.0, 10)
    assert ten == pytest.approx({"ad": 34.8, "as": 41.76, "pd": 242.9, "ps": 291.48})
