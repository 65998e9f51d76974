"""Merge the parallel fingers of an extracted netlist into one device each, as the schematic writes them."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
AREAS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    try:
        return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of an extracted MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unreadable device parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge_group(devices):
    """One device line for parallel fingers, all oriented as the first one."""
    name, drain, gate, source, bulk, model, first = devices[0]
    totals = {"w": 0.0, "ng": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for _, this_drain, _, _, _, _, parameters in devices:
        swapped = this_drain != drain
        for key in totals:
            value = parameters.get(AREAS[key] if swapped and key in AREAS else key)
            if key == "ng":
                totals[key] += number(value) if value else 1.0
            elif value is not None:
                totals[key] += number(value)
    rest = {key: value for key, value in first.items() if key not in totals}
    words = [name, drain, gate, source, bulk, model]
    if any(key in device[6] for device in devices for key in AREAS):
        words += [f"{key}={totals[key]:.6g}" for key in ("ad", "pd", "as", "ps")]
    words += [f"w={totals['w']:.6g}", f"l={rest.pop('l')}", f"ng={totals['ng']:.0f}"]
    words += [f"{key}={value}" for key, value in rest.items()]
    return " ".join(words)


def merge(text):
    """The netlist with parallel fingers merged and every device whose terminals share one net
    (a shorted dummy) left out. Fingers merge when model, gate, bulk, length, finger width and
    every other parameter agree and their drain and source are the same two nets."""
    output, groups, order = [], {}, []
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            if line.lower().startswith(".ends"):
                output += [merge_group(groups[key]) for key in order]
                groups, order = {}, []
            output.append(line)
            continue
        _, drain, gate, source, bulk, model, parameters = device
        if drain == gate == source == bulk:
            continue
        fingers = number(parameters.get("ng", "1"))
        finger_width = round(number(parameters["w"]) / fingers, 15)
        other = tuple(sorted((key, value) for key, value in parameters.items() if key not in ("w", "ng", "ad", "as", "pd", "ps")))
        key = (model, gate, bulk, tuple(sorted((drain, source))), finger_width, other)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if groups:
        raise NetlistError("devices after the last .ends")
    return "\n".join(output).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{args.extracted}: no subcircuit")
        args.merged.write_text(merge(text))
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
