"""Long transients of the whole loop, run in segments that restart from the saved node voltages."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

from ostium import reconstruct

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 4e-6
SEGMENT_CYCLES = 16
BENCHES = {"conv": (400, 256), "conv_full": (2140, 2048), "power": (80, None)}
POWER_WINDOW = (16, 80)

# ngspice 45 evaluates OSDI devices at the last Newton iterate even after it rejects a time step,
# so one diverged iteration at a latch edge poisons every retry with NaN. A failed segment is
# therefore run again from its saved start with a tighter step ceiling, never continued.
ATTEMPTS = [
    {"tmax": "40n", "options": "method=trap reltol=1e-3"},
    {"tmax": "20n", "options": "method=trap reltol=1e-3"},
    {"tmax": "5n", "options": "method=trap reltol=1e-3"},
    {"tmax": "10n", "options": "method=gear reltol=1e-4"},
]
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal", re.M)
LOOP_ONLY = re.compile(r"^(sum_copy|vdda_copy|iota_copy|xcopy\.)")


class SimulationError(RuntimeError):
    pass


def read_raw(path):
    """Variable names and a (points, variables) array from an ngspice binary raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    count = points = None
    names, in_variables = [], False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1])
    if count is None or points is None or len(names) != count:
        raise SimulationError(f"{path}: unreadable header")
    values = numpy.frombuffer(data[marker + 8:], dtype=numpy.float64)
    if values.size != count * points:
        raise SimulationError(f"{path}: {values.size} values, expected {count * points}")
    return [name.lower() for name in names], values.reshape(points, count)


def node_name(variable):
    match = re.fullmatch(r"v\((.+)\)", variable)
    name = match[1] if match else variable
    if name == "time" or "#" in name or name.startswith("i(") or LOOP_ONLY.match(name):
        return None
    return name


def initial_conditions(names, row):
    pairs = [(node_name(name), value) for name, value in zip(names, row)]
    words = [f"v({name})={value:.9g}" for name, value in pairs if name]
    return "\n".join(".ic " + " ".join(words[start:start + 8]) for start in range(0, len(words), 8))


def segment_deck(first, state, cycles, attempt, parameters):
    stop = f"{cycles * CLOCK_PERIOD:.9g}"
    step = f"tran 4u {stop}" + (f" 0 {attempt['tmax']}" if attempt["tmax"] else "")
    lines = [
        "* ostium loop segment",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f".option {attempt['options']}",
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "blocks/ostium.spice"}"',
        ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()),
        f'.include "{ROOT / "benches/loop.spice"}"',
    ]
    if first:
        lines += [f'.include "{ROOT / "benches/loop_start.spice"}"', ".control", "set num_threads=1",
                  "tran 1n 2n", "let sum_start = v(sum_copy)[0]", 'echo "sum_start = $&sum_start"',
                  "alterparam sum0=$&sum_start", "reset"]
    else:
        lines += [state, ".control", "set num_threads=1"]
    lines += [step, "write segment.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_segment(folder, index, first, state, cycles, parameters):
    for number, attempt in enumerate(ATTEMPTS):
        deck = folder / f"segment{index:03d}_{number}.sp"
        log = deck.with_suffix(".log")
        raw = folder / "segment.raw"
        raw.unlink(missing_ok=True)
        deck.write_text(segment_deck(first, state, cycles, attempt, parameters))
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if done.returncode == 0 and not FAILURE.search(text) and raw.exists():
            names, values = read_raw(raw)
            if values[-1, names.index("time")] >= cycles * CLOCK_PERIOD * (1 - 1e-9):
                raw.unlink()
                return names, values, number
        print(f"note: segment {index} attempt {number + 1} stopped, see {log}", file=sys.stderr)
    raise SimulationError(f"segment {index} failed in all {len(ATTEMPTS)} attempts; see {folder}")


def simulate(folder, cycles, parameters):
    """D once a cycle, the average VDDA current over the power window, and the segments retried."""
    levels, retried, charge = [], 0, 0.0
    window = (POWER_WINDOW[0] * CLOCK_PERIOD, POWER_WINDOW[1] * CLOCK_PERIOD)
    state, done = "", 0
    while done < cycles:
        length = min(SEGMENT_CYCLES, cycles - done)
        names, values, attempt = run_segment(folder, done // SEGMENT_CYCLES, done == 0, state, length, parameters)
        retried += attempt > 0
        times = values[:, names.index("time")] + done * CLOCK_PERIOD
        samples = (numpy.arange(length + 1) + done) * CLOCK_PERIOD
        sampled = numpy.interp(samples, times, values[:, names.index("v(d)")])
        levels += list(sampled if done == 0 else sampled[1:])
        supply = values[:, names.index("i(vdda)")]
        inside = (times >= window[0]) & (times <= window[1])
        if inside.sum() > 1:
            charge += numpy.trapezoid(supply[inside], times[inside])
        state = initial_conditions(names, values[-1])
        done += length
    return levels, -charge / (window[1] - window[0]), retried


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--lead-in", type=int, default=64)
    parser.add_argument("--late-lead-in", type=int, help="also rebuild a window after this many cycles")
    parser.add_argument("--cycles", type=int, help="cycles simulated (default: the bench's)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cycles, window = BENCHES[args.bench]
    cycles = args.cycles or cycles + max(0, max(args.lead_in, args.late_lead_in or 0) - 64)
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    iin = os.environ.get("SIGNOFF_IIN", "0")
    parameters = {"iin": iin, "vint": 1.5, "tclk": "4u", "sum0": 1.5}
    started = time.monotonic()
    try:
        levels, current, retried = simulate(folder, cycles, parameters)
    except (OSError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - started) / 60
    (folder / "d_record.txt").write_text("time v(d)\n" + "".join(
        f"{cycle * CLOCK_PERIOD:.6e} {level:.6e}\n" for cycle, level in enumerate(levels)))
    print(f"segments_retried = {retried}")
    print(f"cycles_per_minute = {cycles / minutes:.1f}")
    if args.bench == "power":
        print(f"vdda_current_ua = {current * 1e6:.4f}")
        print(f"analog_uw = {current * vdd * 1e6:.4f}")
        return 0
    try:
        found = reconstruct.window(reconstruct.to_bits(levels, vddd), args.lead_in, window)
    except reconstruct.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    applied = reconstruct.spice_number(iin)
    print(f"window_start = {found.start}")
    print(f"window_cycles = {found.cycles}")
    print(f"sum_d = {found.sum_d}")
    print(f"iin_rebuilt_na = {found.current() * 1e9:.4f}")
    print(f"error_na = {abs(found.current() - applied) * 1e9:.4f}")
    if args.late_lead_in:
        try:
            late = reconstruct.window(reconstruct.to_bits(levels, vddd), args.late_lead_in, window)
        except reconstruct.RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"late_window_start = {late.start}")
        print(f"iin_rebuilt_late_na = {late.current() * 1e9:.4f}")
        print(f"lead_in_difference_na = {abs(late.current() - found.current()) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
