"""The transistor loop driven beyond full scale and back, the first window after the return, and the
charge balance over the whole span."""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from ostium import model, reconstruct, transient

PERIOD = transient.CLOCK_PERIOD
LEAD_IN = 64
OVERLOAD = 200
WINDOW = 256
CYCLES = 1300  # room for the recovery from an overload that saturates the integrator
IREF = reconstruct.IREF

# LONG OVERLOAD
# 1000 cycles at +-300 nA leave the electrode some 0.15 V off VINT, which the references take back
# at Iref less the base current, about 2500 cycles.
LONG_OVERLOAD = 1000
LONG_CYCLES = 5000
BASE = 50e-9
RAMP = 1e-6
RAMP_DELAY = 1.5e-6  # after D has settled, well before the falling CLK edge
STEP_CYCLE = LEAD_IN + 1  # first cycle sample with the overload applied
RETURN_CYCLE = LEAD_IN + OVERLOAD + 1  # first cycle sample with the base current back


def return_cycle(overload=OVERLOAD):
    return LEAD_IN + overload + 1

# OUT this far from VINT lies beyond any in-band swing, which is Δ (at most 150 mV) plus one cycle's
# ramp at 50 nA, (Iref + 50 nA)·Tclk/Cint = 0.31 V with the bcs Cint of 2.25 pF.
SATURATION = 0.6

DECISION, OUTPUT, ELECTRODE, POTENTIAL, SUMMING = (
    transient.TRACES.index(name) for name in ("v(d)", "v(xdut.out)", "v(we)", "v(vint)", "v(xdut.xchannel.sum)"))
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
    sum_low: float
    sum_high: float
    we_drift: float | None  # WE's slope over the later half of the saturated cycles (V/s)
    span: reconstruct.Window  # from the last rising edge of D before the step to the window's close


def base_current(level):
    if not abs(level) > 125e-9:
        raise OverloadError(f"an overload of {level * 1e9:g} nA lies within the references' 125 nA")
    return math.copysign(BASE, level)


def steps(level, overload=OVERLOAD):
    """Input points: the base current, a ramp to `level` after LEAD_IN cycles, and back after
    `overload` cycles."""
    base = base_current(level)
    rise = LEAD_IN * PERIOD + RAMP_DELAY
    fall = (LEAD_IN + overload) * PERIOD + RAMP_DELAY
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


def mean_input(points, first, last):
    """Mean of the piecewise linear input over `first` to `last` seconds."""
    return float(model.interval_means(points, [first, last])[0])


def span_window(bits, end):
    """ΣD from the last rising edge of D at or before the step to cycle `end`."""
    edges = [cycle for cycle in range(1, STEP_CYCLE) if bits[cycle] and not bits[cycle - 1]]
    if not edges:
        raise OverloadError(f"no rising edge of D before the step at cycle {STEP_CYCLE}")
    start = edges[-1]
    return reconstruct.Window(start, end - start, sum(2 * bit - 1 for bit in bits[start:end]))


def analyse(times, traces, vddd, base, overload=OVERLOAD):
    """Hold of D, the swings of OUT, SUM and WE, the first window after the return and the whole
    span, from a record at any resolution: the full traces of a run or one sample a cycle."""
    times, traces = checked(times, traces)
    done = transient.cycles_done(times)
    back = return_cycle(overload)
    if done <= back:
        raise OverloadError(f"the record ends after {done} cycles, before the return at cycle {back}")
    bits = transient.decision_bits(times, traces[:, DECISION], vddd)
    out, vint, we = (transient.cycle_values(times, traces[:, column], done) for column in (OUTPUT, POTENTIAL, ELECTRODE))

    # INTEGRATOR OUT OF ITS BAND
    # The sensor capacitor and R_ISO filter the step, so the integrator may stay in its band.
    outside = [cycle for cycle in range(STEP_CYCLE, back + 1) if abs(out[cycle] - vint[cycle]) > SATURATION]
    saturated_from = outside[0] if outside else None

    # ELECTRODE DRIFT AT THE RAIL
    # Once R_ISO carries Iref the electrode takes the rest of the input, so the later half of the
    # saturated cycles gives the drift rate.
    we_drift = None
    if saturated_from is not None and back - saturated_from >= 8:
        middle = (saturated_from + back) // 2
        we_drift = float((we[back] - we[middle]) / ((back - middle) * PERIOD))

    # RECOVERY
    resumed = [cycle for cycle in range(back + 1, len(bits)) if bits[cycle] != bits[cycle - 1]]
    if not resumed:
        raise OverloadError(f"D never changed in the {len(bits) - 1 - back} cycles after the return")
    found = reconstruct.window(bits, back + 1, WINDOW)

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
        hold_changes=None if saturated_from is None else changes(bits, saturated_from, back),
        overload_changes=changes(bits, STEP_CYCLE, back),
        first_change=resumed[0],
        out_low=float(traces[after, OUTPUT].min()),
        out_high=float(traces[after, OUTPUT].max()),
        we_from_vint=float(numpy.abs(traces[after, ELECTRODE] - traces[after, POTENTIAL]).max()),
        we_from_step=float(numpy.abs(traces[after, ELECTRODE] - before).max()),
        we_at_return=float(we[back] - before),
        window=found,
        delivered=float(delivered),
        sum_low=float(traces[after, SUMMING].min()),
        sum_high=float(traces[after, SUMMING].max()),
        we_drift=we_drift,
        span=span_window(bits, end))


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


def report(result, level, overload=OVERLOAD):
    base = base_current(level)
    found = result.window
    back = return_cycle(overload)
    print(f"overload_na = {level * 1e9:.1f}")
    print(f"base_na = {base * 1e9:.1f}")
    print(f"step_cycle = {STEP_CYCLE}")
    print(f"return_cycle = {back}")
    saturated = 0 if result.saturated_from is None else back + 1 - result.saturated_from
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
    print(f"sum_low_v = {result.sum_low:.4f}")
    print(f"sum_high_v = {result.sum_high:.4f}")
    if result.we_drift is not None:
        # Iref is taken at its nominal value here; the iref bench gives it within 0.1 %.
        expected = math.copysign(abs(level) - IREF, level) / transient.CSENSOR
        print(f"we_drift_mv_per_ms = {result.we_drift:.4f}")
        print(f"we_drift_expected_mv_per_ms = {expected:.4f}")
    print(f"first_change_cycles = {result.first_change - back}")
    print(f"recovery_cycles = {found.start - back}")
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


def span_balance(result, samples, c_int, c_sum, points):
    """Charge balance from the last rising edge of D before the step to the close of the first window
    after the return, the mean applied input over the same span, and the balance's bound."""
    span = result.span
    balance, bound = transient.balance_current(span, samples, c_int, c_sum)
    applied = mean_input(points, span.start * PERIOD, (span.start + span.cycles) * PERIOD)
    return balance, applied, bound


def simulated(folder, level, vddd, overload=OVERLOAD, cycles=CYCLES):
    """Runs the loop until the first window after the return has closed; false on a stray D change."""
    loop = transient.loop_parameters(f"{level:.6g}")

    def closed(times, traces):
        return transient.windows_closed(times, traces, vddd, [return_cycle(overload) + 1], WINDOW)

    started = time.monotonic()
    times, traces, restarts, reruns, work = transient.simulate(folder, cycles, loop, vddd, closed,
                                                               steps=steps(level, overload))
    stray = transient.stray_changes(times, traces[:, DECISION], vddd)
    clean = transient.report_run(transient.cycles_done(times), restarts, reruns, work,
                                 (time.monotonic() - started) / 60, stray)
    return times, traces, clean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="analyse this cycle record of an earlier run instead of simulating")
    parser.add_argument("--iin", help="overload current, such as 150n (default $SIGNOFF_IIN)")
    parser.add_argument("--vddd", type=float, help="logic supply in V (default $SIGNOFF_VDDD)")
    parser.add_argument("--long", action="store_true", help=f"{LONG_OVERLOAD} cycles of overload in place of {OVERLOAD}")
    args = parser.parse_args(argv)
    overload, cycles = (LONG_OVERLOAD, LONG_CYCLES) if args.long else (OVERLOAD, CYCLES)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        level_text = args.iin or os.environ["SIGNOFF_IIN"]
        vddd = args.vddd or float(os.environ["SIGNOFF_VDDD"])
        level = reconstruct.spice_number(level_text)
        if args.record:
            times, traces = read_record(args.record)
        else:
            times, traces, clean = simulated(folder, level, vddd, overload, cycles)
            write_record(folder / "overload_record.txt", cycle_record(times, traces))
            if not clean:
                return 1
        result = analyse(times, traces, vddd, base_current(level), overload)
        if not args.record:
            c_int, c_sum = transient.capacitances(folder)
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, transient.SimulationError, reconstruct.RecordError, OverloadError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(result, level, overload)
    if not args.record:
        samples = transient.balance_samples(times, traces)
        transient.print_balance(result.window, samples, c_int, c_sum)

        # WHOLE SPAN
        balance, applied, bound = span_balance(result, samples, c_int, c_sum, steps(level, overload))
        print(f"span_start = {result.span.start}")
        print(f"span_cycles = {result.span.cycles}")
        print(f"span_applied_na = {applied * 1e9:.4f}")
        print(f"span_balance_na = {balance * 1e9:.4f}")
        print(f"span_bound_na = {bound * 1e9:.5f}")
        print(f"span_error_na = {abs(balance - applied) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
