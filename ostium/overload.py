"""The transistor loop driven beyond full scale for 200 cycles and back, and the first window after the return."""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from ostium import reconstruct, transient

PERIOD = transient.CLOCK_PERIOD
LEAD_IN = 64
OVERLOAD = 200
WINDOW = 256
CYCLES = 1300  # room for the recovery from an overload that saturates the integrator
BASE = 50e-9
RAMP = 1e-6
RAMP_DELAY = 1.5e-6  # after D has settled, well before the falling CLK edge
STEP_CYCLE = LEAD_IN + 1  # first cycle sample with the overload applied
RETURN_CYCLE = LEAD_IN + OVERLOAD + 1  # first cycle sample with the base current back

# OUT this far from VINT lies beyond any in-band swing, which is Δ (at most 150 mV) plus one cycle's
# ramp at 50 nA, (Iref + 50 nA)·Tclk/Cint = 0.31 V with the bcs Cint of 2.25 pF.
SATURATION = 0.6

DECISION, OUTPUT, ELECTRODE, POTENTIAL, SUMMING = (
    transient.TRACES.index(name) for name in ("v(d)", "v(xdut.out)", "v(we)", "v(vint)", "v(xdut.sum)"))
RECORD_HEADER = "time " + " ".join(transient.TRACES)


class OverloadError(RuntimeError):
    pass


@dataclass
class Result:
    saturated_from: int | None  # first cycle of the overload with OUT out of its band
    hold_changes: int | None  # changes of D from saturated_from to the return
    overload_changes: int
    first_change: int
    out_low: float
    out_high: float
    we_from_vint: float
    we_from_step: float
    we_at_return: float
    window: reconstruct.Window
    delivered: float  # base current less the sensor capacitor's discharge over the window


def base_current(level):
    if not abs(level) > 125e-9:
        raise OverloadError(f"an overload of {level * 1e9:g} nA lies within the references' 125 nA")
    return math.copysign(BASE, level)


def steps(level):
    """Input points: the base current, a ramp to `level` after LEAD_IN cycles, and back after OVERLOAD."""
    base = base_current(level)
    rise = LEAD_IN * PERIOD + RAMP_DELAY
    fall = (LEAD_IN + OVERLOAD) * PERIOD + RAMP_DELAY
    return [(0.0, base), (rise, base), (rise + RAMP, level), (fall, level), (fall + RAMP, base)]


def checked(times, traces):
    times = numpy.asarray(times, dtype=float)
    traces = numpy.asarray(traces, dtype=float)
    if times.ndim != 1 or times.size < 2 or traces.shape != (times.size, len(transient.TRACES)):
        raise OverloadError(f"a record needs time and {len(transient.TRACES)} traces at two points or more")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(traces))):
        raise OverloadError("the record holds a value that is not a number")
    if numpy.any(numpy.diff(times) < 0):
        raise OverloadError("the record's time runs backwards")
    return times, traces


def changes(bits, first, last):
    """Changes of D between consecutive cycles first to last."""
    return sum(bits[cycle] != bits[cycle - 1] for cycle in range(first + 1, last + 1))


def analyse(times, traces, vddd, base):
    """Hold of D, the swings of OUT and WE, and the first window after the return, from a record at
    any resolution: the full traces of a run or one sample a cycle."""
    times, traces = checked(times, traces)
    done = transient.cycles_done(times)
    if done <= RETURN_CYCLE:
        raise OverloadError(f"the record ends after {done} cycles, before the return at cycle {RETURN_CYCLE}")
    bits = transient.decision_bits(times, traces[:, DECISION], vddd)
    out, vint, we = (transient.cycle_values(times, traces[:, column], done) for column in (OUTPUT, POTENTIAL, ELECTRODE))

    # INTEGRATOR OUT OF ITS BAND
    # The sensor capacitor and R_ISO filter the step, so the integrator may stay in its band.
    outside = [cycle for cycle in range(STEP_CYCLE, RETURN_CYCLE + 1) if abs(out[cycle] - vint[cycle]) > SATURATION]
    saturated_from = outside[0] if outside else None

    # RECOVERY
    resumed = [cycle for cycle in range(RETURN_CYCLE + 1, len(bits)) if bits[cycle] != bits[cycle - 1]]
    if not resumed:
        raise OverloadError(f"D never changed in the {len(bits) - 1 - RETURN_CYCLE} cycles after the return")
    found = reconstruct.window(bits, RETURN_CYCLE + 1, WINDOW)

    # SWINGS FROM THE STEP TO THE WINDOW'S CLOSE
    end = found.start + found.cycles
    after = (times >= LEAD_IN * PERIOD) & (times <= end * PERIOD)
    before = we[LEAD_IN]

    # CURRENT THROUGH R_ISO
    # The sensor capacitor charges during the overload and discharges through R_ISO after the
    # return, so the window also counts that charge on top of the base current.
    delivered = base - transient.CSENSOR * (we[end] - we[found.start]) / (found.cycles * PERIOD)
    return Result(
        saturated_from=saturated_from,
        hold_changes=None if saturated_from is None else changes(bits, saturated_from, RETURN_CYCLE),
        overload_changes=changes(bits, STEP_CYCLE, RETURN_CYCLE),
        first_change=resumed[0],
        out_low=float(traces[after, OUTPUT].min()),
        out_high=float(traces[after, OUTPUT].max()),
        we_from_vint=float(numpy.abs(traces[after, ELECTRODE] - traces[after, POTENTIAL]).max()),
        we_from_step=float(numpy.abs(traces[after, ELECTRODE] - before).max()),
        we_at_return=float(we[RETURN_CYCLE] - before),
        window=found,
        delivered=float(delivered))


def cycle_record(times, traces):
    """Every trace sampled once a cycle, as rows of time and TRACES."""
    done = transient.cycles_done(times)
    columns = [transient.cycle_values(times, traces[:, column], done) for column in range(len(transient.TRACES))]
    return numpy.column_stack([numpy.arange(done + 1) * PERIOD] + columns)


def write_record(path, rows):
    Path(path).write_text(RECORD_HEADER + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def read_record(path):
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != RECORD_HEADER.split():
        raise OverloadError(f"{path}: the first line must be {RECORD_HEADER!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise OverloadError(f"{path}:{number}: not a number: {line.strip()!r}")
        if len(values) != len(transient.TRACES) + 1:
            raise OverloadError(f"{path}:{number}: expected {len(transient.TRACES) + 1} values")
        rows.append(values)
    if not rows:
        raise OverloadError(f"{path}: empty record")
    rows = numpy.array(rows)
    return rows[:, 0], rows[:, 1:]


def report(result, level):
    base = base_current(level)
    found = result.window
    print(f"overload_na = {level * 1e9:.1f}")
    print(f"base_na = {base * 1e9:.1f}")
    print(f"step_cycle = {STEP_CYCLE}")
    print(f"return_cycle = {RETURN_CYCLE}")
    saturated = 0 if result.saturated_from is None else RETURN_CYCLE + 1 - result.saturated_from
    print(f"saturated_cycles = {saturated}")
    if saturated:
        print(f"saturated_from = {result.saturated_from}")
        print(f"hold_changes = {result.hold_changes}")
    print(f"overload_changes = {result.overload_changes}")
    print(f"out_low_v = {result.out_low:.4f}")
    print(f"out_high_v = {result.out_high:.4f}")
    print(f"we_from_vint_mv = {result.we_from_vint * 1e3:.3f}")
    print(f"we_from_step_mv = {result.we_from_step * 1e3:.3f}")
    print(f"we_at_return_mv = {result.we_at_return * 1e3:.3f}")
    print(f"first_change_cycles = {result.first_change - RETURN_CYCLE}")
    print(f"recovery_cycles = {found.start - RETURN_CYCLE}")
    print(f"window_start = {found.start}")
    print(f"window_cycles = {found.cycles}")
    print(f"sum_d = {found.sum_d}")
    print(f"iin_rebuilt_na = {found.current() * 1e9:.4f}")
    # The sensor capacitor gives back its overload charge through R_ISO with R_ISO·C_sensor, 0.33 to
    # 0.73 ms, so the window is held against the current that R_ISO delivered in it. The error
    # against the base current also holds the sensor network's settling.
    print(f"iin_delivered_na = {result.delivered * 1e9:.4f}")
    print(f"window_error_na = {abs(found.current() - result.delivered) * 1e9:.4f}")
    print(f"network_error_na = {abs(found.current() - base) * 1e9:.4f}")


def simulated(folder, level, vddd):
    """Runs the loop until the first window after the return has closed; false on a stray D change."""
    loop = transient.loop_parameters(f"{level:.6g}")

    def closed(times, traces):
        return transient.windows_closed(times, traces, vddd, [RETURN_CYCLE + 1], WINDOW)

    started = time.monotonic()
    times, traces, restarts, reruns, work = transient.simulate(folder, CYCLES, loop, vddd, closed, steps=steps(level))
    stray = transient.stray_changes(times, traces[:, DECISION], vddd)
    clean = transient.report_run(transient.cycles_done(times), restarts, reruns, work,
                                 (time.monotonic() - started) / 60, stray)
    return times, traces, clean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="analyse this cycle record of an earlier run instead of simulating")
    parser.add_argument("--iin", help="overload current, such as 150n (default $SIGNOFF_IIN)")
    parser.add_argument("--vddd", type=float, help="logic supply in V (default $SIGNOFF_VDDD)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        level_text = args.iin or os.environ["SIGNOFF_IIN"]
        vddd = args.vddd or float(os.environ["SIGNOFF_VDDD"])
        level = reconstruct.spice_number(level_text)
        if args.record:
            times, traces = read_record(args.record)
        else:
            times, traces, clean = simulated(folder, level, vddd)
            write_record(folder / "overload_record.txt", cycle_record(times, traces))
            if not clean:
                return 1
        result = analyse(times, traces, vddd, base_current(level))
        if not args.record:
            c_int, c_sum = transient.capacitances(folder)
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, transient.SimulationError, reconstruct.RecordError, OverloadError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(result, level)
    if not args.record:
        done = transient.cycles_done(times)
        samples = [transient.cycle_values(times, traces[:, column], done) for column in (POTENTIAL, OUTPUT, ELECTRODE, SUMMING)]
        balance, bound = transient.balance_current(result.window, samples, c_int, c_sum)
        print(f"c_int_pf = {c_int * 1e12:.5f}")
        print(f"c_sum_pf = {c_sum * 1e12:.5f}")
        print(f"iin_balance_na = {balance * 1e9:.4f}")
        print(f"balance_bound_na = {bound * 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
