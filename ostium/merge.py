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


def subcircuits(texts):
    """Ports and element lines of every .subckt in the given netlists, by lower-case name."""
    found, name = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name][1].append(words)
    return found


def schematic_instances(texts, top):
    """Transistor instances of the flattened schematic of `top`, counted by model, gate, bulk,
    drain and source and length. Nets inside a cell are named as the extraction names them
    (x1_n), and a device with m > 1 counts once, since its copies share one mismatch draw."""
    cells = subcircuits(texts)
    if top.lower() not in cells:
        raise NetlistError(f"no schematic of {top}")
    counts = {}

    def walk(cell, prefix, nets):
        for words in cells[cell][1]:
            terminals = [word for word in words[1:] if "=" not in word]
            model, terminals = terminals[-1].lower(), [word.lower() for word in terminals[:-1]]
            mapped = [nets.get(net, net if net == "0" else prefix + net) for net in terminals]
            if model in cells:
                child = cells[model][0]
                walk(model, f"{prefix}{words[0].lower()}_", dict(zip(child, mapped)))
            elif MOS.match(model) and len(mapped) == 4:
                drain, gate, source, bulk = mapped
                if drain == gate == source == bulk:
                    continue
                length = next(number(word.split("=", 1)[1]) for word in words if word.lower().startswith("l="))
                key = (model, gate, bulk, tuple(sorted((drain, source))), round(length, 15))
                counts[key] = counts.get(key, 0) + 1

    walk(top.lower(), "", {port: port for port in cells[top.lower()][0]})
    return counts


def fingers_of(device):
    """A device line taken apart into its fingers, each with its share of width and areas."""
    name, drain, gate, source, bulk, model, parameters = device
    count = int(round(number(parameters.get("ng", "1"))))
    share = {key: f"{number(value) / count:.6g}" for key, value in parameters.items() if key in ("w", "ad", "as", "pd", "ps")}
    return [(name, drain, gate, source, bulk, model, parameters | share | {"ng": "1"})] * count


def split_group(devices, instances):
    """Parallel fingers dealt out to the schematic's separate instances, in drawn order."""
    if instances <= 1:
        return [devices]
    fingers = [finger for device in devices for finger in fingers_of(device)]
    if len(fingers) % instances:
        raise NetlistError(f"{len(fingers)} fingers of {devices[0][0]} do not divide among {instances} instances")
    size = len(fingers) // instances
    return [[(f"{finger[0]}_{index // size}",) + finger[1:] for finger in fingers[index:index + size]]
            for index in range(0, len(fingers), size)]


def merge(text, instances=None):
    """The netlist with parallel fingers merged and every device whose terminals share one net
    (a shorted dummy) left out. Fingers merge when model, gate, bulk, length, finger width and
    every other parameter agree and their drain and source are the same two nets. Where the
    schematic holds several separate instances of such a device (`instances`, from
    schematic_instances), the fingers merge into that many devices, so each keeps a mismatch draw
    of its own."""
    instances = instances or {}
    output, groups, order = [], {}, []
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            if line.lower().startswith(".ends"):
                for key in order:
                    _, drain, gate, source, bulk, model, parameters = groups[key][0]
                    schematic = (model.lower(), gate.lower(), bulk.lower(), tuple(sorted((drain.lower(), source.lower()))),
                                 round(number(parameters["l"]), 15))
                    output += [merge_group(part) for part in split_group(groups[key], instances.get(schematic, 1))]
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
    parser.add_argument("--schematic", type=Path, nargs="+", default=[],
                        help="netlists that hold the cell's schematic and its children, whose separate instances stay apart")
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        found = re.search(r"^\.subckt\s+(\S+)", text, re.I | re.M)
        if not found:
            raise NetlistError(f"{args.extracted}: no subcircuit")
        instances = schematic_instances([path.read_text() for path in args.schematic], found[1]) if args.schematic else None
        args.merged.write_text(merge(text, instances))
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
