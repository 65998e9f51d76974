"""Reconstruct the input current from a conversion's decision record."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

IREF = 125e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class RecordError(ValueError):
    pass


@dataclass
class Window:
    start: int
    cycles: int
    sum_d: int

    def current(self, iref=IREF):
        return iref * self.sum_d / self.cycles


@dataclass
class OverRange:
    cycle: int
    high: bool


def spice_number(text):
    text = text.strip().lower()
    for suffix in ("f", "p", "n", "u", "m", ""):
        if suffix and text.endswith(suffix):
            return float(text[:-1]) * SUFFIXES[suffix]
    return float(text)


def read_levels(path):
    """Voltages of D, one per cycle, from a wrdata file (time, value pairs; a header line may lead)."""
    lines = Path(path).read_text().split("\n")
    levels = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and not levels:
                continue
            raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}")
        if len(values) != 2:
            raise RecordError(f"{path}:{number}: expected time and level, got {line.strip()!r}")
        levels.append(values[1])
    if not levels:
        raise RecordError(f"{path}: empty decision record")
    return levels


def to_bits(levels, supply):
    """Logic values of D. A level between 30 % and 70 % of the supply is no decision."""
    bits = []
    for cycle, level in enumerate(levels):
        if level > 0.7 * supply:
            bits.append(1)
        elif level < 0.3 * supply:
            bits.append(0)
        else:
            raise RecordError(f"cycle {cycle}: D at {level:.3f} V is neither low nor high")
    return bits


def rising_edges(bits, first):
    return [cycle for cycle in range(max(first, 1), len(bits)) if bits[cycle] and not bits[cycle - 1]]


def window(bits, lead_in, cycles):
    """The window opens on the first rising edge of D after the lead-in and closes before the first
    rising edge that comes at least `cycles` cycles later. D counts +1 high and -1 low."""
    opening = rising_edges(bits, lead_in)
    if not opening:
        raise RecordError(f"no rising edge of D after cycle {lead_in} in {len(bits)} cycles")
    start = opening[0]
    closing = rising_edges(bits, start + cycles)
    if not closing:
        raise RecordError(f"the record ends before a window of {cycles} cycles from cycle {start} closes")
    length = closing[0] - start
    return Window(start, length, sum(2 * bit - 1 for bit in bits[start:closing[0]]))


def reports(bits, cycles=2048, limit=4095):
    """What the window counter reports for a run of D from reset: back-to-back windows, each opened
    by a rising edge and closed by the first rising edge at least `cycles` cycles later, and an
    over-range with D's level once `limit` cycles pass without a closing edge. D before the first
    cycle counts as high, so a run that starts high opens no window on its first cycle."""
    found, previous, open_, start, count, sum_d = [], 1, False, 0, 0, 0
    for cycle, bit in enumerate(bits):
        rising = bit and not previous
        if rising and open_ and count >= cycles:
            found.append(Window(start, count, sum_d))
        if rising and (not open_ or count >= cycles):
            open_, start, count, sum_d = True, cycle, 0, 0
        if open_:
            sum_d += 2 * bit - 1
        count += 1
        if count == limit:
            found.append(OverRange(cycle, bool(bit)))
            open_, count, sum_d = False, 0, 0
        previous = bit
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=["conv", "conv_full"], help="take the window length from the bench")
    parser.add_argument("--record", help="D record (default $SIGNOFF_DIR/d_record.txt)")
    parser.add_argument("--cycles", type=int, help="least window length in cycles")
    parser.add_argument("--lead-in", type=int, default=64)
    parser.add_argument("--iin", help="applied current, such as 80n (default $SIGNOFF_IIN)")
    parser.add_argument("--vddd", type=float, help="logic supply in V (default $SIGNOFF_VDDD)")
    args = parser.parse_args(argv)
    cycles = args.cycles or {"conv": 256, "conv_full": 2048}.get(args.bench)
    record = args.record or Path(os.environ.get("SIGNOFF_DIR", "."), "d_record.txt")
    iin = args.iin if args.iin is not None else os.environ.get("SIGNOFF_IIN")
    vddd = args.vddd or float(os.environ.get("SIGNOFF_VDDD", "nan"))
    try:
        if cycles is None or iin is None or not vddd > 0:
            raise RecordError("need the window length, the applied current and the logic supply")
        found = window(to_bits(read_levels(record), vddd), args.lead_in, cycles)
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    applied = spice_number(iin)
    rebuilt = found.current()
    print(f"window_start = {found.start}")
    print(f"window_cycles = {found.cycles}")
    print(f"sum_d = {found.sum_d}")
    print(f"iin_applied_na = {applied * 1e9:.4f}")
    print(f"iin_rebuilt_na = {rebuilt * 1e9:.4f}")
    print(f"error_na = {abs(rebuilt - applied) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
