"""The channel at a constant input with RSTN low for 1 ms in mid-conversion.

RSTN reaches only the window counter: the decision flip-flop's RESET_B is tied to VDDD in
blocks/ostium.spice. The counter only listens to D, through the inverter load that the loop deck
holds, so the transistor loop is run first, as in the conv bench, and its decisions then drive the
counter's RTL in Icarus with the reset pulse. Run in that order, the two make the run of the whole
channel. The bench prints how far the working electrode moves from RSTN's fall to the close of the
first window after the release, and that window's current.
"""

import os
import sys
import time
from pathlib import Path

from ostium import logic, reconstruct, transient

CYCLES = 760
WINDOW = 256
FALL = 128  # inside the first window, which opens within the first counted cycles
LOW = logic.MID_RESET_CYCLES  # 1 ms
DECISION = transient.TRACES.index("v(d)")
ELECTRODE = transient.TRACES.index("v(we)")


class ResetError(RuntimeError):
    pass


def stimulus_bits(times, d, vddd):
    """D launched at each rising CLK edge, which is the cycle sample after that edge."""
    return transient.decision_bits(times, d, vddd)[1:]


def channel_case(bits):
    return logic.Case("conv_rstn", bits, [(FALL, LOW)], cycles=WINDOW)


def window_after_release(bits):
    """The reference window that follows the release, with its start and end as cycles of the run,
    or None while the record ends before it closes."""
    _, first, end = channel_case(bits).segments()[1]
    found = reconstruct.reports(bits[first:end], WINDOW, logic.LIMIT)
    if not found or not isinstance(found[0], reconstruct.Window):
        return None
    return reconstruct.Window(first + found[0].start, found[0].cycles, found[0].sum_d)


def counted_window(reports):
    """cycles and sum_d of the counter's first report after the release, which must be a window."""
    if not reports:
        raise ResetError("the counter reported nothing after the release")
    sum_d, cycles, over_range, _ = reports[0]
    if over_range or sum_d is None or not cycles:
        raise ResetError(f"the counter's first report after the release is no window: {reports[0]}")
    return cycles, sum_d


def largest_move(samples, first, last):
    """Largest distance of samples[first:last + 1] from samples[first]."""
    if not 0 <= first <= last < len(samples):
        raise ResetError(f"cycles {first} to {last} lie outside a record of {len(samples)} cycles")
    reference = samples[first]
    return max(abs(value - reference) for value in samples[first:last + 1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ["SIGNOFF_VDDD"])
    iin_text = os.environ.get("SIGNOFF_IIN", "0")
    loop = transient.loop_parameters(iin_text)

    def closed(times, traces):
        try:
            return window_after_release(stimulus_bits(times, traces[:, DECISION], vddd)) is not None
        except reconstruct.RecordError:
            return False

    started = time.monotonic()
    try:
        # TRANSISTOR LOOP
        times, traces, restarts, reruns, work = transient.simulate(folder, CYCLES, loop, vddd, closed)
        done = transient.cycles_done(times)
        stray = transient.stray_changes(times, traces[:, DECISION], vddd)
        if not transient.report_run(done, restarts, reruns, work, (time.monotonic() - started) / 60, stray):
            return 1
        bits = stimulus_bits(times, traces[:, DECISION], vddd)
        reference = window_after_release(bits)
        if reference is None:
            raise ResetError(f"no window closed after the release in {done} cycles")

        # COUNTER WITH THE RESET PULSE
        case = channel_case(bits)
        image = logic.compile_bench(folder, WINDOW)
        failures, _, unknown, segments = logic.run_case(case, image, folder)
        counted = reconstruct.Window(reference.start, *counted_window(segments[1][1]))

        # ELECTRODE
        # The sample of cycle n lies 1 us before rising edge n; RSTN falls 1 us after edge FALL.
        electrode = transient.cycle_values(times, traces[:, ELECTRODE], done)
        move = largest_move(electrode, FALL, reference.start + reference.cycles + 1)
    except (OSError, KeyError, transient.SimulationError, reconstruct.RecordError, logic.BenchError,
            ResetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    applied = reconstruct.spice_number(iin_text)
    rebuilt = counted.current()
    print(f"reset_cycle = {FALL}")
    print(f"release_cycle = {FALL + LOW}")
    print(f"reports_before_reset = {len(segments[0][1])}")
    print(f"window_start = {reference.start}")
    print(f"window_cycles = {counted.cycles}")
    print(f"sum_d = {counted.sum_d}")
    print(f"iin_rebuilt_na = {rebuilt * 1e9:.4f}")
    print(f"error_na = {abs(rebuilt - applied) * 1e9:.4f}")
    print(f"we_move_mv = {move * 1e3:.4f}")
    print(f"counter_failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
