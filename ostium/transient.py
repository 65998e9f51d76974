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
CLOCK_RISE = 1e-6
CLOCK_EDGE = 5e-9
PIECE_CYCLES = 64
BENCHES = {"conv": (400, 256), "conv_full": (2140, 2048), "power": (80, None)}
POWER_WINDOW = (16, 80)

# ngspice 45 evaluates OSDI devices at the last Newton iterate even after it rejects a time step,
# so one diverged iteration at a latch edge leaves NaN in every retry and the run stops with
# "timestep too small". A stopped run is therefore started again by .ic from the node voltages of
# its last accepted point clear of a clock edge, with a tighter step ceiling if it made no headway.
# Trapezoidal integration rang at the flip-flop's clock edges and flipped its master latch at
# ss_cold with D held, so every attempt uses gear.
# cshunt puts 1 fF from every netlist node to VSS, within the estimated wire load of any net.
# The default chgtol of 10 fC, or reltol 1e-3, let the steering edges lose enough charge to move the
# rebuilt current by 4 to 9 nA, so the tolerances are 1e-4 and 0.1 fC.
ATTEMPTS = [
    {"tmax": "40n", "options": "method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15"},
    {"tmax": "10n", "options": "method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15"},
    {"tmax": "2n", "options": "method=gear maxord=1 reltol=1e-4 chgtol=1e-16 cshunt=1e-15"},
]
RESTARTS = 400
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal", re.M)
STOPPED = re.compile(r"Timestep too small")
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
    if values.size < count * points:
        points = values.size // count
    return [name.lower() for name in names], values[:count * points].reshape(points, count)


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


def clock(start):
    """Pulse source settings that continue the clock from absolute time `start`."""
    phase = start % CLOCK_PERIOD
    fall = CLOCK_RISE + CLOCK_PERIOD / 2
    if CLOCK_RISE + CLOCK_EDGE <= phase < fall:
        return {"clkfrom": "{vddd}", "clkto": 0, "clkdelay": f"{fall - phase:.12g}"}
    return {"clkfrom": 0, "clkto": "{vddd}", "clkdelay": f"{(CLOCK_RISE - phase) % CLOCK_PERIOD:.12g}"}


def clear_of_edges(times):
    """Points at least 10 ns away from both clock edges."""
    phase = numpy.mod(times, CLOCK_PERIOD)
    near = numpy.zeros_like(phase, dtype=bool)
    for edge in (CLOCK_RISE, CLOCK_RISE + CLOCK_PERIOD / 2):
        near |= (phase > edge - 10e-9) & (phase < edge + CLOCK_EDGE + 10e-9)
    return ~near


def piece_deck(first, state, start, stop, attempt, parameters):
    step = f"tran 4u {stop - start:.12g} 0 {attempt['tmax']}"
    values = parameters | clock(start)
    lines = [
        "* ostium loop piece",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f".option {attempt['options']}",
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "blocks/ostium.spice"}"',
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
        f'.include "{ROOT / "benches/loop.spice"}"',
    ]
    if first:
        lines += [f'.include "{ROOT / "benches/loop_start.spice"}"', ".control", "set num_threads=1",
                  "tran 1n 2n", "let sum_start = v(sum_copy)[0]", 'echo "sum_start = $&sum_start"',
                  "alterparam sum0=$&sum_start", "reset"]
    else:
        lines += [state, ".control", "set num_threads=1"]
    lines += [step, "write piece.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, cycles, parameters):
    """Time, D and VDDA current over the whole run, and the number of restarts."""
    end = cycles * CLOCK_PERIOD
    traces, start, state, restarts, level = [], 0.0, "", 0, 0
    while start < end * (1 - 1e-12):
        if restarts > RESTARTS:
            raise SimulationError(f"more than {RESTARTS} restarts; see {folder}")
        stop = min(end, (numpy.floor(start / CLOCK_PERIOD + 1e-9) + PIECE_CYCLES) * CLOCK_PERIOD)
        index = len(list(folder.glob("piece*.sp")))
        deck = folder / f"piece{index:04d}.sp"
        log = deck.with_suffix(".log")
        raw = folder / "piece.raw"
        raw.unlink(missing_ok=True)
        deck.write_text(piece_deck(start == 0, state, start, stop, ATTEMPTS[level], parameters))
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if not raw.exists() or (FAILURE.search(text) and not STOPPED.search(text)) or done.returncode not in (0, 1):
            raise SimulationError(f"ngspice failed without a result; see {log}")
        names, values = read_raw(raw)
        raw.unlink()
        times = values[:, names.index("time")] + start
        if not STOPPED.search(text) and times[-1] >= stop - 1e-12:
            traces.append((times, values[:, names.index("v(d)")], values[:, names.index("i(vdda)")]))
            state, start, level = initial_conditions(names, values[-1]), stop, 0
            continue
        restarts += 1
        usable = numpy.nonzero(clear_of_edges(times) & (times > start + 20e-9))[0]
        if usable.size == 0 or times[usable[-1]] - start < 50e-9:
            if level + 1 >= len(ATTEMPTS):
                raise SimulationError(f"no headway from {start:.6e} s with every step ceiling; see {log}")
            level += 1
            continue
        last = usable[-1]
        traces.append((times[:last + 1], values[:last + 1, names.index("v(d)")], values[:last + 1, names.index("i(vdda)")]))
        state, start, level = initial_conditions(names, values[last]), times[last], 0
    time = numpy.concatenate([trace[0] for trace in traces])
    order = numpy.argsort(time, kind="stable")
    return time[order], numpy.concatenate([trace[1] for trace in traces])[order], \
        numpy.concatenate([trace[2] for trace in traces])[order], restarts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--lead-in", type=int, default=64)
    parser.add_argument("--late-lead-in", type=int, help="also rebuild a window after this many cycles")
    parser.add_argument("--cycles", type=int, help="cycles simulated (default: the bench's)")
    parser.add_argument("--options", help="ngspice options of the first attempt, for tolerance studies")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cycles, window = BENCHES[args.bench]
    cycles = args.cycles or cycles + max(0, max(args.lead_in, args.late_lead_in or 0) - 64)
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    iin = os.environ.get("SIGNOFF_IIN", "0")
    parameters = {"iin": iin, "vint": 1.5, "tclk": "4u", "sum0": 1.5}
    if args.options:
        ATTEMPTS[0] = ATTEMPTS[0] | {"options": args.options}
    started = time.monotonic()
    try:
        times, d, supply, restarts = simulate(folder, cycles, parameters)
    except (OSError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - started) / 60
    levels = list(numpy.interp(numpy.arange(cycles + 1) * CLOCK_PERIOD, times, d))
    inside = (times >= POWER_WINDOW[0] * CLOCK_PERIOD) & (times <= POWER_WINDOW[1] * CLOCK_PERIOD)
    current = -numpy.trapezoid(supply[inside], times[inside]) / ((POWER_WINDOW[1] - POWER_WINDOW[0]) * CLOCK_PERIOD)
    (folder / "d_record.txt").write_text("time v(d)\n" + "".join(
        f"{cycle * CLOCK_PERIOD:.6e} {level:.6e}\n" for cycle, level in enumerate(levels)))
    print(f"restarts = {restarts}")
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
