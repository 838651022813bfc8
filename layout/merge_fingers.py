"""Merge the fingers of each MOS device in Magic's extracted lna_core into one multi-finger instance.

Magic writes every gate finger as its own transistor, nearly 500 of them in the core, and the chain benches
then run about five times slower than on the schematic. Fingers that share model, gate, bulk, finger width,
length and the pair of diffusion nets become one instance with their total width, their finger count as ng,
and the drain and source areas and perimeters summed on each net. Every other line, parasitic capacitors
included, is copied unchanged.

Where the schematic draws such a device as several instances (the two halves of each input and cascode side),
the fingers are dealt out to that many instances with the schematic's finger counts, in netlist order. The kit
draws one length error per instance whatever its width, so one instance for both halves would double the
variance of that error against the drawn layout.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * UNITS[match[2].lower()]


def parse_device(line):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"a MOS line needs four nets and a model: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"not a parameter: {word!r} in {line!r}")
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{name} has no {key}")
    return name, drain, gate, source, bulk, model, parameters


def sizes(finger_width, length):
    """Finger width and length as the schematic's and the extraction's groups are both keyed."""
    return f"{finger_width:.4g}", f"{length:.4g}"


def schematic_groups(lines, cell):
    """Finger counts of the schematic's instances, by model, diffusion pair, gate, bulk, finger width and length."""
    counts, inside = {}, False
    for line in lines:
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not (inside and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS):
            continue
        name, drain, gate, source, bulk, model, parameters = parse_device(" ".join(words))
        fingers = round(value(parameters.get("ng", "1")))
        if fingers < 1 or "m" in parameters:
            raise NetlistError(f"{name}: expected ng of at least 1 and no m in the schematic")
        finger_width = value(parameters["w"]) / fingers
        key = (model, tuple(sorted((drain, source))), gate, bulk) + sizes(finger_width, value(parameters["l"]))
        counts.setdefault(key, []).append(fingers)
    return counts


def device_line(name, key, fingers):
    model, (first, second), gate, bulk, width, length, pre_layout = key
    area = {first: 0.0, second: 0.0}
    perimeter = {first: 0.0, second: 0.0}
    given = set()
    for drain, source, parameters in fingers:
        for net, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
            value_given = value(parameters.get(area_key, "0"))
            area[net] += value_given
            perimeter[net] += value(parameters.get(perimeter_key, "0"))
            given.add(value_given > 0)
    if first != second and len(given) > 1:
        raise NetlistError(f"fingers between {first} and {second} mix given and missing junction areas")
    total = value(width) * len(fingers)
    line = f"{name} {first} {gate} {second} {bulk} {model} w={total:.6g} l={length} ng={len(fingers)}"
    if True in given:
        line += (f" ad={area[first]:.6g} pd={perimeter[first]:.6g}"
                 f" as={area[second]:.6g} ps={perimeter[second]:.6g}")
    return line + f" pre_layout={pre_layout}"


def merge(lines, schematic=None):
    schematic = schematic or {}
    groups, order, others = {}, [], []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS):
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse_device(line)
        if "m" in parameters or "ng" in parameters and value(parameters["ng"]) != 1:
            raise NetlistError(f"{name}: expected a single finger with no m")
        pair = tuple(sorted((drain, source)))
        key = (model, pair, gate, bulk, parameters["w"], parameters["l"], parameters.get("pre_layout", "1"))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((drain, source, parameters))

    merged = []
    for key in order:
        model, (first, second), gate, bulk, width, length, pre_layout = key
        fingers = groups[key]
        counts = schematic.get((model, (first, second), gate, bulk) + sizes(value(width), value(length)))
        if not counts or len(counts) == 1:
            counts = [len(fingers)]
        elif sum(counts) != len(fingers):
            raise NetlistError(f"{len(fingers)} fingers between {first} and {second} against {sum(counts)} in the schematic")
        start = 0
        for count in counts:
            instance = device_line(f"Xmerged{len(merged)}", key, fingers[start:start + count])
            merged.append(instance)
            start += count

    end = next((i for i, line in enumerate(others) if line.lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError("no .ends line")
    return others[:end] + merged + others[end:]


def main(source, target, schematic=None):
    lines = Path(source).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    cell = next((line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1), None)
    if cell is None:
        raise NetlistError("no .subckt line")
    schematic = Path(schematic) if schematic else Path(__file__).resolve().parent.parent / "ip" / f"{cell}.spice"
    groups = schematic_groups(schematic.read_text().splitlines(), cell)
    Path(target).write_text("\n".join(merge(lines, groups)) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (NetlistError, TypeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
