"""Wiring capacitance from the channel's switching nets to SUM and to OUT, read from its flat extraction."""

import argparse
import os
import re
import sys
from pathlib import Path

CELL = "channel"
VICTIMS = ["sum", "out"]
REQUIRED = ["SUM", "OUT", "CLK", "D", "CMP"]
SWITCHING = ["CLK", "D", "CMP", "xswitch_pair_dhigh", "xswitch_pair_dlow", "xswitch_pair_shifta",
             "xswitch_pair_shiftb", "xswitch_pair_dbar"]
# The latch nodes swing by one gate-source voltage at each decision, GAIN and SHIFT from VSS to VDDA,
# and HEAD, the starved inverter's source, falls far below VDDA while the inverter switches.
COMPARATOR = ["xcomparator_LEFT", "xcomparator_RIGHT", "xcomparator_GAIN", "xcomparator_SHIFT", "xcomparator_HEAD"]
FLIP_FLOP = "xff_"
CAPACITOR_CELLS = {"cparasitic"}
MIM_CELLS = {"cap_cmim", "cap_rfcmim"}
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def logical_lines(text):
    """(line number, text) of each element or directive, continuations joined and comments cut."""
    lines = []
    for index, line in enumerate(text.split("\n"), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {index}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((index, line.strip()))
    return lines


def cell_lines(text, cell=CELL):
    """Element lines of one subcircuit of a netlist that holds several."""
    found, body, inside = False, [], False
    for index, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"line {index}: subcircuit inside {cell}")
            if len(words) > 1 and words[1].lower() == cell:
                if found:
                    raise NetlistError(f"line {index}: second subcircuit {cell}")
                found, inside = True, True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append((index, words))
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return body


def split_parameters(words):
    bare = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return bare, parameters


def terminals(words):
    """Nets of one element line, or None for an element this reader does not know."""
    bare, _ = split_parameters(words)
    letter = words[0][0].lower()
    if letter in "crld":
        return bare[1:3]
    if letter == "m":
        return bare[1:5]
    if letter == "x":
        return bare[1:-1]
    return None


def capacitor(words):
    """(net, net, farads) of a capacitor line or of a capacitor cell, None for any other element.
    A MIM capacitor gives None as its value."""
    bare, parameters = split_parameters(words)
    letter = words[0][0].lower()
    if letter == "x":
        cell = bare[-1].lower()
        if cell not in MIM_CELLS | CAPACITOR_CELLS:
            return None
        if len(bare) != 4 or (cell in CAPACITOR_CELLS and "c" not in parameters):
            raise NetlistError(f"unreadable capacitor cell: {' '.join(words)}")
        if cell in MIM_CELLS:
            return bare[1], bare[2], None
        value = number(parameters["c"])
    elif letter == "c":
        if len(bare) == 4:
            value = number(bare[3])
        elif len(bare) == 3 and "c" in parameters:
            value = number(parameters["c"])
        else:
            raise NetlistError(f"unreadable capacitor: {' '.join(words)}")
    else:
        return None
    value *= number(parameters.get("m", "1"))
    if not value >= 0:
        raise NetlistError(f"negative capacitance: {' '.join(words)}")
    return bare[1], bare[2], value


def figure_name(net):
    return re.sub(r"\W", "_", net.lower())


def coupling(text):
    """{victim: {switching net: farads}} over every switching net of the channel."""
    body = cell_lines(text)

    # NETS PRESENT
    nets = set()
    for _, words in body:
        found = terminals(words)
        if found is not None:
            nets.update(net.lower() for net in found)

    missing = [net for net in REQUIRED + SWITCHING + COMPARATOR if net.lower() not in nets]
    flip_flop = sorted(net for net in nets if net.startswith(FLIP_FLOP))
    if not flip_flop:
        missing.append(FLIP_FLOP + "*")
    if missing:
        raise NetlistError(f"{CELL} has no net {', '.join(dict.fromkeys(missing))}")

    switching = [net.lower() for net in SWITCHING + COMPARATOR] + flip_flop
    names = [figure_name(net) for net in switching]
    if len(set(names)) != len(names):
        raise NetlistError("two switching nets give one figure name")
    watched = set(switching) | set(VICTIMS)

    # SUMS BY PAIR
    totals = {victim: dict.fromkeys(switching, 0.0) for victim in VICTIMS}
    for index, words in body:
        named = {word.lower() for word in words[1:]} & watched
        if not named:
            continue
        if terminals(words) is None:
            raise NetlistError(f"line {index}: unknown element on {', '.join(sorted(named))}: {' '.join(words)}")
        try:
            found = capacitor(words)
        except NetlistError as error:
            raise NetlistError(f"line {index}: {error}") from None
        if found is None:
            continue
        first, second, value = found[0].lower(), found[1].lower(), found[2]
        for victim, other in ((first, second), (second, first)):
            if victim in totals and other in totals[victim]:
                # A MIM plate is a drawn capacitor with its own corners, so one between a switching
                # net and SUM or OUT stops the run instead of being summed as wiring.
                if value is None:
                    raise NetlistError(f"line {index}: MIM capacitor between {other} and {victim}")
                totals[victim][other] += value
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=os.environ.get("SIGNOFF_NETLIST") or None)
    args = parser.parse_args(argv)
    try:
        if args.netlist is None:
            raise NetlistError("no netlist given and SIGNOFF_NETLIST is not set")
        totals = coupling(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for victim, values in totals.items():
        for net, value in values.items():
            print(f"coupling_{victim}_{figure_name(net)}_af = {value * 1e18:.2f}")
        print(f"coupling_{victim}_total_af = {sum(values.values()) * 1e18:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
