"""Self-checking bench of the window counter: Icarus runs compared with the reference counter."""

import argparse
import difflib
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ostium import model, reconstruct

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "window_counter.sv", ROOT / "tests" / "logic" / "window_counter_tb.sv"]
TOP = "window_counter_tb"
CYCLES = 2048
LIMIT = 4095
RESET_CYCLES = 4
MID_RESET_CYCLES = 250  # 1 ms at 250 kHz
MODEL_TOLERANCE = 2e-9
CONSTANT_NA = [-100, -99.3, -80, -63.1, -37.5, -0.7, 0, 12.5, 41.9, 80, 100]
BEYOND_NA = [-140, 131]
CONSTANT_CYCLES = 7500
HELD_CYCLES = 5000
RUN_SECONDS = 300

# RSTN changes a quarter period after a rising edge, and the reset synchroniser lets the counter go
# on the second falling edge after a release. The first D counted is therefore the one launched two
# cycles after the release, and the D captured just before RSTN falls again is never counted.
SYNC_CYCLES = 2

UNKNOWN = re.compile(r"[xXzZ]$")
NUMBER = re.compile(r"-?\d+$")


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    bits: list
    resets: list = field(default_factory=list)  # (first cycle, length) of each RSTN pulse after the first
    least_windows: int = 0
    over_range: bool = False
    cycles: int = CYCLES  # least window length

    def reset_levels(self):
        levels = [0] * RESET_CYCLES + [1] * (len(self.bits) - RESET_CYCLES)
        for first, length in self.resets:
            levels[first:first + length] = [0] * length
        return levels

    def segments(self):
        """(cycle RSTN falls, first counted cycle, cycle after the last counted) for each reset."""
        starts = [(0, RESET_CYCLES)] + [(first, first + length) for first, length in self.resets]
        ends = [first for first, _ in self.resets] + [len(self.bits)]
        return [(fall, rise + SYNC_CYCLES, end - 1) for (fall, rise), end in zip(starts, ends)]

    def expected(self):
        return [as_tuples(reconstruct.reports(self.bits[first:end], self.cycles, LIMIT))
                for _, first, end in self.segments()]


def as_tuples(found):
    """Reference reports as the counter prints them: sum_d, cycles, over_range, over_high."""
    return [(report.sum_d, report.cycles, 0, 0) if isinstance(report, reconstruct.Window)
            else (0, LIMIT, 1, int(report.high)) for report in found]


# REFERENCE RECORDS
def model_bits(iin, cycles):
    record = model.decisions(model.Parameters.ideal(), iin, cycles, seed=0)
    bits = [int(bit) for bit in record]
    if len(bits) != cycles or any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"the model gave {len(bits)} decisions, not {cycles} of 0 or 1, at {iin * 1e9:g} nA")
    return bits


def check_follows(bits, iin):
    mean = reconstruct.IREF * sum(2 * bit - 1 for bit in bits) / len(bits)
    if abs(mean - iin) > MODEL_TOLERANCE:
        raise BenchError(f"the model's record averages {mean * 1e9:.2f} nA at an input of {iin * 1e9:g} nA")


def after_reset(bits):
    return [1] * (RESET_CYCLES + SYNC_CYCLES) + bits


def reset_case(iin=23.7e-9, cycles=11000):
    """A run with RSTN low for 250 cycles in mid-conversion. The release is placed where the first
    counted D is high after a low one, and where a counter whose previous D reset low would
    report otherwise."""
    bits = model_bits(iin, cycles)
    first = RESET_CYCLES + SYNC_CYCLES
    window = reconstruct.reports(bits[first:], CYCLES, LIMIT)[0]
    opened = first + window.start + window.cycles
    for fall in range(opened + CYCLES // 2, opened + CYCLES):
        counted = fall + MID_RESET_CYCLES + SYNC_CYCLES
        after = bits[counted:cycles - 1]
        if (bits[counted - 1], bits[counted]) != (0, 1):
            continue
        right = as_tuples(reconstruct.reports(after, CYCLES, LIMIT))
        wrong = as_tuples(reconstruct.reports([0] + after, CYCLES, LIMIT))
        if right != wrong and sum(1 for report in right if not report[2]) >= 3:
            return Case(f"reset_{iin * 1e9:g}nA", bits, [(fall, MID_RESET_CYCLES)], least_windows=3)
    raise BenchError("no release point with D rising on the first counted edge")


def cases():
    found = []
    for nanoamps in CONSTANT_NA:
        bits = model_bits(nanoamps * 1e-9, CONSTANT_CYCLES)
        check_follows(bits, nanoamps * 1e-9)
        found.append(Case(f"constant_{nanoamps:g}nA", bits, least_windows=3))
    for nanoamps in BEYOND_NA:
        found.append(Case(f"beyond_{nanoamps:g}nA", model_bits(nanoamps * 1e-9, HELD_CYCLES + 10), over_range=True))

    # Held levels, and a rising edge just before and just after the over-range count runs out.
    found.append(Case("held_low", after_reset([0] * HELD_CYCLES), over_range=True))
    found.append(Case("held_high", after_reset([1] * HELD_CYCLES), over_range=True))
    found.append(Case("edge_before_limit", after_reset([0] * (LIMIT - 1) + [1, 0, 0, 0] * 1100), least_windows=1))
    found.append(Case("edge_after_limit", after_reset([0] * LIMIT + [1, 0, 0, 0] * 1100),
                      least_windows=1, over_range=True))
    stuck = model_bits(12.5e-9, 3000) + [1] * HELD_CYCLES + model_bits(-50e-9, 3 * CYCLES)
    found.append(Case("stuck_in_window", after_reset(stuck), least_windows=3, over_range=True))

    found.append(reset_case())
    for case in found:
        reports = [report for segment in case.expected() for report in segment]
        windows = sum(1 for report in reports if not report[2])
        if windows < case.least_windows or case.over_range != any(report[2] for report in reports):
            raise BenchError(f"{case.name}: the reference gives {windows} windows and "
                             f"{len(reports) - windows} over-ranges, not what the case is for")
    return found


# TESTBENCH OUTPUT
def value(word):
    if UNKNOWN.match(word):
        return None
    if NUMBER.match(word):
        return int(word)
    raise BenchError(f"not a value: {word!r}")


def parse(text):
    """Reports after each reset, the count of unknown outputs and the cycles run, from the
    testbench's output. A line that is not understood, or a missing end, is an error."""
    segments, unknown, cycles = [], None, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words and number == len(text.split("\n")):
            continue
        if cycles is not None:
            raise BenchError(f"line {number}: output after the end: {line!r}")
        try:
            if words[0] == "reset" and len(words) == 2 and unknown is None:
                segments.append((int(words[1]), []))
            elif words[0] == "report" and len(words) == 5 and segments and unknown is None:
                segments[-1][1].append(tuple(value(word) for word in words[1:]))
            elif words[0] == "unknown" and len(words) == 2 and unknown is None:
                unknown = int(words[1])
            elif words[0] == "end" and len(words) == 2 and unknown is not None:
                cycles = int(words[1])
            else:
                raise BenchError("unexpected line")
        except (BenchError, ValueError, IndexError):
            raise BenchError(f"line {number}: not understood: {line!r}") from None
    if cycles is None:
        raise BenchError("the testbench output ends before its end line")
    return segments, unknown, cycles


def failures(expected, found):
    """Reports missing, extra or wrong, in order."""
    matcher = difflib.SequenceMatcher(None, expected, found, autojunk=False)
    count = 0
    for tag, first, last, found_first, found_last in matcher.get_opcodes():
        if tag != "equal":
            count += max(last - first, found_last - found_first)
    return count


# ICARUS
def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what}: {error}") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().split("\n")[-5:]
        raise BenchError(f"{what} exited with {result.returncode}: " + " | ".join(tail))
    return result


def compile_bench(folder, cycles=CYCLES):
    image = folder / f"{TOP}_{cycles}.vvp"
    run(["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.CYCLES={cycles}", "-o", str(image)]
        + [str(source) for source in SOURCES], folder, "iverilog")
    return image


def run_case(case, image, folder):
    """Simulates one case and returns its failures, reports and unknown outputs, and the reports
    after each reset as (cycle RSTN fell, reports)."""
    stimulus = folder / f"{case.name}.txt"
    stimulus.write_text("".join(f"{bit} {level}\n" for bit, level in zip(case.bits, case.reset_levels())))
    result = run(["vvp", "-n", str(image), f"+stimulus={stimulus}"], folder, f"vvp {case.name}")
    (folder / f"{case.name}.log").write_text(result.stdout + result.stderr)
    try:
        segments, unknown, cycles = parse(result.stdout)
    except BenchError as error:
        raise BenchError(f"{case.name}: {error}") from None
    if cycles != len(case.bits):
        raise BenchError(f"{case.name}: the testbench ran {cycles} of {len(case.bits)} cycles")
    expected = case.expected()
    falls = [fall for fall, _, _ in case.segments()]
    if [fall for fall, _ in segments] != falls:
        raise BenchError(f"{case.name}: RSTN fell at cycles {[fall for fall, _ in segments]}, not {falls}")
    count = sum(failures(want, got) for want, (_, got) in zip(expected, segments))
    return count, sum(len(got) for _, got in segments), unknown, segments


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="working folder (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            image = compile_bench(folder)
            totals = [0, 0, 0]
            found = cases()
            for case in found:
                result = run_case(case, image, folder)[:3]
                print(f"{case.name}: {result[1]} reports, {result[0]} failures, {result[2]} unknown outputs",
                      file=sys.stderr)
                totals = [total + part for total, part in zip(totals, result)]
        except (OSError, BenchError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print(f"cases = {len(found)}")
    print(f"reports = {totals[1]}")
    print(f"failures = {totals[0]}")
    print(f"unknown_outputs = {totals[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
