import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# MAGIC SCRIPT
# Magic prints no count of violations, and lists each one only after 'antennacheck debug'. The
# number of areas it marks is printed as well, to cross-check the listing.
SCRIPT = """\
load {cell}
select top cell
puts "antenna: unit [cif scale out]"
extract all
puts "antenna: extracted"
feedback clear
antennacheck debug
antennacheck
puts "antenna: feedback [feedback count]"
puts "antenna: done"
quit -noprompt
"""

# MAGIC'S REPORT
CHECK_START = "Reading extract file."
CHECK_END = "antennacheck finished."
CHECK_LINES = [
    re.compile(r"Building flattened netlist\."),
    re.compile(r"Running antenna checks\."),
    re.compile(r"\d+ gates analyzed\."),
]
GROUP = [
    re.compile(r"Cell: (?P<cell>\S+)"),
    re.compile(r"Antenna violation detected at plane (?P<plane>\S+(?: contact)?)"),
    re.compile(r"Effective antenna ratio (?P<ratio>\S+) > limit (?P<limit>\S+)"),
    re.compile(r"Gate rect \((?P<gate>-?\d+ -?\d+)\) to \((?P<gate_top>-?\d+ -?\d+)\)"),
    re.compile(r"Antenna rect \((?P<wire>-?\d+ -?\d+)\) to \((?P<wire_top>-?\d+ -?\d+)\)"),
]
TRANSISTOR = re.compile(r"^device\s+(?:msubckt|mosfet|fet|subckt)\s+\S*fet", re.M)


class AntennaError(Exception):
    pass


@dataclass
class Violation:
    cell: str
    plane: str
    ratio: float
    limit: float
    gate: tuple  # lower left and upper right corners, um


@dataclass
class Result:
    violations: list = field(default_factory=list)
    marked: int = 0  # areas that Magic marked as feedback
    transistors: int = 0


# PARSING
def marker(lines, name):
    prefix = f"antenna: {name}"
    values = [line[len(prefix):].strip() for line in lines if line == prefix or line.startswith(prefix + " ")]
    if not values:
        raise AntennaError(f"Magic's output has no '{name}' line, so the run stopped early")
    return values[-1]


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise AntennaError(f"{what} '{text}' is not a number") from None


def parse_check(stdout):
    lines = [line.strip() for line in stdout.splitlines()]
    for name in ("unit", "extracted", "feedback", "done"):
        marker(lines, name)
    try:
        start = lines.index(CHECK_START)
        end = lines.index(CHECK_END, start)
    except ValueError:
        raise AntennaError("Magic's antenna check did not run to its end") from None
    if not lines.index("antenna: extracted") < start < end < lines.index("antenna: done"):
        raise AntennaError("Magic's output is out of order")
    for line in lines[start + 1:end]:
        if line and not any(pattern.fullmatch(line) for pattern in CHECK_LINES):
            raise AntennaError(f"unknown line in the antenna check: '{line}'")
    if "Running antenna checks." not in lines[start:end]:
        raise AntennaError("Magic read no extraction to check")

    unit = number(marker(lines, "unit"), "the unit")
    marked = marker(lines, "feedback")
    if not marked.isdigit():
        raise AntennaError(f"the feedback count '{marked}' is not a count")
    return unit, int(marked)


# Magic prints each violation as a group of five lines on its error stream. Every other line
# there fails the check, because a warning or error of Magic's may mean a partial extraction.
def parse_violations(stderr, unit):
    violations = []
    fields = {}
    position = 0
    for line in stderr.splitlines():
        line = line.strip()
        if not line:
            continue
        match = GROUP[position].fullmatch(line)
        if not match:
            raise AntennaError(f"unknown line from Magic: '{line}'")
        fields.update(match.groupdict())
        position += 1
        if position == len(GROUP):
            corners = [number(value, "a gate corner") * unit for key in ("gate", "gate_top") for value in fields[key].split()]
            violations.append(Violation(
                cell=fields["cell"],
                plane=fields["plane"],
                ratio=number(fields["ratio"], "the ratio"),
                limit=number(fields["limit"], "the limit"),
                gate=tuple(round(value, 3) for value in corners),
            ))
            fields = {}
            position = 0
    if position:
        raise AntennaError("the last violation Magic printed is cut short")
    return violations


def parse(stdout, stderr):
    unit, marked = parse_check(stdout)
    violations = parse_violations(stderr, unit)
    if bool(violations) != bool(marked):
        raise AntennaError(f"Magic printed {len(violations)} violations but marked {marked} areas")
    return Result(violations=violations, marked=marked)


# RUNNING MAGIC
def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    path = Path(root) / MAGICRC
    if not path.is_file():
        raise AntennaError(f"no Magic start-up file at {path}")
    return path


# The .mag files are copied into the run folder because Magic writes each .ext file next to
# the .mag that it read, and the layout folder must stay as drawn.
def run(cell, layout, out, magic=("magic",)):
    layout = Path(layout)
    out = Path(out)
    if not (layout / f"{cell}.mag").is_file():
        raise AntennaError(f"no {cell}.mag in {layout}")
    rc = magic_rc()

    out.mkdir(parents=True, exist_ok=True)
    for old in list(out.glob("*.ext")) + list(out.glob("*.mag")):
        old.unlink()
    for drawn in layout.glob("*.mag"):
        shutil.copy(drawn, out)
    (out / "antenna.tcl").write_text(SCRIPT.format(cell=cell))

    command = [*magic, "-dnull", "-noconsole", "-rcfile", str(rc), "antenna.tcl"]
    try:
        process = subprocess.run(command, cwd=out, stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise AntennaError(f"cannot start Magic ({error.strerror})") from None
    (out / "antenna.log").write_text(process.stdout)
    (out / "antenna.err").write_text(process.stderr)
    if process.returncode < 0:
        raise AntennaError(f"Magic was ended by signal {-process.returncode}")
    if process.returncode:
        raise AntennaError(f"Magic exited with code {process.returncode}")

    result = parse(process.stdout, process.stderr)
    extraction = out / f"{cell}.ext"
    if not extraction.is_file():
        raise AntennaError(f"Magic wrote no {extraction}")
    result.transistors = sum(len(TRANSISTOR.findall(path.read_text(errors="replace"))) for path in out.glob("*.ext"))
    if not result.transistors:
        raise AntennaError("the extraction holds no transistor, so no gate was checked")
    return result


def main(argv):
    parser = argparse.ArgumentParser(prog="antenna", description="Magic's antenna check of a drawn cell.")
    parser.add_argument("cell")
    parser.add_argument("--layout", default="build/layout", help="folder of the cell's .mag files")
    parser.add_argument("--out", default="build/antenna", help="run folder")
    arguments = parser.parse_args(argv[1:])

    try:
        result = run(arguments.cell, arguments.layout, arguments.out)
    except AntennaError as error:
        print(f"antenna: {arguments.cell}: {error}", file=sys.stderr)
        return 1

    for violation in result.violations:
        x0, y0, x1, y1 = violation.gate
        print(f"antenna: {violation.cell}: {violation.plane} ratio {violation.ratio:g} over {violation.limit:g}, "
              f"gate ({x0:g} {y0:g}) to ({x1:g} {y1:g}) um")
    count = len(result.violations)
    print(f"antenna: {arguments.cell}: {count} violation{'' if count == 1 else 's'}, "
          f"{result.transistors} transistors in the extracted cells")
    return 1 if result.violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
