"""The loop model against the transistor loop, from the same integrator state and window."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy

from ostium import model, reconstruct, transient

DECISION = transient.TRACES.index("v(d)")
WINDOW = 256
LEAD_IN = 64
CYCLES = 400


def compare(transistor_bits, model_bits):
    """Both windows and the absolute difference of their currents. The transistor window opens after
    the lead-in, and the model's record starts at that window's opening."""
    transistor = reconstruct.window(transistor_bits, LEAD_IN, WINDOW)
    found = reconstruct.window(model_bits, 0, WINDOW)
    return transistor, found, abs(transistor.current() - found.current())


def toggle_difference(transistor_bits, transistor, model_bits, found):
    """Changes of D in each window, and their difference in percent of the transistors' count."""
    counts = model.toggles(transistor_bits, transistor), model.toggles(model_bits, found)
    if counts[0] == 0:
        raise model.ModelError(f"D holds through the transistors' window from cycle {transistor.start}")
    return counts[0], counts[1], 100 * abs(counts[1] - counts[0]) / counts[0]


def same_decisions(transistor_bits, opening, model_bits):
    """Decisions from the opening on that the model makes as the transistors did, up to the first
    that differs."""
    count = 0
    for transistor, found in zip(transistor_bits[opening:], model_bits[1:]):
        if transistor != found:
            break
        count += 1
    return count


def opening_state(times, traces, bits, opening, delay):
    """The loop at the instant whose comparator input makes the decision that opens the window, which
    is the rising CLK edge that latches it less the comparator's delay."""
    instant = (opening - 1) * transient.CLOCK_PERIOD + transient.CLOCK_RISE - delay
    vint, out, we = (traces[:, transient.TRACES.index(name)] for name in ("v(vint)", "v(xdut.out)", "v(we)"))
    held = 1
    while held < opening and bits[opening - 1 - held] == bits[opening - 1]:
        held += 1
    return model.State(u=float(numpy.interp(instant, times, out - vint)),
                       electrode=float(numpy.interp(instant, times, we - vint)), d=bits[opening - 1], held=held)


def quiet(parameters):
    """The model without its input noise, as the transistor transient has none."""
    return dataclasses.replace(parameters, noise_density=0.0)


def model_bits(parameters, iin, state):
    """The model's record from the opening decision on, led by the decision before it."""
    return [int(state.d)] + model.decisions(quiet(parameters), iin, 2 * WINDOW, state).tolist()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", help="times and traces of an earlier transistor run (loop.npz) in place of a new one")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ["SIGNOFF_VDDD"])
    iin_text = os.environ.get("SIGNOFF_IIN", "0")
    iin = reconstruct.spice_number(iin_text)

    def closed(times, traces):
        return transient.windows_closed(times, traces, vddd, [LEAD_IN], WINDOW)

    try:
        parameters = model.measure(folder / "blocks")

        # TRANSISTOR LOOP
        if args.loop:
            saved = numpy.load(args.loop)
            if tuple(saved["names"]) != transient.TRACES:
                raise transient.SimulationError(f"{args.loop} holds {', '.join(saved['names'])}, not {', '.join(transient.TRACES)}")
            times, traces = saved["times"], saved["traces"]
        else:
            loop = transient.loop_parameters(iin_text)
            times, traces, restarts, reruns, _ = transient.simulate(folder, CYCLES, loop, vddd, closed)
            numpy.savez(folder / "loop.npz", times=times, traces=traces, names=transient.TRACES)
            print(f"restarts = {restarts}")
            print(f"flip_reruns = {reruns}")
        stray = transient.stray_changes(times, traces[:, DECISION], vddd)
        print(f"stray_d_changes = {len(stray)}")
        if len(stray):
            raise transient.SimulationError(f"D changed {len(stray)} times away from a rising CLK edge")
        done = transient.cycles_done(times)
        bits = transient.decision_bits(times, traces[:, DECISION], vddd)

        # MODEL FROM THE OPENING STATE
        opening = reconstruct.window(bits, LEAD_IN, WINDOW).start
        state = opening_state(times, traces, bits, opening, parameters.delay)
        record = model_bits(parameters, iin, state)
        transistor, found, difference = compare(bits, record)
        transistor_toggles, model_toggles, toggle_diff = toggle_difference(bits, transistor, record, found)
    except (OSError, KeyError, model.ModelError, transient.SimulationError, reconstruct.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in model.printed(quiet(parameters)).items():
        print(f"{name} = {value:.6g}")
    print(f"cycles = {done}")
    print(f"start_u_mv = {state.u * 1e3:.4f}")
    print(f"start_electrode_mv = {state.electrode * 1e3:.4f}")
    print(f"window_start = {transistor.start}")
    print(f"window_cycles = {transistor.cycles}")
    print(f"model_window_cycles = {found.cycles}")
    print(f"same_decisions = {same_decisions(bits, opening, record)}")
    print(f"transistor_na = {transistor.current() * 1e9:.4f}")
    print(f"model_na = {found.current() * 1e9:.4f}")
    print(f"diff_na = {difference * 1e9:.4f}")
    print(f"transistor_toggles = {transistor_toggles}")
    print(f"model_toggles = {model_toggles}")
    print(f"toggle_diff_pct = {toggle_diff:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
