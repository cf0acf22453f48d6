import re
import sys

# Magic writes every finger of a drawn device as a transistor of its own, so the extracted top
# holds 40 instances for a 40-finger source. This joins the fingers that share gate, bulk, model,
# width, length and the pair of source and drain nets into one instance with nf fingers, the
# total width and the summed junctions, as the schematic writes it. Nets, capacitors, resistors
# and every other line pass unchanged, so the wiring capacitance is the extraction's own.

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def number_text(value):
    return f"{value:.6g}"


# PARSING
def mos_instance(fields, number):
    """The parts of a transistor line, or None for any other line."""
    if len(fields) < 6 or not fields[0][:1] in "Xx" or not MOS_MODEL.match(fields[5]):
        return None
    drain, gate, source, bulk, model = fields[1:6]
    values = {}
    for item in fields[6:]:
        key, sign, text = item.partition("=")
        if not sign:
            raise NetlistError(f"line {number}: '{item}' is not a parameter")
        try:
            values[key.lower()] = spice_number(text)
        except ValueError:
            raise NetlistError(f"line {number}: {key} = '{text}' is not a number") from None
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in values]
    if missing:
        raise NetlistError(f"line {number}: {fields[0]} lacks {', '.join(missing)}")
    extra = sorted(set(values) - {"w", "l", "nf", "m", *JUNCTIONS})
    if extra or values.get("m", 1.0) != 1.0:
        raise NetlistError(f"line {number}: {fields[0]} has parameters that are not joined ({', '.join(extra) or 'm'})")
    return {
        "name": fields[0],
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": bulk,
        "model": model,
        "values": values,
    }


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


# JOINING
def join(text):
    """The netlist with parallel fingers joined, and the transistor counts before and after."""
    groups = {}
    order = []
    before = 0
    for number, line in logical_lines(text):
        device = mos_instance(line.split(), number)
        if device is None:
            order.append(line)
            continue
        before += 1
        values = device["values"]

        # Fingers alternate their drain side, so the pair of nets is taken in name order.
        if device["drain"] > device["source"]:
            device["drain"], device["source"] = device["source"], device["drain"]
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        fingers = values.get("nf", 1.0)
        key = (
            device["gate"],
            device["bulk"],
            device["model"],
            device["drain"],
            device["source"],
            round(values["w"] / fingers, 9),
            round(values["l"], 9),
        )
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    lines = []
    after = 0
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        devices = groups[item]
        first = devices[0]
        total = {key: sum(device["values"][key] for device in devices) for key in ("w", *JUNCTIONS)}
        fingers = sum(device["values"].get("nf", 1.0) for device in devices)
        parameters = [f"w={number_text(total['w'])}", f"l={number_text(first['values']['l'])}", f"nf={fingers:.0f}"]
        parameters += [f"{key}={number_text(total[key])}" for key in JUNCTIONS]
        lines.append(
            " ".join([first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"], *parameters])
        )
        after += 1
    return "\n".join(lines) + "\n", before, after


# COMMAND
def main(argv):
    if len(argv) != 3:
        print("usage: fingers.py EXTRACTED JOINED", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as file:
            text = file.read()
        joined, before, after = join(text)
        if before == 0:
            raise NetlistError("holds no transistor")
        with open(target, "w") as file:
            file.write(joined)
    except OSError as error:
        print(f"fingers: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    print(f"fingers: {source}: {before} transistors joined into {after}, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
