# Datasheet plots, written by `make plots` into doc/figures from the runs that the target makes.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy

from ostium import model, noise, reconstruct, transient

SIZE = (6.4, 3.4)
DPI = 100
PLAIN_INPUTS = (-80e-9, -40e-9, 0.0, 40e-9, 80e-9)


def parameters_from_log(path):
    """Model parameters as the model bench printed them."""
    names = tuple(model.printed(model.Parameters.ideal()))
    return model.from_printed(model.read_figures(Path(path).read_text(), names, path))


def run_label(path):
    """The run behind a bench log of signoff sim, as its output folder, bench and corner."""
    parts = Path(path).parts
    if len(parts) < 5 or parts[-4] != "spec":
        raise ValueError(f"{path} is not a bench log under an output folder of signoff sim")
    return f"{parts[-3]} bench at {parts[-2]}, run {Path(*parts[:-4])}"


def transfer(parameters, out, run):
    applied = model.INL_INPUTS
    means = model.rebuilt(parameters, applied, model.INL_CONVERSIONS)
    slope, intercept, deviation = model.line(applied, means)
    figure, (left, right) = plot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.plot(applied * 1e9, (means - applied) * 1e9, ".", markersize=3)
    left.set_xlabel("input current (nA)")
    left.set_ylabel("rebuilt - applied (nA)")
    left.set_title("transfer error, mean of 16", fontsize=9)
    right.plot(applied * 1e9, (means - slope * applied - intercept) * 1e9, ".", markersize=3)
    right.set_xlabel("input current (nA)")
    right.set_ylabel("INL (nA)")
    right.set_title(f"INL {deviation * 1e9:.4f} nA", fontsize=9)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle(f"model at the parameters of the {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")
    print(f"transfer ({run}): gain error {(slope - 1) * 100:.4f} %, offset {intercept * 1e9:.4f} nA, "
          f"INL {deviation * 1e9:.4f} nA")


def toggles(parameters, run):
    """Changes of D in one 2048-cycle window, hysteretic against a plain first-order loop."""
    plain = model.Parameters(**{**parameters.__dict__, "delta": 0.0, "offset": 0.0})
    for iin in PLAIN_INPUTS:
        counts = []
        for loop in (parameters, plain):
            bits = model.decisions(loop, iin, 2 * model.CONVERSION + 200)
            found = [item for item in reconstruct.reports(bits.tolist()) if isinstance(item, reconstruct.Window)][0]
            counts.append(model.toggles(bits, found))
        print(f"toggles at {iin * 1e9:+.0f} nA ({run}): hysteretic {counts[0]}, plain {counts[1]}")


def loop_traces(folder, out, cycles=12):
    pieces = sorted(Path(folder).glob("trace*.npy"))
    if not pieces:
        raise FileNotFoundError(f"no trace*.npy in {folder}")
    data = numpy.concatenate([numpy.load(piece) for piece in pieces])
    data = data[numpy.argsort(data[:, 0], kind="stable")]
    columns = {name: index + 1 for index, name in enumerate(transient.TRACES)}
    start = 40 * transient.CLOCK_PERIOD
    inside = (data[:, 0] >= start) & (data[:, 0] <= start + cycles * transient.CLOCK_PERIOD)
    time = (data[inside, 0] - start) * 1e6
    vint = data[inside, columns["v(vint)"]]
    figure, axes = plot.subplots(3, 1, figsize=(6.4, 4.6), dpi=DPI, sharex=True)
    axes[0].plot(time, data[inside, columns["v(d)"]])
    axes[0].set_ylabel("D (V)")
    axes[1].plot(time, (data[inside, columns["v(xdut.out)"]] - vint) * 1e3)
    axes[1].set_ylabel("OUT - VINT (mV)")
    axes[2].plot(time, (data[inside, columns["v(xdut.xchannel.sum)"]] - vint) * 1e3)
    axes[2].set_ylabel("SUM - VINT (mV)")
    axes[2].set_xlabel("time from cycle 40 (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop.png")


def spectrum(folder, out):
    states = [noise.read_spectrum(Path(folder) / f"noise_d{level}.txt") for level in (0, 1)]
    figure, axes = plot.subplots(figsize=SIZE, dpi=DPI)
    for level, state in enumerate(states):
        frequency, density = numpy.array(state).T
        axes.loglog(frequency, density * 1e15, label=f"D = {level}")
    axes.axvline(1 / (2 * model.CONVERSION * model.CLOCK_PERIOD), color="grey", linestyle=":", label="61 Hz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise current into Cint (fA/sqrt(Hz))")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-log", required=True, help="output of the model bench at tt")
    parser.add_argument("--traces", required=True, help="folder of a loop run with OSTIUM_KEEP_TRACES set")
    parser.add_argument("--noise", required=True, help="folder of a noise bench run")
    parser.add_argument("--model-run", help="the command of the model run, for the titles (default from the log's path)")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    parameters = parameters_from_log(args.model_log)
    run = args.model_run or run_label(args.model_log)
    transfer(parameters, out, run)
    toggles(parameters, run)
    loop_traces(args.traces, out)
    spectrum(args.noise, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
