"""Long transients of the whole loop, run in segments that restart from the saved node voltages."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

from ostium import model, reconstruct

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 4e-6
CLOCK_RISE = 1e-6
CLOCK_EDGE = 5e-9
PIECE_CYCLES = 64
BENCHES = {"conv": (400, 256), "conv_full": (2300, 2048), "power": (80, None)}
POWER_WINDOW = (16, 80)
DECISION_DELAY = 100e-9
CSENSOR = 5e-9
VINT = f"{model.VINT:g}"

# The passives bench and the loop draw the capacitor's area mismatch apart in a mismatch sample.
# 3 sigma of the difference of two draws of Cint's plate, 1 % over the root of 1662 um2 each.
CAPACITANCE_UNCERTAINTY = 3 * math.sqrt(2) * 0.01 / math.sqrt(1662)
TRACES = ("v(d)", "i(vdda)", "v(vint)", "v(xdut.out)", "v(we)", "v(xdut.xchannel.sum)")

# ngspice 45 evaluates OSDI devices at the last Newton iterate even after it rejects a time step,
# so one diverged iteration at a latch edge leaves NaN in every retry and the run stops with
# "timestep too small". A stopped run is therefore started again by .ic from the node voltages of
# its last accepted point clear of a clock edge, with a tighter attempt if it made no headway.
# The same fault can settle the decision flip-flop's master latch in its other state in a quiet
# half cycle, so a stretch in which D changes away from a rising CLK edge is run again with the
# next attempt.
# Trapezoidal integration rang at the flip-flop's clock edges and flipped its master latch at
# ss_cold with D held, so every attempt uses gear.
# cshunt puts 1 fF from every netlist node to VSS, within the estimated wire load of any net.
# The default chgtol of 10 fC, or reltol 1e-3, let the steering edges lose enough charge to move the
# rebuilt current by 4 to 9 nA. A charge tolerance of 1 fC gave the same windows as 0.1 fC in the
# conv runs at tt, in fewer time points at the clock edges but with more latch flips.
ATTEMPTS = [
    {"tmax": "40n", "options": "method=gear reltol=1e-4 chgtol=1e-15 cshunt=1e-15"},
    {"tmax": "40n", "options": "method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15"},
    {"tmax": "10n", "options": "method=gear reltol=1e-4 chgtol=1e-16 cshunt=1e-15"},
    {"tmax": "2n", "options": "method=gear maxord=1 reltol=1e-4 chgtol=1e-16 cshunt=1e-15"},
]
RESTARTS = 400
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal", re.M)
STOPPED = re.compile(r"Timestep too small")
MISSING_NODE = model.MISSING_NODE
WORK = {"time_points": re.compile(r"^Transient timepoints = (\d+)", re.M),
        "simulator_seconds": re.compile(r"^Transient analysis time = ([0-9.]+)", re.M)}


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
    if name == "time" or "#" in name or name.startswith("i("):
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


def input_source(parameters, start, steps=None):
    """The sensor current from absolute time `start` on: constant, or piecewise linear through the
    (time, current) points of `steps`."""
    if not steps:
        return "iin ce we dc {iin}"
    times = numpy.array([time for time, _ in steps], dtype=float)
    values = numpy.array([value for _, value in steps], dtype=float)
    if numpy.any(numpy.diff(times) <= 0):
        raise SimulationError("the input's points must come in rising time")
    points = [(0.0, float(numpy.interp(start, times, values)))]
    points += [(time - start, value) for time, value in zip(times, values) if time > start]
    return "iin ce we pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def equilibrium_deck(parameters, steps=None):
    """SUM with the integrator closed in unity gain through a bench resistor, on the instance itself,
    so that a mismatch sample starts from its own OTA offset. The OTA would carry the input and the
    reference current through that resistor, and SUM would sit 1 mV off per 40 nA, so a second
    solution cancels the current that the first one found with a bench source on SUM. Only the
    solution at t = 0 is read: the first step after it can stop with "timestep too small" (seen at
    -80 nA), which leaves that solution as it was. With the default gmin the solution failed every
    gmin and source step at VINT = 2.0 V, tt, and settled with 258 nA in the OTA; 1e-15 S converges."""
    values = parameters | clock(0.0) | {"sum0": parameters["vint"], "cancel": 0}
    return "\n".join([
        "* ostium loop equilibrium",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f".option {ATTEMPTS[0]['options']} gmin=1e-15",
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "blocks/ostium.spice"}"',
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
        f'.include "{ROOT / "benches/loop.spice"}"',
        input_source(parameters, 0.0, steps),
        f'.include "{ROOT / "benches/loop_latches.spice"}"',
        "vfeedback xdut.out feedback 0",
        "rfeedback feedback xdut.xchannel.sum 1k",
        "icancel 0 xdut.xchannel.sum dc {cancel}",
        ".control", "set num_threads=1",
        "tran 1n 2n",
        "let first = i(vfeedback)[0]",
        "alterparam cancel=$&first", "reset",
        "tran 1n 2n",
        "let sum_start = v(xdut.xchannel.sum)[0]",
        "let feedback_na = 1e9*i(vfeedback)[0]",
        'echo "sum_start = $&sum_start"', 'echo "feedback_na = $&feedback_na"', ".endc", ".end"]) + "\n"


def find_equilibrium(folder, parameters, steps=None):
    """SUM's starting voltage from the equilibrium deck."""
    deck = folder / "equilibrium.sp"
    deck.write_text(equilibrium_deck(parameters, steps))
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    try:
        figures = model.read_figures(text, ("sum_start", "feedback_na"), log)
    except model.ModelError as error:
        raise SimulationError(f"no equilibrium of SUM: {error}")
    if (FAILURE.search(text) and not STOPPED.search(text)) or MISSING_NODE.search(text):
        raise SimulationError(f"no equilibrium of SUM; see {log}")
    if abs(figures["feedback_na"]) > 0.5 or abs(figures["sum_start"] - float(parameters["vint"])) > 0.1:
        raise SimulationError(f"SUM's equilibrium {figures['sum_start']} V with {figures['feedback_na']} nA "
                              f"left in the OTA is no equilibrium; see {log}")
    return figures["sum_start"]


def clear_of_edges(times):
    """Points at least 10 ns away from both clock edges."""
    phase = numpy.mod(times, CLOCK_PERIOD)
    near = numpy.zeros_like(phase, dtype=bool)
    for edge in (CLOCK_RISE, CLOCK_RISE + CLOCK_PERIOD / 2):
        near |= (phase > edge - 10e-9) & (phase < edge + CLOCK_EDGE + 10e-9)
    return ~near


def piece_deck(first, state, start, stop, attempt, parameters, steps=None):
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
        input_source(parameters, start, steps),
    ]
    if first:
        lines += [f'.include "{ROOT / "benches/loop_latches.spice"}"',
                  f'.include "{ROOT / "benches/loop_start.spice"}"', ".control", "set num_threads=1"]
    else:
        lines += [state, ".control", "set num_threads=1"]
    lines += [step, "write piece.raw", "rusage totiter tranpoints tranit trantime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, cycles, parameters, vddd, finished=None, piece_cycles=PIECE_CYCLES, steps=None):
    """Time and the TRACES over the run, the number of restarts, and the number of stretches run
    again after a latch flip. The run ends early once `finished(time, traces)` is true at the end
    of a piece. `steps` gives a piecewise linear input in place of the constant {iin}."""
    end = cycles * CLOCK_PERIOD
    parameters = parameters | {"sum0": find_equilibrium(folder, parameters, steps)}
    pieces, start, state, level = [], 0.0, "", 0
    restarts = reruns = 0
    rerun_until = None
    work = dict.fromkeys(WORK, 0.0)
    started = time.monotonic()
    while start < end * (1 - 1e-12):
        if restarts + reruns > RESTARTS:
            raise SimulationError(f"more than {RESTARTS} restarts; see {folder}")
        stop = min(end, (numpy.floor(start / CLOCK_PERIOD + 1e-9) + piece_cycles) * CLOCK_PERIOD)
        if rerun_until is not None:
            stop = min(stop, (numpy.floor(rerun_until / CLOCK_PERIOD) + 2) * CLOCK_PERIOD)
        index = len(list(folder.glob("piece*.sp")))
        deck = folder / f"piece{index:04d}.sp"
        log = deck.with_suffix(".log")
        raw = folder / "piece.raw"
        raw.unlink(missing_ok=True)
        deck.write_text(piece_deck(start == 0, state, start, stop, ATTEMPTS[level], parameters, steps))
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if MISSING_NODE.search(text):
            raise SimulationError(f"an .ic or .nodeset names a node that the netlist lacks; see {log}")
        if not raw.exists() or (FAILURE.search(text) and not STOPPED.search(text)) or done.returncode not in (0, 1):
            raise SimulationError(f"ngspice failed without a result; see {log}")
        names, values = read_raw(raw)
        raw.unlink()
        for key, pattern in WORK.items():
            found = pattern.search(text)
            work[key] += float(found[1]) if found else 0.0
        missing = [name for name in TRACES if name not in names]
        if missing:
            raise SimulationError(f"{raw} lacks {', '.join(missing)}; see {log}")
        columns = [names.index(name) for name in TRACES]
        times = values[:, names.index("time")] + start
        before = (pieces[-1][0][-1:], pieces[-1][1][-1:, 0]) if pieces else ([], [])
        flipped = stray_changes(numpy.concatenate([before[0], times]), numpy.concatenate([before[1], values[:, columns[0]]]), vddd)
        complete = not STOPPED.search(text) and times[-1] >= stop - 1e-12

        # WHOLE PIECE
        if complete and not flipped.size:
            pieces.append((times, values[:, columns]))
            state, start, level, rerun_until = initial_conditions(names, values[-1]), stop, 0, None

        # STOPPED OR FLIPPED
        # A flipped latch is a numerical fault like a stop: the stretch is run again from the last
        # point clear of an edge before the flip, with the next tighter attempt.
        else:
            bound = flipped[0] - 10e-9 if flipped.size else numpy.inf
            if flipped.size:
                reruns += 1
            else:
                restarts += 1
            usable = numpy.nonzero(clear_of_edges(times) & (times > start + 20e-9) & (times < bound))[0]
            if usable.size == 0 or times[usable[-1]] - start < 50e-9:
                if level + 1 >= len(ATTEMPTS):
                    raise SimulationError(f"no headway from {start:.6e} s with every attempt; see {log}")
                level += 1
                continue
            if flipped.size and level + 1 >= len(ATTEMPTS):
                raise SimulationError(f"a latch flipped at {flipped[0]:.6e} s with every attempt; see {log}")
            last = usable[-1]
            pieces.append((times[:last + 1], values[:last + 1, columns]))
            state, start = initial_conditions(names, values[last]), times[last]
            if flipped.size:
                level, rerun_until = level + 1, flipped[0]
            else:
                level = 0

        if os.environ.get("OSTIUM_KEEP_TRACES"):
            numpy.save(folder / f"trace{index:04d}.npy", numpy.column_stack([pieces[-1][0], pieces[-1][1]]))
        minutes = (time.monotonic() - started) / 60
        print(f"{start / CLOCK_PERIOD:.0f} of {cycles} cycles, {start / CLOCK_PERIOD / minutes:.1f} cycles a minute, "
              f"{restarts} restarts, {reruns} reruns", file=sys.stderr, flush=True)
        joined = numpy.concatenate([piece[0] for piece in pieces]), numpy.concatenate([piece[1] for piece in pieces])
        if finished and finished(*joined):
            break
    order = numpy.argsort(joined[0], kind="stable")
    return joined[0][order], joined[1][order], restarts, reruns, work


def start_level(times, d):
    """D's lowest level from the start to the first rising CLK edge. The latches' initial
    conditions set it high, so a low level there shows that one of them did not take."""
    before = times <= CLOCK_RISE
    if not before.any():
        raise SimulationError("the run has no point before the first rising CLK edge")
    return float(numpy.min(d[before]))


def decision_changes(times, d, vddd):
    """Times at which D crosses half the logic supply, interpolated between points."""
    above = d > vddd / 2
    crossing = numpy.nonzero(above[1:] != above[:-1])[0]
    share = (vddd / 2 - d[crossing]) / (d[crossing + 1] - d[crossing])
    return times[crossing] + share * (times[crossing + 1] - times[crossing])


def stray_changes(times, d, vddd, delay=DECISION_DELAY):
    """Changes of D that do not follow a rising CLK edge within `delay`. The flip-flop can only
    change D there, so any other change is the time integration flipping a latch."""
    changes = decision_changes(times, d, vddd)
    since_rise = numpy.mod(changes - CLOCK_RISE, CLOCK_PERIOD)
    return changes[since_rise > delay]


def cycle_values(times, trace, cycles):
    """A trace sampled once a cycle, 1 us before each rising CLK edge."""
    return numpy.interp(numpy.arange(cycles + 1) * CLOCK_PERIOD, times, trace)


def cycles_done(times):
    """Whole clock cycles in a record."""
    return int(times[-1] / CLOCK_PERIOD + 1e-9)


def decision_bits(times, d, vddd):
    """D as logic values, one a cycle; the value of cycle n was launched at rising edge n - 1."""
    return reconstruct.to_bits(cycle_values(times, d, cycles_done(times)), vddd)


def windows_closed(times, traces, vddd, lead_ins, cycles):
    """True once the record holds a closed window after each lead-in."""
    try:
        bits = decision_bits(times, traces[:, TRACES.index("v(d)")], vddd)
        for lead_in in lead_ins:
            reconstruct.window(bits, lead_in, cycles)
    except reconstruct.RecordError:
        return False
    return True


def report_run(done, restarts, reruns, work, minutes, stray):
    """Prints the run's cost and its stray changes of D; false when there are any."""
    print(f"restarts = {restarts}")
    print(f"flip_reruns = {reruns}")
    print(f"cycles = {done}")
    print(f"cycles_per_minute = {done / minutes:.1f}")
    print(f"time_points = {work['time_points']:.0f}")
    print(f"simulator_seconds = {work['simulator_seconds']:.1f}")
    print(f"stray_d_changes = {len(stray)}")
    if len(stray):
        shown = ", ".join(f"{value * 1e6:.4f} us" for value in stray[:10])
        print(f"error: D changed {len(stray)} times away from a rising CLK edge, first at {shown}", file=sys.stderr)
    return not len(stray)


def loop_parameters(iin):
    """Parameters of the loop deck at the electrode potential of the run."""
    return {"iin": iin, "vint": os.environ.get("SIGNOFF_VINT", VINT), "tclk": "4u"}


def capacitances(folder):
    """Cint and the capacitance from SUM to every node but OUT on the whole core, measured by the
    capacitances bench on the netlist and corner of the run."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        figures = model.run_bench(folder / "capacitances", "capacitances", header, netlist)
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set")
    except model.ModelError as error:
        raise SimulationError(str(error))
    return figures["c_int_pf"] * 1e-12, figures["c_sum_pf"] * 1e-12


def balance_current(found, samples, c_int, c_sum):
    """The window's current with the charge left on Cint, on the capacitance at SUM and on the
    electrode added back, so that it carries no window error, and the bound that the capacitances'
    uncertainty leaves on it. `samples` holds vint, out, we and sum once a cycle. The figure measures
    the simulator's charge accuracy, not the converter."""
    vint, out, we, summing = samples
    first, last = found.start, found.start + found.cycles
    span = found.cycles * CLOCK_PERIOD
    integrator = c_int * ((summing[last] - out[last]) - (summing[first] - out[first]))
    node = c_sum * ((summing[last] - vint[last]) - (summing[first] - vint[first]))
    electrode = CSENSOR * (we[last] - we[first])
    bound = CAPACITANCE_UNCERTAINTY * (abs(integrator) + abs(node)) / span
    return found.current() + (integrator + node + electrode) / span, bound


def balance_samples(times, traces):
    """vint, out, we and sum once a cycle, as balance_current takes them."""
    done = cycles_done(times)
    return [cycle_values(times, traces[:, TRACES.index(name)], done)
            for name in ("v(vint)", "v(xdut.out)", "v(we)", "v(xdut.xchannel.sum)")]


def print_balance(found, samples, c_int, c_sum):
    """Prints the capacitances, the window's charge balance and its bound."""
    balance, bound = balance_current(found, samples, c_int, c_sum)
    print(f"c_int_pf = {c_int * 1e12:.5f}")
    print(f"c_sum_pf = {c_sum * 1e12:.5f}")
    print(f"iin_balance_na = {balance * 1e9:.4f}")
    print(f"balance_bound_na = {bound * 1e9:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--lead-in", type=int, default=64)
    parser.add_argument("--late-lead-in", type=int, help="also rebuild a window after this many cycles")
    parser.add_argument("--cycles", type=int, help="most cycles simulated (default: the bench's)")
    parser.add_argument("--options", help="ngspice options of the first attempt, for tolerance studies")
    parser.add_argument("--tmax", help="step ceiling of the first attempt, for tolerance studies")
    parser.add_argument("--piece", type=int, default=PIECE_CYCLES, help="cycles in one ngspice run")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cycles, window = BENCHES[args.bench]
    cycles = args.cycles or cycles + max(0, max(args.lead_in, args.late_lead_in or 0) - 64)
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    iin = os.environ.get("SIGNOFF_IIN", "0")
    parameters = loop_parameters(iin)
    if args.options:
        ATTEMPTS[0] = ATTEMPTS[0] | {"options": args.options}
    if args.tmax:
        ATTEMPTS[0] = ATTEMPTS[0] | {"tmax": args.tmax}
    lead_ins = [args.lead_in] + ([args.late_lead_in] if args.late_lead_in else [])

    def closed(times, traces):
        return window is not None and windows_closed(times, traces, vddd, lead_ins, window)

    started = time.monotonic()
    try:
        times, traces, restarts, reruns, work = simulate(folder, cycles, parameters, vddd, closed, args.piece)
    except (OSError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - started) / 60
    done = cycles_done(times)
    d, supply = traces[:, TRACES.index("v(d)")], traces[:, TRACES.index("i(vdda)")]
    stray = stray_changes(times, d, vddd)
    first = start_level(times, d)
    print(f"d_start_v = {first:.4f}")
    if first < vddd / 2:
        print("error: D was low before the first rising CLK edge, so the latches did not start as set", file=sys.stderr)
        return 1
    levels = cycle_values(times, d, done)
    (folder / "d_record.txt").write_text("time v(d)\n" + "".join(
        f"{cycle * CLOCK_PERIOD:.6e} {level:.6e}\n" for cycle, level in enumerate(levels)))
    if not report_run(done, restarts, reruns, work, minutes, stray):
        return 1
    if args.bench == "power":
        inside = (times >= POWER_WINDOW[0] * CLOCK_PERIOD) & (times <= POWER_WINDOW[1] * CLOCK_PERIOD)
        span = (POWER_WINDOW[1] - POWER_WINDOW[0]) * CLOCK_PERIOD
        current = -numpy.trapezoid(supply[inside], times[inside]) / span
        print(f"vdda_current_ua = {current * 1e6:.4f}")
        print(f"analog_uw = {current * vdd * 1e6:.4f}")
        return 0
    samples = balance_samples(times, traces)
    applied = reconstruct.spice_number(iin)
    try:
        bits = reconstruct.to_bits(levels, vddd)
        found = reconstruct.window(bits, args.lead_in, window)
        late = reconstruct.window(bits, args.late_lead_in, window) if args.late_lead_in else None
        c_int, c_sum = capacitances(folder)
    except (reconstruct.RecordError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_balance(found, samples, c_int, c_sum)
    print(f"window_start = {found.start}")
    print(f"window_cycles = {found.cycles}")
    print(f"sum_d = {found.sum_d}")
    print(f"iin_rebuilt_na = {found.current() * 1e9:.4f}")
    print(f"error_na = {abs(found.current() - applied) * 1e9:.4f}")
    if late:
        late_balance, _ = balance_current(late, samples, c_int, c_sum)
        print(f"late_window_start = {late.start}")
        print(f"iin_rebuilt_late_na = {late.current() * 1e9:.4f}")
        print(f"iin_balance_late_na = {late_balance * 1e9:.4f}")
        print(f"lead_in_difference_na = {abs(late.current() - found.current()) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
