"""Merge the fingers of each MOS device in Magic's extracted lna_core into one multi-finger instance.

Magic writes every gate finger as its own transistor, nearly 500 of them in the core, and the chain benches
then run about five times slower than on the schematic. Fingers that share model, gate, bulk, finger width,
length and the pair of diffusion nets become one instance with their total width, their finger count as ng,
and the drain and source areas and perimeters summed on each net. Every other line, parasitic capacitors
included, is copied unchanged.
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


def merge(lines):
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
            groups[key] = {"fingers": 0, "area": {net: 0.0 for net in pair}, "perimeter": {net: 0.0 for net in pair},
                           "given": set()}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            given = value(parameters.get(area, "0"))
            group["area"][net] += given
            group["perimeter"][net] += value(parameters.get(perimeter, "0"))
            group["given"].add(given > 0)

    merged = []
    for index, key in enumerate(order):
        model, (first, second), gate, bulk, width, length, pre_layout = key
        group = groups[key]
        if first != second and len(group["given"]) > 1:
            raise NetlistError(f"fingers between {first} and {second} mix given and missing junction areas")
        total = value(width) * group["fingers"]
        line = f"Xmerged{index} {first} {gate} {second} {bulk} {model} w={total:.6g} l={length} ng={group['fingers']}"
        if True in group["given"]:
            line += (f" ad={group['area'][first]:.6g} pd={group['perimeter'][first]:.6g}"
                     f" as={group['area'][second]:.6g} ps={group['perimeter'][second]:.6g}")
        merged.append(line + f" pre_layout={pre_layout}")

    end = next((i for i, line in enumerate(others) if line.lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError("no .ends line")
    return others[:end] + merged + others[end:]


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    Path(target).write_text("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (NetlistError, TypeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
